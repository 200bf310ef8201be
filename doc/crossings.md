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

Every figure below comes from one `make crossings` run at commit c80878f, with the bank and the bias drawn and extracted by Magic (capacitance only) and the LDO, the pd shifter and the level shifters as schematics. The bank is the one that tracks over temperature (comparator dynamics note, attempt 5) and the LDO has its 2.6 nF decap. The ramp also runs the encoder's RTL in Icarus through d_cosim. Every row is met at every crossing. Only the stretch row dnl_stretch, which gates nothing, prints over its 0.25 LSB at the two slow crossings.

| Crossing | Block | Testbench | Figures (specification's row and limit) | Result |
|---|---|---|---|---|
| ss_high_supply | bias | startup | bias_startup 7.58 uA (at least 5), rail_settle 4.05 us (at most 20), rail_settle_idle 4.54 us (at most 20) | pass |
| ss_high_supply | ldo | ldo_loop | ldo_phase_margin 59.9 deg, worst load point (at least 45), ldo_gain_margin 21.9 dB (at least 10) | pass |
| ss_high_supply | tiq_bank on its rail | transfer | dnl 0.413 LSB, sample 7 (within 0.5), inl 0.436 LSB, sample 7 (within 0.5), dnl_systematic 0.124 LSB and inl_systematic 0.097 LSB (within 0.15) | pass |
| ss_high_supply | whole converter | ramp | codes_present 16 (at least 16), code errors 0 (at most 0), ramp_vrail_pp 1.35 mV (at most 5) | pass |
| ff_low_supply | bias | startup | bias_startup 13.8 uA, rail_settle 1.66 us, rail_settle_idle 2.02 us | pass |
| ff_low_supply | ldo | ldo_loop | ldo_phase_margin 50.3 deg, ldo_gain_margin 16.5 dB | pass |
| ff_low_supply | tiq_bank on its rail | transfer | dnl 0.191 LSB, sample 1, inl 0.216 LSB, sample 1, dnl_systematic 0.084 LSB, inl_systematic 0.122 LSB | pass |
| ff_low_supply | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 2.45 mV | pass |
| ff_rc_high | bias | startup | bias_startup 8.88 uA, rail_settle 2.85 us, rail_settle_idle 5.24 us | pass |
| ff_rc_high | ldo | ldo_loop | ldo_phase_margin 46.9 deg, ldo_gain_margin 14.3 dB | pass |
| ff_rc_high | tiq_bank on its rail | transfer | dnl 0.195 LSB, sample 1, inl 0.219 LSB, sample 1, dnl_systematic 0.084 LSB, inl_systematic 0.122 LSB | pass |
| ff_rc_high | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 2.95 mV | pass |
| ss_rc_low | bias | startup | bias_startup 11.4 uA, rail_settle 7.59 us, rail_settle_idle 13.3 us | pass |
| ss_rc_low | ldo | ldo_loop | ldo_phase_margin 60.8 deg, ldo_gain_margin 33.7 dB | pass |
| ss_rc_low | tiq_bank on its rail | transfer | dnl 0.414 LSB, sample 7, inl 0.438 LSB, sample 7, dnl_systematic 0.124 LSB, inl_systematic 0.088 LSB | pass |
| ss_rc_low | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 1.76 mV | pass |

Each testbench ran as `signoff sim CONFIG BENCH --corner CORNER [--at ...] -j 2 --out build/crossings/CROSSING/BENCH`, started by `make crossing_CROSSING`. The code errors figure is the one that both function rows judge. The ldo_loop figures are the worst of its load points, and the transfer figures the worst of the 8 samples.

The slowest ldo_loop margin is at ff_rc_high, 46.9 deg against 50.3 deg at ff_low_supply, where the high resistors cut the bias current from 13.8 to 8.9 uA and with it the currents of the regulator's output stage. The ramp moves the rail most there too, 2.95 mV, where an earlier bank and regulator gave 5.05 mV.

The slow crossings' dnl and inl come from mismatch sample 7, and the supply and the passives corner move them by 0.002 LSB at most. Every device added to the circuits since the previous run changes the order in which ngspice draws the mismatch, so these samples are not those of earlier runs.

`signoff sim` replaces every row's corners with the one it is given, so the tt-only rows are printed at the crossings too. function_typical is met everywhere, and dnl_stretch, a stretch row stated at typical only, prints 0.413 and 0.414 LSB at the slow crossings against 0.25 LSB, which is no miss of any row at a corner it covers.

The run before this one, at commit 06ff40a with the bank of commit adafcd9 and the regulator before the 2.6 nF decap, missed inl at both slow crossings (0.548 and 0.554 LSB, both from one mismatch sample) and ramp_vrail_pp at ff_rc_high (5.05 mV).

## Not run

The psrr, supply, power, sine, aperture and rail_impedance testbenches were not run at the crossings, nor were the longer runs outside CI (dropout, ldo_step, rail_ripple, sine_slow). The passives crossings were run at 1.71 V only, and ss at 1.89 V with high passives only.
