# Corner crossings

The five CI corners pair each device corner with one temperature, one supply and one passives corner (ss_cold is slow, cold, 1.71 V and high resistance and capacitance, ff_hot is fast, hot, 1.89 V and low). The specification's ranges allow other pairings, so each block's shortest testbench was run once, outside CI, at the four crossings below. The encoder's logic has no corners and is not rerun.

| Crossing | Devices | Temperature | avdd and dvdd | Resistors and capacitors | signoff corner |
|---|---|---|---|---|---|
| ss_high_supply | ss | 0 C | 1.89 V | high | ss_cold with `--at vdd=1.89` (and `--at dvdd=1.89` for transfer and ramp) |
| ff_low_supply | ff | 85 C | 1.71 V | low | ff_hot with `--at vdd=1.71` (and `--at dvdd=1.71` for transfer and ramp) |
| ff_rc_high | ff | 85 C | 1.71 V | high | ff_low_supply_rc_high in build/crossings.toml |
| ss_rc_low | ss | 0 C | 1.71 V | low | ss_cold_rc_low in build/crossings.toml |

The kit moves resistors and capacitors together, so the passives crossings are fast devices with both high and slow devices with both low. No locked corner has either pairing, so `make` writes build/crossings.toml, which includes signoff/clotiq.toml and adds the two corners from mk/crossing_corners.toml. Each keeps its device corner's own temperature (ff hot, ss cold) and takes the low supply for both avdd and dvdd. We judge 1.71 V the worse end there because the pass device has the least headroom and the encoder's gates are slowest. The level shifters' pull-downs have the most trouble overpowering their latch at 1.89 V, and ss_high_supply covers that with slow NMOS. At ff the high resistors also cut the beta multiplier's current, which sets the LDO's amplifier and shunt currents, while the bank draws its most current at 85 C. Each passives crossing therefore differs from a neighbouring run in its passives alone (ff_rc_high from ff_low_supply, ss_rc_low from ss_cold).

## Running them

`make crossings` runs the four crossings one after another, and `make crossing_ss_high_supply` (and likewise for the others) runs one. Each crossing runs startup, ldo_loop, transfer and ramp in turn, every one with `signoff sim CONFIG BENCH --corner CORNER [--at ...] -j 2 --out build/crossings/CROSSING/BENCH`, so at most two simulations run at once. Every bench runs even after a miss, and the target then fails. The transfer testbench runs the dnl and inl rows' 8 fixed-seed mismatch samples. The four crossings took about 15 minutes on two cores, beside other runs.

## Results

Every figure below comes from one `make crossings` run at commit 06ff40a, with the bank extracted by Magic (capacitance only) and the bias, LDO (the flipped-voltage-follower regulator) and level shifters as schematics. The ramp also runs the encoder's RTL in Icarus through d_cosim. Two rows are missed: inl at both slow crossings and ramp_vrail_pp at ff_rc_high. Both are listed in signoff/pending.

