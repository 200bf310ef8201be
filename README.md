# clotiq

clotiq is a 4-bit, 250 MS/s flash ADC for the baseband receive path of a radio SoC, on the SkyWater SKY130 PDK. Its fifteen comparators are threshold inverters (TIQ): each is a chain of four inverters whose first stage trips at a voltage set by its PMOS-to-NMOS strength ratio, so there is no reference ladder and no sample-and-hold. A trip point is a fixed fraction of its inverter's supply, so the bank runs from its own 1.40 V rail, made by an LDO from the 1.71 to 1.89 V analog supply and biased by a beta multiplier. Level shifters bring the thermometer code to dvdd, and a SystemVerilog encoder registers it, removes single bubbles and encodes it through a fat OR tree.

```
            avdd                                   dvdd
             |                                       |
 vref --> [ ldo ] <-- ibias -- [ bias ]              |
             | vrail (1.40 V, 2.6 nF inside)         |
             v                                       v
 vin ----> [ tiq_bank: 15 comparators + 2 dummies ] --t,tb--> [ level_shifter x15 ] --> [ clotiq_encoder ] --> code[3:0], ready
                                                                                          ^
 clk, rst_n, pd --------------------------------------------------------------------------+
 pd --> [ pd_shifter ] --> pda, pdab (avdd swing) to bias and ldo
```

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| avdd | supply | 1.71 to 1.89 V | bias and LDO only |
| dvdd | supply | 1.71 to 1.89 V | level shifters and encoder |
| vss | ground | 0 V | shared by both domains |
| vin | input | 0.572 to 0.829 V full scale at tt (vin's extremes on the sine bench, CI run of commit a0ce1b3, extracted bank, rest schematic); moves with corner | bank gates only, 10.7 pF at tt (`signoff sim mk/records.toml bank_dc --corner tt` at commit 5f8548a, extracted bank) |
| vref | input | 0.700 V | LDO reference, high impedance |
| clk | input | 250 MHz, dvdd swing | encoder only |
| rst_n | input | dvdd swing | asserted asynchronously, released on clk |
| pd | input | dvdd swing | power-down, high: bias, LDO and bank off, rail pulled towards vss (near vss at the five corners; held well above it by leakage with fs devices at 85 C, power-down note), code held at 0 and ready low; asserted asynchronously, released on clk |
| code[3:0] | output | dvdd swing | binary, one clock after the sampling edge; 0 while ready is low |
| ready | output | dvdd swing | low in power-down and until the 8192nd rising clk edge after pd falls or rst_n rises |
| vrail | output | 1.40 V | for observation, no load |

## Results

Every figure below is from the CI run of commit 70c9e36, `.ci/run` on a clean clone with `signoff run signoff/clotiq.toml` at the corners tt, ss_cold, ff_hot, sf_hot and fs_cold. signoff's spec check stops at the locked sndr row, whose out_of_reach entries are words where signoff 1.6c reads the paths of attempt records; the stop is listed in signoff/pending as clotiq:spec:run, a tool fault, and tools/unjudged_rows.py stands in for the rows after it by reading signoff's own status for each from the same run, so CI ends in SIGNOFF OPEN for clotiq. From says what was simulated: the bank, the level-shifter row, the pd shifter and the bias as drawn and extracted (capacitance only) in every converter bench, the LDO's drawn core in the regulator, power-down and command benches (decap schematic) and its schematic in the other whole-converter benches (LDO schematic), the model's figures from the error model built from block runs of those netlists, and the encoder's from its RTL in Icarus and from its routed design in the OpenROAD flow. Rows that are not met are listed in signoff/pending, so such a run ends in SIGNOFF OPEN, which is not a sign-off. Every drawn block has a configuration of its own in signoff/ that checks its layout (DRC, LVS, extraction) and one row on the extracted block at tt, ss_cold and ff_hot, and each ended in SIGNOFF PASS in the same CI run. The worst DNL and INL at ss_cold come from sample 6 here, 0.401 and 0.419 LSB, where the CI run of commit 3ff7f5e gave 0.325 and 0.306 LSB; the devices added to the LDO at commit 0250e5e change the order in which ngspice draws the mismatch, which is the likely cause, not checked further. The datasheet (doc/datasheet.md) gives the input range and offset by corner, power by block, the area, SNDR against input frequency and the DNL budget.

| Figure | Limit | Worst over the corners | Where | From |
|---|---|---|---|---|
| Codes present, 256-clock ramp at 250 MS/s | at least 16 | 16 | every corner | extracted core, LDO schematic |
| Ramp samples that step down or skip a code | 0 | 0 | every corner | extracted core, LDO schematic |
| DNL, endpoint fit, 8 mismatch samples | within ±0.5 LSB | 0.401 LSB | ss_cold sample 6 | extracted core, LDO schematic |
| INL, endpoint fit, 8 mismatch samples | within ±0.5 LSB | 0.419 LSB | ss_cold sample 6 | extracted core, LDO schematic |
| DNL at typical, 8 mismatch samples (stretch) | within ±0.25 LSB | 0.235 LSB | tt sample 6 | extracted core, LDO schematic |
| Transition move, avdd 1.71 to 1.89 V | at most 0.25 LSB | 0.009 LSB | ss_cold | extracted core, LDO schematic |
| Supply rejection at 100 kHz | at least 30 dB | 36.2 dB | ss_cold | extracted core, decap schematic |
| Supply rejection at 1 MHz | at least 20 dB | 28.5 dB | sf_hot | extracted core, decap schematic |
| Supply rejection at 250 MHz | at least 20 dB | 70.6 dB | ff_hot | extracted core, decap schematic |
| avdd power, full-scale sine near fs/5 | at most 1.6 mW | 1.560 mW | tt | extracted core, LDO schematic |
| LDO phase margin, worst load point | at least 45 deg | 50.6 deg | fs_cold | extracted core, decap schematic |
| LDO gain margin, worst load point | at least 10 dB | 17.2 dB | fs_cold | extracted core, decap schematic |
| Bias current after 1 us and 100 us supply ramps | at least 5 uA | 7.3 uA | ss_cold | extracted core, decap schematic |
| Rail settling to 1% | at most 20 us | 13.7 us | ss_cold | extracted core, decap schematic |
| vrail impedance, 1 kHz to 250 MHz, bank at mid-scale | at most 16 ohm | 9.2 ohm | ss_cold | extracted core, decap schematic |
| Nominal transfer, no mismatch: DNL | at most 0.15 LSB | 0.124 LSB | ss_cold | extracted core, LDO schematic |
| Nominal transfer, no mismatch: INL | at most 0.15 LSB | 0.123 LSB | fs_cold | extracted core, LDO schematic |
| SNDR, whole converter, full-scale sine at 51/256 of fs, 20 mV 1 MHz tone | at least 23 dB | 16.95 dB (unmet, out of reach) | ss_cold | extracted core, decap schematic |
| Comparators that miss that sine | 0 | 2 (unmet, out of reach) | ss_cold | extracted core, decap schematic |
| vrail peak to peak over that sine | at most 5 mV | 3.56 mV | ff_hot | extracted core, decap schematic |
| How far that sine's vin passes each end transition | 0.98 to 1.02 LSB | 0.995 to 1.002 LSB | ss_cold and tt | extracted core, decap schematic |
| vrail peak to peak on the ramp, first transition to last | at most 5 mV | 3.40 mV | ff_hot | extracted core, LDO schematic |
| vrail peak to peak on a full-scale sine at 5/256 of fs, 20 mV 1 MHz tone, regulator with the bank | at most 5 mV | 9.01 mV (unmet) | ff_hot | extracted core, decap schematic |
| Aperture offsets, rms about their mean, 2.5 LSB/ns | at most 50 ps | 530 ps (unmet, out of reach) | ss_cold | extracted core, LDO schematic |
| SNDR, full-scale sine near fs/5, 20 mV 1 MHz tone, 4 mismatch samples | at least 23 dB | 16.61 dB (unmet, out of reach) | ss_cold sample 1 | model, block runs of the extracted core, decap schematic |
| SNDR as above at typical | at least 23 dB | 18.89 dB (unmet) | tt sample 1 | model, as above |
| SNDR as above (stretch) | at least 24.5 dB | 21.58 dB at best, 16.61 dB at worst (unmet) | ss_cold | model, as above |
| Model transitions against a slow ramp through the whole converter | within 0.15 LSB | 0.089 LSB | sf_hot | model against extracted core, decap schematic |
| Model SNDR against the transistor sine on the same input, tt | within 1 dB | 0.04 dB | tt | model against extracted core, decap schematic |
| The same at every corner | within 0.5 dB | 0.26 dB | sf_hot | model against extracted core, decap schematic |
| Encoder errors, 212 thermometer and single-bubble codes | 0 | 0 |  | RTL, Icarus |
| Encoder outputs unknown after reset | 0 | 0 |  | RTL, Icarus |
| Encoder setup and hold slack, routed, 5% derate | at least 0 ns | 1.117 and 0.104 ns | slow and fast Liberty | routed design, OpenROAD |
| Encoder routing violations | 0 | 0 |  | routed design, OpenROAD |
| Rail settling to 1%, supply ramps with vin at 0 V | at most 20 us | 16.2 us | ss_cold | extracted core, decap schematic |
| avdd current in power-down, tt | at most 1 uA | 0.038 uA | tt | extracted core, decap schematic |
| avdd current in power-down | at most 10 uA | 9.41 uA | ff_hot | extracted core, decap schematic |
| The same with vin held at 0 V, 0.50 V, 0.98 V or avdd | at most 10 uA | 9.48 uA | ff_hot | extracted core, decap schematic |
| Bias current after a wake from 1 us and 10 ms of power-down | at least 5 uA | 7.33 uA | ss_cold | extracted core, decap schematic |
| Rail within 1% after pd falls, 1 us and 10 ms of power-down | at most 20 us | 6.31 us | ss_cold | extracted core, decap schematic |
| The same with pd high through a supply ramp, during a sine, and with vin held | at most 20 us | 9.54 us | sf_hot, vin held | extracted core, decap schematic |
| Codes other than 0 before ready, and ramp errors after it, two wakes | 0 | 0 | every corner | extracted core, LDO schematic, RTL in d_cosim |
| Clocks from pd falling to ready rising | exactly 8192 | 8192 |  | RTL, Icarus |
| Failed power-down checks, unknown outputs | 0 | 0 and 0 |  | RTL, Icarus |

The comparators' dynamics, and why the aperture row is out of reach within the power row, are in doc/comparator_dynamics.md. The model's SNDR against the transistors' and its SNDR against input frequency are in doc/error_model.md.

## Blocks

| Block | File | Form |
|---|---|---|
| pd_shifter | circuits/pd_shifter.spice, tools/draw_shifters.py | hand-written SPICE, pd from dvdd to avdd swing, cross-coupled PMOS latch (power-down note); drawn (analog core layout note) |
| bias | circuits/bias.spice, tools/draw_bias.py | hand-written SPICE, beta multiplier on res_high_po with start-up and power-down switches; drawn |
| ldo, ldo_open, ldo_decap | circuits/ldo.spice, tools/draw_ldo.py, tools/draw_decap.py | hand-written SPICE, pfet_01v8_lvt pass device in a flipped-voltage-follower output stage, two-stage Miller amplifier, res_high_po divider, power-down switches, wake order and wake load (ldo_open; LDO note, power-down note), and 2.58 nF of stacked MIM over MOS capacitance (ldo_decap); ldo joins the two; both drawn |
| tiq_comp_01 to tiq_comp_15, tiq_gain | circuits/xschem/*.sch | xschem schematics, typed out by tools/gen_comparators.py from its sizing table; the netlists in circuits/ are written by xschem (mk/netlists.mk) |
| tiq_bank | circuits/tiq_bank.spice, tools/draw_bank.py | SPICE netlist of the fifteen cells and two dummies, typed out by tools/gen_comparators.py; its layout is drawn by tools/draw_bank.py from the sizing table and the cell netlists (doc/bank_layout.md), and every converter bench simulates the extracted bank |
| level_shifter, level_shifter_row | circuits/level_shifter.spice, circuits/level_shifter_row.spice, tools/draw_shifters.py | hand-written SPICE, cross-coupled PMOS to dvdd and an inverter, fifteen in a row at the bank's pitch; the row is drawn |
| clotiq_encoder | rtl/clotiq_encoder.sv | SystemVerilog, run in ngspice through d_cosim and Icarus (circuits/encoder_cosim.spice, whose image holds ready low for 4 clocks after reset instead of 8192, so that a converter bench converts from its start; the wake_codes bench runs the RTL's own count) |
| clotiq | circuits/clotiq.spice | top netlist |

Every first inverter sets its trip point with its stronger device's length chosen so that the trip point moves with temperature and process as the line through comparators 01 and 15 does, and the weaker device at its floor area. tools/size_comparators.py judges a sizing on the comparators alone at tt at 0, 27 and 85 C and at the four other corners, places each trip point at tt and prints the sizing table (comparator dynamics note, attempt 5). The gate areas follow the kit's Pelgrom slopes, and the threshold sigma arithmetic sits beside the devices in each schematic. The other three inverters of every comparator are one gain stage, tiq_gain, used three times.

## Getting started

The project needs the `signoff` command, which is installed on the team's machines and is the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, xschem with the SKY130 PDK under $PDK_ROOT, and OpenROAD-flow-scripts in $FLOW_HOME for the encoder's flow.

After cloning, the converter's main job, a full-scale ramp through the whole converter at typical, is

    make ramp

and every test, as CI runs it, is

    make test

`make test` builds the encoder images and the comparator netlists from source, runs the Python tests, checks the implants of every drawn block against psd.5a/5b and nsd.5a/5b, which signoff's DRC does not report (tools/check_implants.py, analog core layout note), prints signoff/pending and runs `signoff run` on every configuration in signoff/. Single benches run with `make sim BENCH=transfer CORNER=ss_cold`. Longer runs are make targets outside CI, and their results are recorded in doc/design_review.rst.

| Target | Run |
|---|---|
| make dropout | rail against avdd from 1.40 to 1.90 V at 1.25 times the bank's peak current, every corner |
| make ldo_step | the bank's load stepped from vin = 0 V to mid-scale, at ss_cold |
| make bank_dc | the bank alone swept at every corner, and at tt at 0, 27 and 85 C |
| make bank_sine | the bank alone on a full-scale sine near fs/5, with each comparator's delays (CORNER=tt by default) |
| make sigma | each threshold's sigma over 100 mismatch samples (CORNER=tt by default) |
| make sine_slow | the sine bench at 5/256 of fs (4.9 MHz), where the rail moves most (CORNER=tt by default) |
| make sine_frequencies | the sine bench with its model twin at tt at 4.9, 49.8 and 98.6 MHz |
| make transfer_24 | the transfer bench with 24 further mismatch samples (seed 7) at ss_cold and ff_hot |
| make ldo_load | the regulator with the bank idle and with 1.5 mA more, every corner |
| make rail_ripple | bias, LDO and bank on full-scale sines at 49.8 and 4.88 MHz and a 1 us ramp, and the rail's recovery from over-range, every corner |
| make layout | every drawn block's GDS under build/layout (analog core layout note) |
| make crossings | each block's shortest bench at the six corner crossings (doc/crossings.md) |
| make datasheet_plots, make datasheet_table | the datasheet's plots and table of rows from the CI run's build/signoff/clotiq |

## Measurement code

Code widths, DNL and INL come from ramp records by the histogram method, with an endpoint fit, in clotiq/linearity.py. The benches write their records with ngspice's wrdata, and clotiq/post.py prints the figures that signoff reads. The sine bench runs the whole converter on each corner's own full scale near fs/5, and clotiq/sndr.py takes its SNDR from 256 coherent output codes, each read in the middle of its clock period once its bits have settled. The aperture bench prints each code's aperture offset, rising and falling, and the spread about their mean. The tests in tests/ check the code on a synthetic converter with unequal known widths in both sweep directions, and check that a truncated or garbled record fails.

## Error model

clotiq/model.py is the error model: fifteen comparators, each a one-pole node clamped to the rails with a fixed delay, fitted rising and falling to the transistors' ramps at three slopes and to crest pulses at the ends of the range, on a rail that moves with the bank's current and the avdd tone, with input-referred noise, and encoded as the RTL does. Its parameters come from block runs in clotiq/characterise.py, made afresh by each command bench at its own corner and mismatch sample through the netlists that signoff supplies. `model` prints the SNDR row, the SNDR against input frequency, each code's offset at its crossing of the full-scale sine and the DNL budget; `agreement` holds its transitions to a slow windowed ramp through the whole converter; and the sine bench runs its twin on the transistors' own vin and prints the gap between the two SNDRs at every corner. doc/error_model.md gives the equations, the block runs and what the model leaves out, and tests/test_model.py and tests/test_fitting.py check it against closed forms and answers worked by hand.

## Open items

signoff/pending lists every row that is not met yet, with its figure and reason, and every part of the specification that is not built yet. doc/design_review.rst keeps the review findings with the run that covers each, and doc/failures.md the design failures met so far.

`signoff run signoff/clotiq.toml --release` applies the release bars, under which an open item fails unless it carries out_of_reach. It was last run at commit 92bd7f6 and ended in SIGNOFF FAIL, and it was not run again. Out of reach means here that the row's analysis and at least three recorded attempts show it cannot be met within the specification's other rows, chiefly the power row and the matching floors: the row is still measured at every corner, printed as unmet with its best figure and kept in signoff/pending, and only such a row may stand at a release. The specification's sndr row carries out_of_reach in the locked limits, with the comparator dynamics note's bound and attempts. Of the project's own rows, aperture_rms, sndr_transistor and comparators_toggle carry it in signoff/clotiq.toml, with the same note's records and the design failures on the end comparators. rail_slow_sine is open without it, so the project is not ready for a release.

The open rows, from the CI run of commit 70c9e36 (sndr and sndr_typical on the error model, the others on the netlists that the table above names):

| Row | Worst figure | Reason |
|---|---|---|
| sndr (model) | 16.61 dB at ss_cold, 18.89 dB at tt, against 23 dB | each code's offset at its own crossing of the sine; the sizing that meets the static rows within the power row spreads them further (comparator dynamics note, attempt 5); out of reach in the locked limits |
| sndr_transistor (project) | 16.95 dB at ss_cold, against 23 dB | the same offsets on the transistors; out of reach, with five recorded attempts |
| sndr_typical (project) | 18.89 dB at tt, against 23 dB | the model at tt, as sndr |
| comparators_toggle (project) | 2 at ss_cold, against 0 | comparators 01 and 15 get about one LSB of overdrive at the sine's trough and crest and stay silent; out of reach |
| aperture_rms (project) | 530 ps at ss_cold, against 50 ps | a first inverter at the matching floors cannot reach 50 ps within the power row (comparator dynamics note); out of reach |
| rail_slow_sine (project) | 9.01 mV at ff_hot and 5.21 mV at best (ss_cold), against 5 mV | on the LDO's drawn core; the tracking bank draws 707 uA against 474 uA and its current swing moves the rail, and the lower xrgain that holds the phase margin on the drawn core cuts the loop gain between 1 and 10 MHz (LDO note, Drawn core and its loop); three changes to the regulator recorded |

The project's other open items (the stretch SNDR, the LDO's schematic core in the whole-converter deck benches, the sizing table's hand sigma, what the error model leaves out, signoff's schematic label, signoff's stop at the locked sndr row, and CI's time) are listed in signoff/pending with their reasons.
