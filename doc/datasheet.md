# clotiq datasheet

clotiq is a 4-bit flash ADC that converts at 250 MS/s on the SkyWater SKY130 PDK. It is meant for the baseband receive path of a radio SoC. The comparators are fifteen threshold inverters (TIQ). Each is a chain of four inverters, and the first inverter trips at a voltage set by its PMOS-to-NMOS strength ratio, so there is no reference ladder and no sample-and-hold in front of the bank. A trip point is a fixed fraction of its inverter's supply, so the bank runs from its own 1.40 V rail (vrail). An LDO makes that rail from the analog supply, biased by a beta multiplier. Level shifters take the thermometer code from the rail up to dvdd, and a SystemVerilog encoder registers it, removes single bubbles and encodes it to binary.

The thermometer register in the encoder samples the comparators directly. The comparators are not clocked, so their delay, which depends on the input's slope and overdrive, sets when vin is really sampled (see Sampling and latency).

```
                avdd                                        dvdd
                 |                                           |
  vref ----> [ ldo ] <-- ibias -- [ bias ]                   |
                 |                                           |
                 +--> vrail (1.40 V, 2.58 nF inside)         |
                 |                                           v
  vin -------> [ tiq_bank ] --- t, tb (15 pairs) ---> [ level_shifter_row ]
               15 comparators, 2 dummies                     |
                                                             v
  clk, rst_n, pd ----------------------------------> [ clotiq_encoder ] ---> code[3:0], ready

  pd ---> [ pd_shifter ] ---> pda, pdab at avdd swing, to bias and ldo
```

