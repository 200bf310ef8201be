# Comparator bank layout

The bank is one row of seventeen cells in a single orientation: dummy_low, comparators 01 to 15 in order, then dummy_high. The row is drawn by tools/draw_bank.py with klayout.db. The script takes the first inverters' fingers from the comparator netlists and checks their total widths and lengths against the sizing table in tools/gen_comparators.py, and it takes every gain device (W, L and nets) from the gain cell's netlist. A change to any of these moves the drawing with it, and LVS reports any case the script does not follow.

![The drawn row, wells, diffusion, poly and metal](tiq_bank.png)

## Floor plan

Every cell runs across the row in five bands:

| Band | Contents |
|---|---|
| top | the vrail bar, 4 um of met1 over 4 um of met2 |
| n-well | the first inverter's PMOS fingers, the gain stages' PMOS and the n-tap columns |
| channel | gate contacts, the gain stages' met2 tracks, the vin bar on met3 and the met1 strap that joins the first inverter's drains |
| substrate | the first inverter's NMOS fingers, the gain stages' NMOS and the p-tap columns |
| bottom | the vss bar, as the vrail bar |

The first inverter's fingers stand upright, with the sources on the outer strips and the drain shared between them, exactly as the schematic fingers each device. A tap column runs the full height on both sides of each device, so every finger sees the same surroundings. The narrower of the two devices is centred between its taps. Sources run straight into the bars. Drains run into the channel, where a met1 strap joins them and takes the first inverter's output to the first gain stage. Each device's gates are joined by a poly bar and a li strap on the channel side, then by a met2 line. In a comparator that line drops to the vin bar through via2. In a dummy the left p-tap's met1 reaches up to the NMOS gate pads instead.

The gain devices, three identical stages of one inverter each, are single fingers placed left to right in netlist order. Every terminal goes straight across the channel on met1 to one met2 track per net. The vrail track is at the top and the vss track at the bottom. A PMOS and the NMOS next to it share a column when none of their wires would cross. The tap columns at the right end of each cell tie the vrail and vss tracks to the bars.

The row height is set by the tallest finger. The generator splits every first-inverter device into pairs of fingers no wider than 12 um, so comparator 15's PMOS (199.8 um) is eighteen fingers of 11.1 um. The widest finger is comparator 02's PMOS, 11.8 um, and the row is 35.85 um tall (tools/draw_bank.py at commit 5f8548a).

## Ports

Every port is labelled in the top cell.

| Port | Label layer | Shape |
|---|---|---|
| vin | met3 | the bar along the middle of the channel |
| vrail | met1 | the upper bar |
| vss | met1 | the lower bar |
| t01 to t15, tb01 to tb15 | met2 | the gain cell's output tracks in each comparator |

## Checks

    make layout                          # build/layout/tiq_bank.gds
    make layout_png                      # doc/tiq_bank.png
    signoff run signoff/tiq_bank.toml

signoff/tiq_bank.toml checks the layout against circuits/tiq_bank.spice, which carries no wire-load estimates since the bank is drawn, and signoff/clotiq.toml points the bank's cell at the same GDS, so every converter bench simulates the extracted bank. The configuration has one row, the bank's DC transfer on a 1.40 V bench rail (benches/bank_transfer.sp), simulated on the extracted netlist at tt, ss_cold and ff_hot. A transition is the input at which t crosses tb, since that is the point the level shifter resolves. The planted fault tests/faults/bank_gate_mcon.patch drops the mcon from the gain devices' gate pads, which leaves every gain gate open, and LVS catches it.

## Results

All figures below come from `signoff run signoff/tiq_bank.toml` in the run of .ci/run on a scratch clone of commit a78b748, on the extracted netlist with capacitance only and no mismatch. The wiring by net was summed from that run's extracted netlist.

| Figure | Value |
|---|---|
| Row | 356.58 by 35.85 um, 12,783 um2 |
| DRC errors, kit's KLayout deck and Magic's full rules | 0 |
| LVS | 264 devices and 33 ports match |
| Wiring capacitance | 1,285 fF in all, 917 fF of it on vrail and 931 fF on vss |
| Wiring on vin | 289 fF |
| Wiring on each t and tb | 2.6 and 4.0 fF |
| Systematic DNL, tt, ss_cold and ff_hot | 0.032, 0.108 and 0.082 LSB (limit 0.5) |
| Transitions, first and last | 0.588 to 0.812 V (tt), 0.575 to 0.733 V (ss_cold), 0.603 to 0.931 V (ff_hot) |
| Run time | about 21 s wall, the sum of the checks' own times (CPU time not read) |

## Not covered

- Wire resistance is not extracted. One run of a scratch copy of the configuration with `parasitics = "rc"`, on an earlier sizing of the bank and not repeated since, gave 2,695 resistors, mostly in the bars, and a worst DNL of 0.052 LSB at ss_cold, in about 4 CPU minutes. The configuration keeps capacitance only, to stay within its CI budget.
- Antenna and density rules are not run.
- The bench has no mismatch, and the outputs have no load. Matching is judged in the converter's own transfer rows.
