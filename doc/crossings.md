# Corner crossings

The five CI corners pair each device corner with one temperature, one supply and one passives corner (ss_cold is slow, cold, 1.71 V and high resistance and capacitance, ff_hot is fast, hot, 1.89 V and low). The specification's ranges allow other pairings, so each block's shortest testbench was run once, outside CI, at the six crossings below. The encoder's logic has no corners and is not rerun.

| Crossing | Devices | Temperature | avdd and dvdd | Resistors and capacitors | signoff corner |
|---|---|---|---|---|---|
| ss_high_supply | ss | 0 C | 1.89 V | high | ss_cold with `--at vdd=1.89` (and `--at dvdd=1.89` for transfer and ramp) |
| ff_low_supply | ff | 85 C | 1.71 V | low | ff_hot with `--at vdd=1.71` (and `--at dvdd=1.71` for transfer and ramp) |
| ff_rc_high | ff | 85 C | 1.71 V | high | ff_low_supply_rc_high in build/crossings.toml |
| ff_rc_high_1v89 | ff | 85 C | 1.89 V | high | ff_high_supply_rc_high in build/crossings.toml |
| ss_rc_low | ss | 0 C | 1.71 V | low | ss_cold_rc_low in build/crossings.toml |
| ss_rc_low_1v89 | ss | 0 C | 1.89 V | low | ss_high_supply_rc_low in build/crossings.toml |

The kit moves resistors and capacitors together, so the passives crossings are fast devices with both high and slow devices with both low. No locked corner has either pairing, so `make` writes build/crossings.toml, which includes signoff/clotiq.toml and adds the four corners from mk/crossing_corners.toml. Each keeps its device corner's own temperature (ff hot, ss cold) and is run at both ends of the supply range, avdd and dvdd together. At 1.71 V the pass device has the least headroom and the encoder's gates are slowest. At 1.89 V the pass gate sits closest to avdd with the bank idle, which squeezes the follower's current source and the sense device on fast devices. The level shifters' pull-downs have the most trouble overpowering their latch at 1.89 V, and ss_high_supply covers that with slow NMOS. At ff the high resistors also cut the beta multiplier's current, which sets the LDO's amplifier and shunt currents, while the bank draws its most current at 85 C. Each passives crossing therefore differs from a neighbouring run in its passives alone (ff_rc_high from ff_low_supply, ff_rc_high_1v89 from ff_hot, ss_rc_low from ss_cold, ss_rc_low_1v89 from ss_high_supply).

## Running them

`make crossings` runs the six crossings one after another, and `make crossing_ss_high_supply` (and likewise for the others) runs one. Each crossing runs startup, ldo_loop, transfer and ramp in turn, every one with `signoff sim CONFIG BENCH --corner CORNER [--at ...] -j 2 --out build/crossings/CROSSING/BENCH`, so one crossing runs at most two simulations at once. Every bench runs even after a miss, and the target then fails. The transfer testbench runs the dnl and inl rows' 8 fixed-seed mismatch samples. The six crossings took about 20 minutes, run as three `make crossing_CROSSING` sequences side by side on eight cores beside a CI run.

## Results

Every figure below comes from the six `make crossing_CROSSING` targets run at commit 70c9e36, with the bank, the level shifters, the pd shifter and the bias drawn and extracted by Magic (capacitance only). startup and ldo_loop simulate the LDO's drawn core, and transfer and ramp its schematic, as the whole-converter deck benches do in CI (analog core layout note, What the converter simulates). The ramp also runs the encoder's RTL in Icarus through d_cosim. Every row is met at every crossing. Only the stretch row dnl_stretch, which gates nothing, prints over its 0.25 LSB at the three slow crossings.

