# Analog core layout

Every analog block of the converter is drawn by a short klayout.db script that reads its device sizes from the block's netlist, so a change of size moves the drawing and LVS catches any case that the script does not follow. `make layout` writes the GDS files under build/layout, and each block has a configuration of its own in signoff/ that checks DRC (the kit's KLayout deck and Magic's full rules), LVS and capacitance-only extraction, and simulates one row on the extracted netlist at tt, ss_cold and ff_hot. Neither of those DRC runs holds the implants to the SKY130 periphery rules nsd.5a/5b and psd.5a/5b (nsdm or psdm 0.125 um beyond every diffusion and tap edge, except where that edge butts active of the other implant): the kit's KLayout deck as signoff runs it (sky130A_mr.drc) has no implant enclosure rule, and Magic's run passed the decap with its row-end psdm flush with the free tap edge (signoff/ldo_decap.toml and signoff/ldo.toml in the CI run of commit 951361f); why Magic misses it was not looked into. So `make test` also runs tools/check_implants.py, which checks those two rules alone on every block's GDS and fails on any miss, and tests/test_check_implants.py holds it to small layouts of known enclosure and to the decap drawn with a planted patch that drops its row-end psdm (tests/faults/decap_end_psdm.patch, 8 misses). The GDS is never committed. The bank has a note of its own (comparator bank layout note).