| Block | Built as | What the converter benches simulate |
|---|---|---|
| pd_shifter | drawn, 9.05 x 6.90 um | extracted from its layout, capacitance only |
| bias | drawn, 49.61 x 17.10 um | extracted |
| ldo_open (the LDO's core) | drawn, 194.40 x 281.29 um | extracted in the regulator, power-down, sine, model and agreement benches, schematic in the other whole-converter benches |
| ldo_decap | drawn, 606.06 x 414.00 um | its netlist, three kit devices with m=148 |
| tiq_bank | drawn, 356.58 x 35.85 um | extracted |
| level_shifter_row | drawn, 356.58 x 5.02 um | extracted |
| clotiq_encoder | SystemVerilog, routed on sky130_fd_sc_hd by the OpenROAD flow | RTL in Icarus, inside ngspice through d_cosim |

Each drawn block passes DRC and LVS in its own configuration in signoff/ (analog core layout note).

Unless a figure says otherwise it comes from the CI run of commit 70c9e36 (`.ci/run` on a clean clone, `signoff run` on every configuration in signoff/). Its converter benches simulate the netlists of the table above: "extracted core, LDO schematic" below means the drawn blocks extracted with the LDO's core from its schematic, and "extracted core" the drawn blocks with the LDO's drawn core, both with the decap's netlist. Its spec check, like that of every CI run since commit a0ce1b3, stops while judging the locked sndr row, whose out_of_reach entries are words where signoff reads the paths of attempt records (signoff/pending, clotiq:spec:run).

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| avdd | supply | 1.71 to 1.89 V | bias and LDO, which carries the bank's current (see Power) |
| dvdd | supply | 1.71 to 1.89 V | level shifters and encoder (see Power) |
| vss | ground | 0 V | one ground for both domains |
| vin | analog input | see Input range and offset | the bank's gates only, 10.7 pF at mid-scale at tt on the extracted bank (`signoff sim mk/records.toml bank_dc --corner tt` at commit 5f8548a; the other corners were not run with this sizing) |
| vref | analog input | 0.700 V | a PMOS gate of the LDO's error amplifier, so no DC current |
| clk | input | 250 MHz, 0 to dvdd | encoder only, loaded in simulation by a 2 fF estimate of a standard-cell input |
| rst_n | input | 0 to dvdd, active low | encoder only, 2 fF estimate as for clk |
| pd | input | 0 to dvdd, high for power-down | pd_shifter's input inverter and the encoder, 2 fF estimate for the encoder (see Power-down) |
| code[3:0] | output | 0 to dvdd | from the encoder's output register, whose load has not been simulated because the encoder runs as RTL; 0 while ready is low |
| ready | output | 0 to dvdd | from an encoder register, as code[3:0]; high once the rail has had 8192 clocks to settle (see Power-down) |
| vrail | analog output | 1.40 V | for observation only. It carries the rail's decap and must not be loaded. |

## Operating conditions

| Condition | Range |
|---|---|
| avdd | 1.71 to 1.89 V |
| dvdd | 1.71 to 1.89 V |
| Temperature | 0 to 85 C |
| Clock | 250 MHz |
| vref | 0.700 V |

The analog figures are taken at one or more of five corners.

| Corner | Process | avdd and dvdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.71 V | 0 C | high |
| ff_hot | fast | 1.89 V | 85 C | low |
| sf_hot | slow NMOS, fast PMOS | 1.71 V | 85 C | typical |
| fs_cold | fast NMOS, slow PMOS | 1.89 V | 0 C | typical |

## Using the converter

### Reference

The LDO holds vrail at twice vref through a divider of four equal res_high_po units, so vref = 0.700 V gives the 1.40 V rail. Each transition follows vrail, the top one sitting at about 0.58 of it. An error or noise on vref therefore moves the whole transfer: 1 mV on vref moves vrail by 2 mV, and a transition by more than its fraction of that, because the devices' thresholds do not scale with the supply. The LDO rejects avdd, but it copies vref onto the rail with a gain of 2 at low frequency, so vref must come from a quiet source.

### Start-up and reset

The bias starts by itself on a supply ramp of 1 us or 100 us. The rail settles to within 1% of 1.40 V at most 13.7 us after avdd reaches 90%, on the 100 us ramp at ss_cold (startup bench, CI run, extracted core). That bench holds vin at 0.700 V, where the bank loads the rail. With vin at 0 V the bank draws nothing, and the 1 us ramp settles in 1.7 to 4.1 us and the 100 us ramp in 16.2 us at ss_cold and 10.8 us at sf_hot, within the project's 20 us.

rst_n clears the encoder asynchronously and is released through a two-flop synchroniser on clk. code[3:0] reads 0 and ready is low while rst_n is low and after it, until ready rises on the 8192nd rising edge of clk after rst_n rises. The code that appears with ready is the sample taken on the edge before. Codes are therefore valid 32.8 us after reset at 250 MHz, past the rail's settling. The encoder_reset bench in CI checks that no output bit is unknown after reset, and the encoder_powerdown bench counts the 8192 clocks exactly.

### Sampling and latency

The code appears at code[3:0] one clock after the rising edge that samples the thermometer code (encoder bench, RTL in Icarus). The comparators are not clocked, and their outputs follow vin with a delay, so the code registered on an edge reflects vin as it was somewhat earlier. The aperture bench measures that delay as each code's aperture offset, from vin crossing the code's static transition to the level-shifted output crossing dvdd/2, on a ramp of 2.5 LSB/ns rising and falling. The mean offset is 1.95 ns at tt, from 1.46 ns at ff_hot to 2.83 ns at ss_cold (CI run, extracted core, LDO schematic), so the converter samples vin about that long before the clock edge. The offsets of the fifteen codes spread about their mean by 168 to 530 ps rms, against 50 ps in the specification, which is an open row. A receiver that needs a known sampling phase must allow for the mean offset, which moves by 1.37 ns across the corners.

### Driving the input

Every bench drives vin from 50 ohm with real edges, and the converter is characterised that way. vin sees only the bank's gates, 10.7 pF at mid-scale at tt, so the time constant from 50 ohm is about 0.5 ns. On a full-scale sine at 49.8 MHz the power bench's source of 0.1316 V amplitude gives vin from 0.5719 to 0.8294 V at tt, 2.2% short of the source's swing (CI run, extracted core, LDO schematic). The comparators kick back onto vin as they switch. After a 2.5 LSB/ns ramp the kick through 50 ohm is 0.94 to 1.64 mV, largest at sf_hot (aperture bench, CI run, extracted core, LDO schematic). A driver with a higher output impedance sees a larger kick and a slower input.

## Input range and offset

The converter is not trimmed, and its transitions move with process and temperature, so range and offset are given for each corner. They come from the transfer bench of the CI run, which sweeps the extracted bank on its regulated rail (extracted core, LDO schematic) with 8 mismatch samples at each corner. The table gives the mean over those samples. The input range runs from half an LSB below the first transition to half an LSB above the last, and the offset is the range's centre less 0.700 V. The LSB is the endpoint fit's, the last transition less the first, over 14.

| Corner | Samples | First transition | Last transition | LSB | Input range | Offset | Offset, least to greatest sample |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.5883 V | 0.8126 V | 16.02 mV | 0.5803 to 0.8206 V | +0.5 mV (+0.03 LSB) | -8.7 to +6.9 mV |
| ss_cold | 8 | 0.5749 V | 0.7332 V | 11.31 mV | 0.5693 to 0.7389 V | -45.9 mV (-4.06 LSB) | -55.1 to -39.4 mV |
| ff_hot | 8 | 0.6030 V | 0.9314 V | 23.46 mV | 0.5912 to 0.9432 V | +67.2 mV (+2.86 LSB) | +57.9 to +73.6 mV |
| sf_hot | 8 | 0.5384 V | 0.7774 V | 17.07 mV | 0.5299 to 0.7859 V | -42.1 mV (-2.47 LSB) | -51.5 to -35.6 mV |
| fs_cold | 8 | 0.6420 V | 0.8843 V | 17.30 mV | 0.6334 to 0.8929 V | +63.1 mV (+3.65 LSB) | +54.2 to +69.5 mV |

`python3 tools/datasheet_table.py BUILD_DIR --range` prints the table from each transfer run's post.log, with BUILD_DIR the run's build/signoff/clotiq. Note that the LSB runs from 11.31 mV at ss_cold to 23.46 mV at ff_hot, so an input that fills the range at one corner overdrives the converter or leaves codes unused at another. A full-scale sine as the sine bench sets it reaches one LSB beyond each end transition, half an LSB past the range above at each end.

## Power

The power bench runs the whole converter at 250 MS/s on a full-scale sine at 49.8 MHz (51/256 of fs) and averages each block's supply current over ten input periods. The blocks are split by a 0 V source in each block's supply pin (power bench at tt in the CI run, extracted core, LDO schematic).

| Block | Supply | Current | Power |
|---|---|---|---|
| pd_shifter | avdd | 0.004 uA | under 0.001 mW |
| bias | avdd | 28.8 uA | 0.052 mW |
| ldo, its own current (bias mirrors, error amplifier, follower stage and divider) | avdd | 130.8 uA | 0.235 mW |
| tiq_bank, through the LDO | avdd | 707.2 uA | 1.273 mW (0.990 mW at the 1.40 V rail) |
| avdd in all | avdd | 866.8 uA | 1.560 mW, against 1.6 mW in the specification |
| level shifters (the drawn row) | dvdd | 29.4 uA | 0.053 mW |
| clotiq_encoder | dvdd | | about 0.63 mW, an estimate (see below) |

The bank's current passes through the LDO's pass device, so the bank's line counts it at avdd and the LDO's line holds only what the LDO draws beyond it. The four avdd lines add up to the avdd total.

The encoder runs as RTL through d_cosim, which draws no supply current, so its line is not simulated. The figure given is OpenROAD's report_power on the routed encoder at the flow's slow Liberty corner (ss, 100 C, 1.60 V) at 250 MHz with the tool's default switching activity, 0.630 mW, of which the clock tree is 45% (encoder flow of the CI run of commit a78b748; the encoder has not changed since). The wake counter's flops are part of it. It is an estimate and is not held to any row.

## Power-down

With pd high the bias, the LDO and the bank are off and the rail is pulled towards vss, so at the five corners below the bank and the level shifters hold no state. With fs devices at 85 C, which no corner pairs, leakage holds the rail well above vss, and the converter draws more in power-down than the table shows (power-down note). The encoder clears its registers at once, without the clock, holds code[3:0] at 0 and drops ready. When pd falls the bias starts again through its start-up branch and the LDO brings the rail back as after a supply ramp. ready rises on the 8192nd rising edge of clk after pd falls (32.8 us at 250 MHz), and code[3:0] reads 0 until then. With the clock stopped ready stays low, and the count starts when the clock does. The power-down note (doc/power_down.md) gives the circuit, every path from avdd and what cuts it.

| Corner | avdd current in power-down | dvdd current in power-down | Rail in power-down | Rail within 1% after pd falls, 1 us and 10 ms of power-down | Bias current after the wake | Rail within 1% after pd falls, vin held at 0 V, 0.50 V, 0.98 V or avdd |
|---|---|---|---|---|---|---|
| tt | 0.038 uA | 0.001 uA | 1 mV | 2.95 and 3.96 us | 9.58 uA | 8.13 us |
| ss_cold | 0.0004 uA | 0.0001 uA | 1 mV | 3.78 and 6.31 us | 7.33 uA | 7.92 us |
| ff_hot | 9.41 uA | 0.21 uA | 351 mV | 2.17 and 3.12 us | 14.17 uA | 8.11 us |
| sf_hot | 0.048 uA | 0.002 uA | 3 mV | 3.23 and 5.08 us | 10.71 uA | 9.54 us |
| fs_cold | 0.46 uA | 0.002 uA | 13 mV | 2.78 and 3.86 us | 9.20 uA | 6.83 us |

The figures are from the powerdown, wake and pd_input benches of the CI run (extracted core, no encoder). The project holds the avdd current to 1 uA at tt and 10 uA at every corner, the bias current after a wake to at least 5 uA, and the wake to 20 us. At ff_hot most of the avdd current is the pass device's leakage with its gate at avdd. The rail pull-down is weak on purpose, so that leakage holds the rail near 0.35 V, where the pass device leaks less than with the rail at vss. A 1 us pd pulse leaves the rail at 1.07 to 1.30 V, and that wake is the shorter one.

The wake also holds when pd rises during a full-scale sine (4.17 us at worst, ss_cold) and when pd is high through a supply ramp of 1 us or 100 us and falls 10 us after it (5.15 us at worst, ss_cold) (pd_modes bench). On the whole converter with the encoder at its own count, two wakes at every corner, one with the clock running through the power-down and one with the clock stopped from before pd rises to 2 us after it falls, give code 0 before ready and no code error or missing code on a 128-clock ramp after it (wake_codes bench). ready rises 32.77 us after pd falls with the clock running and 34.77 us with the clock restarted 2 us late. With the clock running, the avdd current over the last microsecond of a 4 us power-down is 0.035 uA at tt and 6.4 uA at ff_hot, while the rail is still falling.

![vrail and the bias current through a power-down and wake at tt and ss_cold](datasheet_wake.png)

vrail and the bias current through the wake bench's 1 us power-down, and after its 10 ms one, at tt and ss_cold (wake bench of the CI run, extracted core). The bias current comes back within a fraction of a microsecond of pd falling, as read off the plot, and overshoots before it settles. After the long power-down the rail overshoots by more than 0.2 V, 0.26 V at tt and 0.23 V at ss_cold, and comes within 1% of 1.40 V 3.96 us after pd falls at tt and 6.31 us at ss_cold, against the project's 20 us (wake bench of the CI run, extracted core).

## Area

| Block | Outline (um) | Area (mm2) |
|---|---|---|
| tiq_bank | 356.58 x 35.85 | 0.0128 |
| level_shifter_row | 356.58 x 5.02 | 0.0018 |
| pd_shifter | 9.05 x 6.90 | 0.0001 |
| bias | 49.61 x 17.10 | 0.0008 |
| ldo_open | 194.40 x 281.29 | 0.0547 |
| ldo_decap | 606.06 x 414.00 | 0.2509 |
| analog blocks in all | | 0.3211 |

The decap is 78% of the analog area. The LDO as drawn places its core over the decap in an outline of 606.06 by 698.18 um (0.423 mm2), and the bank, level shifters, bias and pd shifter fit beside the core within it (analog core layout note, Floor plan). The encoder's area is that of its routed design in the OpenROAD flow, and top-level assembly is not drawn. Outlines are those that `make layout` printed at commit 70c9e36.

## Plots

![DC transfer and DNL at tt](datasheet_transfer.png)

DC transfer and DNL of the 8 mismatch samples at tt, from each sample's transfer.txt in the CI run (transfer bench, extracted core, LDO schematic). The dashed lines are the specification's ±0.5 LSB.

![Output spectrum at tt](datasheet_spectrum.png)

Spectrum of 256 coherent output codes at tt, with the tone in bin 51 (49.8 MHz) and the 20 mV, 1 MHz tone on avdd, from sine.txt of the CI run's sine bench (whole converter, extracted core, no mismatch).

![vrail impedance at every corner](datasheet_rail_impedance.png)

Impedance of vrail from 1 kHz to 250 MHz with the bank at mid-scale, at the five corners, from the rail_impedance bench of the CI run (extracted core). The peaks run from 6.21 ohm at ff_hot and fs_cold to 9.22 ohm at ss_cold. The dashed line is the 16 ohm limit.

![The drawn bank](tiq_bank.png)

The drawn bank, a row of the fifteen comparators between two dummies (tools/plot_bank.py, described in the bank layout note).

The plots are drawn by `make datasheet_plots`, which runs tools/plot_datasheet.py on build/signoff/clotiq. It reads the records through clotiq/linearity.py and clotiq/sndr.py, and it stops with an error, drawing nothing, if a run folder, record or column is missing or a record disagrees with what the bench's post script printed.

## SNDR against input frequency

The model bench drives each corner's full-scale sine at seven frequencies from 1.0 to 124.9 MHz, with the 20 mV, 1 MHz tone on avdd and mismatch, and prints the SNDR and ENOB = (SNDR - 1.76 dB)/6.02 at each (model bench of the CI run, parameters from block runs of the extracted core). The table gives the worst of the 4 mismatch samples at each point, and the effective resolution bandwidth (ERB), the input frequency at which the SNDR has fallen 3 dB below its value at 1.0 MHz, as the least of the 4 samples. `python3 tools/datasheet_table.py BUILD_DIR --frequency` prints it.

| Corner | Runs | 1.0 MHz | 9.9 MHz | 25.0 MHz | 50.0 MHz | 75.0 MHz | 100.0 MHz | 124.9 MHz | ERB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 25.25 dB, 3.90 b | 23.58 dB, 3.62 b | 21.12 dB, 3.22 b | 18.89 dB, 2.85 b | 17.64 dB, 2.64 b | 17.30 dB, 2.58 b | 16.13 dB, 2.39 b | 17 MHz |
| ss_cold | 4 | 24.57 dB, 3.79 b | 21.64 dB, 3.30 b | 18.61 dB, 2.80 b | 16.61 dB, 2.47 b | 16.12 dB, 2.38 b | 14.80 dB, 2.17 b | 14.09 dB, 2.05 b | 9 MHz |
| ff_hot | 4 | 25.08 dB, 3.87 b | 24.90 dB, 3.84 b | 23.53 dB, 3.62 b | 21.33 dB, 3.25 b | 19.78 dB, 2.99 b | 18.60 dB, 2.80 b | 17.00 dB, 2.53 b | 37 MHz |
| sf_hot | 4 | 24.46 dB, 3.77 b | 23.29 dB, 3.58 b | 20.79 dB, 3.16 b | 18.60 dB, 2.80 b | 18.23 dB, 2.74 b | 17.41 dB, 2.60 b | 15.38 dB, 2.26 b | 18 MHz |
| fs_cold | 4 | 25.35 dB, 3.92 b | 24.06 dB, 3.70 b | 21.85 dB, 3.34 b | 19.84 dB, 3.00 b | 18.26 dB, 2.74 b | 17.37 dB, 2.59 b | 16.41 dB, 2.43 b | 21 MHz |

![SNDR against input frequency, model, every corner](datasheet_sndr_frequency.png)

The same figures as a plot, the worst sample at each point and corner, with the specification's 23 dB dashed.

On the transistors at tt, the whole converter without mismatch gave, with the bank sized before attempt 5 of the comparator dynamics note and the regulator with 1.2 nF (`make sine_frequencies` at commit 06ff40a, extracted bank, rest schematic, with the supply tone; not run again on the present bank):

| Input | SNDR | ENOB | Model twin on the same input | Comparators that miss the sine | vrail peak to peak |
|---|---|---|---|---|---|
| 4.9 MHz | 25.57 dB | 3.95 b | 25.64 dB | 0 | 5.31 mV |
| 49.8 MHz | 24.31 dB | 3.75 b | 24.34 dB | 0 | 3.66 mV |
| 98.6 MHz | 22.65 dB | 3.47 b | 20.27 dB | 2 (01 and 15) | 3.46 mV |

With that bank the SNDR at 98.6 MHz was 2.9 dB below that at 4.9 MHz on the transistors, so the ERB taken from 4.9 MHz lay above 98.6 MHz, while the model was 2.4 dB low at 98.6 MHz: its end comparators, fitted on crests at 49.8 MHz, missed more of the briefer crests at higher frequencies than the transistors did (error model, SNDR against input frequency). The model's ERB was therefore a low bound, and the transistors were not run against frequency on the present bank. At 4.9 MHz the rail moved 5.31 mV then. The rail_slow_sine row now holds that case at every corner on the regulator with the bank: 5.21 to 9.01 mV in the CI run, over 5 mV at every corner, which is listed in signoff/pending. With the present bank the model's ERB is 9 to 37 MHz: the codes' aperture offsets spread 262 ps rms at tt (aperture bench, CI run) against 190 ps before (CI run of commit 551b1af), and their cost grows with the input's slope (DNL error budget, skew).

## Specification rows

Every row of the specification and of the project, at every corner, with its limit, figure and source, is in the [table of specification rows](datasheet_table.md). `make datasheet_table` writes it from a signoff run. The rows that are not met, and why, are listed in signoff/pending. In the CI run of commit 70c9e36 they are as follows, the SNDR rows on the error model and the others on the transistors:

- the SNDR on the error model, 16.61 dB at ss_cold and 18.60 dB at sf_hot against 23 dB (worst of 4 mismatch samples), and 18.89 dB at tt, marked out of reach in the locked limits;
- the transistor SNDR, 16.95 dB at ss_cold and 18.92 to 21.56 dB at the other corners, against 23 dB, marked out of reach by the project (comparator dynamics note, attempts 1 to 5);
- two comparators that miss a full-scale sine at ss_cold and one at sf_hot, marked out of reach by the project;
- the aperture offsets, 168 to 530 ps rms against 50 ps, at every corner, marked out of reach within the power row by the comparator dynamics note;
- the rail on the slow full-scale sine, 9.01 mV at ff_hot and 5.21 to 7.38 mV at the other corners, against the project's 5 mV (LDO note, With the bank that tracks).

The specification's DNL and INL rows are met at every corner, 0.401 and 0.419 LSB at worst (ss_cold, sample 6), and the nominal transfer's DNL and INL are at most 0.124 and 0.123 LSB. The sizing that wins them (comparator dynamics note, attempt 5) costs the SNDR rows 4.5 to 5 dB. Every power-down row is met (Power-down), and so are the regulator's rows (LDO note, Drawn core and its loop).

The model's transitions agree with a slow ramp through the whole converter within 0.041 to 0.089 LSB at every corner (limit 0.15 LSB), and its SNDR differs from the transistor sine bench's on the same input by 0.04 dB at tt (limit 1 dB) and by at most 0.26 dB at any corner (sf_hot, limit 0.5 dB). signoff/pending also lists what lies outside the rows, such as the LDO's schematic core in the whole-converter deck benches.

## DNL error budget

The error model (doc/error_model.md) splits the converter's dynamic DNL among its four error terms. Each column below comes from one model record of 32768 samples, a full-scale sine near fs/5 with the 20 mV, 1 MHz tone on avdd, with only that term turned on. The others are off, which means evenly spread transitions for mismatch, a still rail for ripple, no noise, and no aperture offsets for skew. DNL is taken by code density with an endpoint fit, and the table gives the worst of the 4 mismatch samples at each corner (model bench of the CI run, parameters from block runs of the extracted core). The SNDR of the same records is given beside it, against 25.6 dB for an ideal converter on this record.

| Corner | Samples | DNL mismatch | DNL ripple | DNL noise | DNL skew | DNL all | SNDR mismatch | SNDR ripple | SNDR noise | SNDR skew | SNDR all |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.180 | 0.007 | 0.010 | 0.277 | 0.366 | 25.31 dB | 25.56 dB | 25.59 dB | 18.86 dB | 18.88 dB |
| ss_cold | 4 | 0.326 | 0.007 | 0.011 | 0.820 | 0.754 | 25.07 dB | 25.09 dB | 25.58 dB | 16.77 dB | 16.66 dB |
| ff_hot | 4 | 0.177 | 0.019 | 0.009 | 0.083 | 0.174 | 25.21 dB | 25.56 dB | 25.58 dB | 21.39 dB | 21.39 dB |
| sf_hot | 4 | 0.251 | 0.007 | 0.006 | 0.244 | 0.390 | 24.96 dB | 25.46 dB | 25.58 dB | 18.71 dB | 18.60 dB |
| fs_cold | 4 | 0.187 | 0.009 | 0.005 | 0.106 | 0.146 | 25.50 dB | 25.54 dB | 25.59 dB | 19.87 dB | 19.73 dB |

The mismatch column holds the sizing's systematic error as well. In this run it does not match the transfer bench sample by sample (at ss_cold, samples 1 to 4: 0.219, 0.326, 0.256 and 0.224 LSB in the model against 0.111, 0.218, 0.253 and 0.167 LSB on the transfer bench), where the CI run of commit a78b748 matched within 0.007 LSB. The model's block runs simulate the LDO's drawn core and the transfer bench its schematic, so the two netlists hold different devices ahead of the bank, which may draw different mismatch for the same sample; that cause was not checked. Skew shows in code density only through the difference between a comparator's rising and falling offsets, and its full cost is in the SNDR, where it is the largest term at every corner. The rail ripple in the model is the bank's static current through the rail impedance and the tone through the LDO's rejection. It leaves out the bank's switching current, so it is smaller than the 3.2 to 3.6 mV that the transistor sine shows. The noise is an estimate from .noise, at most 0.069 LSB rms at any comparator, corner and sample (ss_cold, sample 4).