| Crossing | Block | Testbench | Figures (specification's row and limit) | Result |
|---|---|---|---|---|
| ss_high_supply | bias | startup | bias_startup 7.58 uA (at least 5), rail_settle 5.20 us (at most 20), rail_settle_idle 15.3 us (at most 20) | pass |
| ss_high_supply | ldo | ldo_loop | ldo_phase_margin 56.0 deg, worst load point (at least 45), ldo_gain_margin 22.1 dB (at least 10) | pass |
| ss_high_supply | tiq_bank on its rail | transfer | dnl 0.409 LSB, sample 6 (within 0.5), inl 0.428 LSB, sample 6 (within 0.5), dnl_systematic 0.124 LSB and inl_systematic 0.097 LSB (within 0.15) | pass |
| ss_high_supply | whole converter | ramp | codes_present 16 (at least 16), code errors 0 (at most 0), ramp_vrail_pp 1.60 mV (at most 5) | pass |
| ff_low_supply | bias | startup | bias_startup 13.8 uA, rail_settle 3.17 us, rail_settle_idle 5.08 us | pass |
| ff_low_supply | ldo | ldo_loop | ldo_phase_margin 51.9 deg, ldo_gain_margin 17.1 dB | pass |
| ff_low_supply | tiq_bank on its rail | transfer | dnl 0.185 LSB, sample 2, inl 0.244 LSB, sample 2, dnl_systematic 0.080 LSB, inl_systematic 0.122 LSB | pass |
| ff_low_supply | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 2.66 mV | pass |
| ff_rc_high | bias | startup | bias_startup 8.88 uA, rail_settle 6.43 us, rail_settle_idle 8.24 us | pass |
| ff_rc_high | ldo | ldo_loop | ldo_phase_margin 49.6 deg, ldo_gain_margin 15.1 dB | pass |
| ff_rc_high | tiq_bank on its rail | transfer | dnl 0.186 LSB, sample 2, inl 0.243 LSB, sample 2, dnl_systematic 0.080 LSB, inl_systematic 0.122 LSB | pass |
| ff_rc_high | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 3.34 mV | pass |
| ff_rc_high_1v89 | bias | startup | bias_startup 9.11 uA, rail_settle 4.84 us, rail_settle_idle 4.85 us | pass |
| ff_rc_high_1v89 | ldo | ldo_loop | ldo_phase_margin 51.6 deg, ldo_gain_margin 16.1 dB | pass |
| ff_rc_high_1v89 | tiq_bank on its rail | transfer | dnl 0.186 LSB, sample 2, inl 0.243 LSB, sample 2, dnl_systematic 0.084 LSB, inl_systematic 0.118 LSB | pass |
| ff_rc_high_1v89 | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 4.59 mV | pass |
| ss_rc_low | bias | startup | bias_startup 11.3 uA, rail_settle 10.6 us, rail_settle_idle 16.7 us | pass |
| ss_rc_low | ldo | ldo_loop | ldo_phase_margin 53.8 deg, ldo_gain_margin 31.7 dB | pass |
| ss_rc_low | tiq_bank on its rail | transfer | dnl 0.410 LSB, sample 6, inl 0.423 LSB, sample 6, dnl_systematic 0.124 LSB, inl_systematic 0.088 LSB | pass |
| ss_rc_low | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 1.82 mV | pass |
| ss_rc_low_1v89 | bias | startup | bias_startup 11.8 uA, rail_settle 2.73 us, rail_settle_idle 7.41 us | pass |
| ss_rc_low_1v89 | ldo | ldo_loop | ldo_phase_margin 52.5 deg, ldo_gain_margin 24.4 dB | pass |
| ss_rc_low_1v89 | tiq_bank on its rail | transfer | dnl 0.409 LSB, sample 6, inl 0.419 LSB, sample 6, dnl_systematic 0.124 LSB, inl_systematic 0.097 LSB | pass |
| ss_rc_low_1v89 | whole converter | ramp | codes_present 16, code errors 0, ramp_vrail_pp 1.35 mV | pass |

The code errors figure is the one that both function rows judge. The ldo_loop figures are the worst of its load points, and the transfer figures the worst of the 8 samples.

The lowest phase margin is at ff_rc_high, 49.6 deg at the bank's peak, against 51.9 deg at ff_low_supply, where the high resistors cut the bias current from 13.8 to 8.9 uA and with it the currents of the regulator's output stage. At ff_rc_high_1v89 the bank idle is the hard case, because the pass gate sits closest to avdd there (LDO note, Drawn core and its loop), and the worst point is 51.6 deg. The ramp moves the rail most at ff_rc_high_1v89, 4.59 mV against 5 mV.

The slow crossings' dnl and inl come from mismatch sample 6, and the supply and the passives corner move them by 0.01 LSB at most. Every device added to the circuits since the previous run changes the order in which ngspice draws the mismatch, so these samples are not those of earlier runs.

`signoff sim` replaces every row's corners with the one it is given, so the tt-only rows are printed at the crossings too. function_typical is met everywhere, and dnl_stretch, a stretch row stated at typical only, prints 0.409 to 0.410 LSB at the slow crossings against 0.25 LSB, which is no miss of any row at a corner it covers.

Before commit 0250e5e, ldo_loop missed its 45 deg at both fast passives crossings: 41.3 deg with the bank idle at 1.89 V and 44.6 deg at the bank's peak at 1.71 V (design failures, Phase margin at fast devices with high passives).

## Not run

The psrr, supply, power, sine, aperture and rail_impedance testbenches were not run at the crossings, nor were the longer runs outside CI (dropout, ldo_step, rail_ripple, sine_slow).