| Block | Script | Configuration | Outline (um) | Area (um2) | Row on the extracted block |
|---|---|---|---|---|---|
| tiq_bank | tools/draw_bank.py | signoff/tiq_bank.toml | 356.58 x 35.85 | 12,783 | bank_dnl, DC transfer on a 1.40 V bench rail |
| level_shifter_row | tools/draw_shifters.py | signoff/level_shifter_row.toml | 356.58 x 5.02 | 1,790 | shifter_delay, t to d |
| pd_shifter | tools/draw_shifters.py | signoff/pd_shifter.toml | 9.05 x 6.90 | 62 | delay from pd to pda and pdab |
| bias | tools/draw_bias.py | signoff/bias.toml | 49.61 x 17.10 | 848 | bias_current and bias_start |
| ldo_open (the LDO's core) | tools/draw_ldo.py | signoff/ldo.toml | 194.40 x 281.29 | 54,682 | ldo_rail_dc, on the whole LDO |
| ldo_decap | tools/draw_decap.py | signoff/ldo_decap.toml | 606.06 x 414.00 | 250,909 | decap_capacitance |
| ldo (core over decap) | tools/draw_ldo.py | signoff/ldo.toml | 606.06 x 698.18 | 423,142 | as ldo_open |

The blocks add up to 321,074 um2 (0.321 mm2), of which the decap is 78%. The outlines are those that the scripts print and `make layout` reports at commit 0250e5e.

## Floor plan

The LDO's outline holds the core and the decap, and the core uses only the left third of the band above the decap. The bank, its level-shifter row, the bias and the pd shifter fit in the rest of that band, so the whole analog core can sit within the LDO's 606 by 698 um. This is a sketch; top-level assembly is not drawn.

```
 0          199.2                                          606.06 um
 +-----------+--------------------------------------------+ 698.6
 |           |                                            |
 | ldo_open  |   bias       pd_shifter                    |
 | amplifier |                                            |
 | output    |                                            |
 | stage     |   level_shifter_row (356.58 x 5.02)         |
 | divider   |   tiq_bank (356.58 x 35.85)                |
 | pass dev. |   vrail bar ............................    |
 +-----------+---- vrail (met4) ---- vss (met5) ----------+ 414.0
 |                                                        |
 |   ldo_decap: 148 units in 4 rows of 37                 |
 |   both MIM plates over one nfet gate a unit            |
 |                                                        |
 +--------------------------------------------------------+ 0
```

The pass device is the core's lowest row, between its avdd and vrail bars, and the decap's top edge carries the met4 vrail bar and the met5 vss bar that join core and decap. The bank's vrail bar runs along its top edge as drawn, so the bank is placed mirrored, directly above the decap, where that bar meets the met4 vrail bar over the shortest path. The level-shifter row is drawn at the bank's comparator pitch with its vss bar on top, under the bank as drawn, and it is mirrored with the bank, so that its vss bar still abuts the bank's and each t and tb pair drops straight into its shifter. The bias and the pd shifter sit beside the LDO core, where ibias, pda and pdab are short.

## Blocks

### Level-shifter row and pd shifter

The row is fifteen cells of 5.55 by 5.02 um, each with its own n-well, n-tap and p-tap, centred under its comparator's t and tb tracks, whose x the script reads from the bank's GDS. The latch's x and y are kept short, because the weak 0.42 um latch pmos must charge them after a pull-down flips the latch (design failures, Slow falling edge of the drawn level shifter). The pd shifter has separate wells and bars for dvdd and avdd.

The drops from the bank's t and tb to the row are not drawn. The bank's t track runs 0.12 um below its met3 vin bar and the tb track lies wholly under it, so neither can take a via2 as the bank is drawn now. The vin bar must move to met4, with a via3 over each comparator's via2 stack, or the tracks must move, before the drops can run on met3 over the bank's nmos band.

### Bias

The pmos mirror is common-centroid (xp1 xp2 xp3 xp3 xp2 xp1, four fingers a device) with a shorted lvt dummy at each end. xn1 sits between the four units of xn2 with a dummy at each end of the row. The two res_high_po units lie side by side in one orientation between two dummy strips tied to vss. The start-up devices form a line below the mirror, and the power-down switches sit beside the core. A planted fault, tests/faults/bias_mirror_mcon.patch, leaves the mcon out of one pair of xp2's gate straps, and LVS catches it.

### LDO

The core is drawn as rows of device chains, each with a met2 track per net above it and met3 trunks at the side. gain has no trunk. Its track over the resistors and its track over the output row are joined by a met3 jog over the output row, because wiring on gain costs phase margin (LDO note, Drawn core and its loop). The divider's four res_high_po units lie side by side with a dummy at each end. The pass device is 72 fingers whose sources and drains run straight to its avdd and vrail bars.

### Decap

A unit is one nfet_01v8 gate of 99 by 15 um with cap_mim_m3_1 and cap_mim_m3_2 stacked over it. The lower plate (14.8 by 98.8 um) lies wholly inside the gate, so no diffusion, tap, poly, li or met1 edge runs under it, as rule capm.10 of the kit's older KLayout deck (sky130A.lydrc) asks. That deck is not one that signoff runs, and it runs capm.10 only with its FEOL switch on. It gave no capm.10 marker on the decap or on the whole LDO with that switch on, run by hand with `klayout -b -r` outside CI. The upper plate is 14.8 by 97.6 um, which leaves room for the lower plate's via3. A 15 um gate keeps the MOS part's channel corner well above the bank's clock, where a 30 um gate would put it near 70 MHz. Each source and drain strip holds a butted p-tap; the tap at each end of a row butts n-diff on one side only, and its psdm reaches 0.125 um past the free side. met3 spines at the array's sides and met4 and met5 sheets strap the plates.

The array extracts as 444 devices, which signoff does not merge, so the converter benches simulate the decap from its netlist, three kit devices with m=148 (2578.4 pF at tt), and signoff/ldo_decap.toml holds the extracted array (2622.6 pF at tt, 44.2 pF of it wiring, signoff run signoff/ldo_decap.toml at commit cc4e43a). A planted fault, tests/faults/ldo_decap_strap.patch, leaves one unit's upper plate unstrapped, and LVS catches it in signoff/ldo.toml.

## What the converter simulates

| Block | Whole-converter deck benches (ramp, transfer, supply, power, aperture, wake_codes) | Command benches (sine, model, agreement) | Regulator and power-down benches |
|---|---|---|---|
| tiq_bank, level_shifter_row, pd_shifter, bias | extracted | extracted | extracted |
| ldo_open | schematic | extracted | extracted |
| ldo_decap | schematic (m=148) | schematic (m=148) | schematic (m=148) |

signoff gives a deck the extracted netlist only of the cells that it places at its top level. The regulator and power-down benches place ldo_open and ldo_decap, and the command benches list ldo_open among their cells, so its extracted netlist comes ahead of the schematic's and is the one ngspice keeps. The whole-converter deck benches place ldo, whose schematic brings its own ldo_open. Moving them to the drawn core would add about a third to their CPU time, as it did to the regulator benches, and CI is already over its budget on this machine (signoff/pending, converter_ldo_schematic and ci_time).

## Not covered

- Top-level assembly, and the drops from the bank to the shifter row.
- Wire resistance, antenna and density rules.
- Mismatch in the blocks' own configurations, and the corners sf_hot and fs_cold there.