| Crossing | Block | Testbench | Figures (specification's row and limit) | Result | Run | Netlist |
|---|---|---|---|---|---|---|
| ss_high_supply | bias | startup | bias_startup 7.55 uA (at least 5), rail_settle 3.93 us (at most 20) | pass | `make crossing_ss_high_supply`, build/crossings/ss_high_supply/startup | extracted bank, rest schematic |
| ss_high_supply | ldo | ldo_loop | ldo_phase_margin 64.5 deg, worst load point (at least 45), ldo_gain_margin 25.0 dB (at least 10) | pass | `make crossing_ss_high_supply`, build/crossings/ss_high_supply/ldo_loop | extracted bank, rest schematic |
| ss_high_supply | tiq_bank on its rail | transfer | dnl 0.297 LSB, sample 3 (within 0.5), inl 0.548 LSB, sample 3 (within 0.5) | inl missed | `make crossing_ss_high_supply`, build/crossings/ss_high_supply/transfer | extracted bank, rest schematic |
| ss_high_supply | whole converter | ramp | codes_present 16 (at least 16), code errors 0 (at most 0), ramp_vrail_pp 2.39 mV (at most 5) | pass | `make crossing_ss_high_supply`, build/crossings/ss_high_supply/ramp | extracted bank, encoder RTL, rest schematic |
| ff_low_supply | bias | startup | bias_startup 13.9 uA, rail_settle 1.76 us | pass | `make crossing_ff_low_supply`, build/crossings/ff_low_supply/startup | extracted bank, rest schematic |
| ff_low_supply | ldo | ldo_loop | ldo_phase_margin 56.0 deg, ldo_gain_margin 19.6 dB | pass | `make crossing_ff_low_supply`, build/crossings/ff_low_supply/ldo_loop | extracted bank, rest schematic |
| ff_low_supply | tiq_bank on its rail | transfer | dnl 0.270 LSB, sample 1, inl 0.454 LSB, sample 7 | pass | `make crossing_ff_low_supply`, build/crossings/ff_low_supply/transfer | extracted bank, rest schematic |
| ff_low_supply | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 4.07 mV | pass | `make crossing_ff_low_supply`, build/crossings/ff_low_supply/ramp | extracted bank, encoder RTL, rest schematic |
| ff_rc_high | bias | startup | bias_startup 8.89 uA, rail_settle 3.12 us | pass | `make crossing_ff_rc_high`, build/crossings/ff_rc_high/startup | extracted bank, rest schematic |
| ff_rc_high | ldo | ldo_loop | ldo_phase_margin 59.0 deg, ldo_gain_margin 17.6 dB | pass | `make crossing_ff_rc_high`, build/crossings/ff_rc_high/ldo_loop | extracted bank, rest schematic |
| ff_rc_high | tiq_bank on its rail | transfer | dnl 0.270 LSB, sample 1, inl 0.452 LSB, sample 7 | pass | `make crossing_ff_rc_high`, build/crossings/ff_rc_high/transfer | extracted bank, rest schematic |
| ff_rc_high | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 5.05 mV | ramp_vrail_pp missed | `make crossing_ff_rc_high`, build/crossings/ff_rc_high/ramp | extracted bank, encoder RTL, rest schematic |
| ss_rc_low | bias | startup | bias_startup 11.4 uA, rail_settle 4.32 us | pass | `make crossing_ss_rc_low`, build/crossings/ss_rc_low/startup | extracted bank, rest schematic |
| ss_rc_low | ldo | ldo_loop | ldo_phase_margin 61.2 deg, ldo_gain_margin 30.8 dB | pass | `make crossing_ss_rc_low`, build/crossings/ss_rc_low/ldo_loop | extracted bank, rest schematic |
| ss_rc_low | tiq_bank on its rail | transfer | dnl 0.295 LSB, sample 3, inl 0.554 LSB, sample 3 | inl missed | `make crossing_ss_rc_low`, build/crossings/ss_rc_low/transfer | extracted bank, rest schematic |
| ss_rc_low | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 2.34 mV | pass | `make crossing_ss_rc_low`, build/crossings/ss_rc_low/ramp | extracted bank, encoder RTL, rest schematic |

The code errors figure is the one that both function rows judge. The ldo_loop figures are the worst of its load points, and the transfer figures the worst of the 8 samples.

The inl misses come from the same mismatch sample as at ss_cold in CI, which gives 0.554 LSB there (`signoff sim signoff/clotiq.toml transfer --corner ss_cold --samples 8`, same commit, build/sim/m_transfer_ss_cold). The nominal transfer with no mismatch has an INL of 0.250 and 0.251 LSB at the two slow crossings, as at ss_cold, where the interior transitions sit about 0.2 LSB below the line through the first and last (comparator dynamics note, Tracking over the corners). Sample 3 adds to that a transition at comparator 06 about a quarter of an LSB low against its neighbours and a comparator 15 about 3 mV low. The supply and the passives corner move the figure by 0.006 LSB at most. The regulator's new netlist changed the order in which ngspice draws the mismatch, so sample 3 is not the sample 3 of the earlier runs below, which gave 0.436 and 0.428 LSB.

The rail moves most on the ramp at ff_rc_high, 5.05 mV against 4.07 mV at ff_low_supply, where the bias current falls from 13.9 to 8.9 uA with the high resistors. The flipped-voltage-follower stage's sense and sink currents follow the bias current, which lowers its loop's bandwidth, the likely cause, but we did not measure it. The CI corners give at most 4.73 mV (LDO note).

The previous `make crossings` run, on the shunt-held regulator with the same comparators, gave the same pattern with more margin on the rail: ramp_vrail_pp 0.68 to 2.79 mV, and inl 0.428 to 0.458 LSB.

`signoff sim` replaces every row's corners with the one it is given, so the tt-only rows are printed at the crossings too. function_typical is met everywhere. dnl_stretch, a stretch row stated at typical only, prints 0.270 to 0.297 LSB against 0.25 LSB. That is not a miss of any row at a corner it covers. The project's inl_systematic row (0.15 LSB) prints 0.250 and 0.251 LSB at the slow crossings and 0.380 and 0.378 LSB at the fast ones, as at the CI corners, and is listed in signoff/pending.

## Not run

The psrr, supply, power, sine, aperture and rail_impedance testbenches were not run at the crossings, nor were the longer runs outside CI (dropout, ldo_step, rail_ripple, sine_slow). The passives crossings were run at 1.71 V only, and ss at 1.89 V with high passives only.
