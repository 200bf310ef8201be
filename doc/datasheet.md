# clotiq datasheet

clotiq is a 4-bit flash ADC that converts at 250 MS/s on the SkyWater SKY130 PDK. It is meant for the baseband receive path of a radio SoC. The comparators are fifteen threshold inverters (TIQ). Each is a chain of four inverters, and the first inverter trips at a voltage set by its PMOS-to-NMOS strength ratio, so there is no reference ladder and no sample-and-hold in front of the bank. A trip point is a fixed fraction of its inverter's supply, so the bank runs from its own 1.40 V rail (vrail). An LDO makes that rail from the analog supply, biased by a beta multiplier. Level shifters take the thermometer code from the rail up to dvdd, and a SystemVerilog encoder registers it, removes single bubbles and encodes it to binary.

The thermometer register in the encoder samples the comparators directly. The comparators are not clocked, so their delay, which depends on the input's slope and overdrive, sets when vin is really sampled (see Sampling and latency).

```
                avdd                                        dvdd
                 |                                           |
  vref ----> [ ldo ] <-- ibias -- [ bias ]                   |
                 |                                           |
                 +--> vrail (1.40 V, 2.6 nF inside)          |
                 |                                           v
  vin -------> [ tiq_bank ] --- t, tb (15 pairs) ---> [ level_shifter x15 ]
               15 comparators, 2 dummies                     |
                                                             v
  clk, rst_n --------------------------------------> [ clotiq_encoder ] ---> code[3:0]
```

| Block | Built as | What the figures below simulate |
|---|---|---|
| bias | SPICE schematic | schematic |
| ldo, with its decap of stacked MIM over MOS capacitance | SPICE schematic, not drawn | schematic |
| tiq_bank | drawn, 356.58 x 35.85 um as tools/draw_bank.py reports it. DRC and LVS pass in the bank's own configuration, signoff/tiq_bank.toml, in the CI run | extracted from its layout, capacitance only |
| level_shifter | SPICE schematic | schematic |
| clotiq_encoder | SystemVerilog, routed on sky130_fd_sc_hd by the OpenROAD flow | RTL in Icarus, inside ngspice through d_cosim |

Unless a figure says otherwise it comes from the CI run of commit a0ce1b3 (`signoff run` on every configuration in signoff/). Every bench of that run ran and printed its figures; its spec check then stopped while judging the locked sndr row, whose out_of_reach entries are words where signoff reads the paths of attempt records (signoff/pending, lock_out_of_reach), so the run has no verdict. Its converter benches simulate the extracted bank with the bias, LDO and level shifters as schematics, which is written "extracted bank, rest schematic" below.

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
| code[3:0] | output | 0 to dvdd | from the encoder's output register, whose load has not been simulated because the encoder runs as RTL |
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

The LDO holds vrail at twice vref through a divider of four equal res_high_po units, so vref = 0.700 V gives the 1.40 V rail. Every transition is a fixed fraction of vrail, the top one about 0.58 of it. An error or noise on vref therefore moves the whole transfer. For example, 1 mV on vref moves vrail by 2 mV and the top transition by about 1.2 mV, which is 0.07 LSB at tt. The LDO rejects avdd, but it copies vref onto the rail with a gain of 2 at low frequency, so vref must come from a quiet source.

### Start-up and reset

The bias starts by itself on a supply ramp of 1 us or 100 us. The rail settles to within 1% of 1.40 V at most 7.81 us after avdd reaches 90% (startup bench, ss_cold, CI run, extracted bank, rest schematic). Codes taken before then are not valid.

rst_n clears the encoder asynchronously and is released through a two-flop synchroniser on clk. code[3:0] reads 0 while rst_n is low. After rst_n rises, the third rising edge of clk takes the first sample and the fourth puts it on code[3:0] (a short Icarus run of rtl/clotiq_encoder.sv). The encoder_reset bench in CI checks that no output bit is unknown after reset.

### Sampling and latency

The code appears at code[3:0] one clock after the rising edge that samples the thermometer code (encoder bench, RTL in Icarus). The comparators are not clocked, and their outputs follow vin with a delay, so the code registered on an edge reflects vin as it was somewhat earlier. The aperture bench measures that delay as each code's aperture offset, from vin crossing the code's static transition to the level-shifted output crossing dvdd/2, on a ramp of 2.5 LSB/ns rising and falling. The mean offset is 1.88 ns at tt, from 1.41 ns at ff_hot to 2.74 ns at ss_cold (CI run, extracted bank, rest schematic), so the converter samples vin about that long before the clock edge. The offsets of the fifteen codes spread about their mean by 164 to 526 ps rms, against 50 ps in the specification, which is an open row. A receiver that needs a known sampling phase must allow for the mean offset, which moves by 1.3 ns across the corners.

### Driving the input

Every bench drives vin from 50 ohm with real edges, and the converter is characterised that way. vin sees only the bank's gates, 10.7 pF at mid-scale at tt, so the time constant from 50 ohm is about 0.5 ns. On a full-scale sine at 49.8 MHz the power bench's source of 0.1316 V amplitude gives vin from 0.5719 to 0.8294 V at tt, 2.2% short of the source's swing (CI run, extracted bank, rest schematic). The comparators kick back onto vin as they switch. After a 2.5 LSB/ns ramp the kick through 50 ohm is 0.94 to 1.64 mV, largest at sf_hot (aperture bench, CI run). A driver with a higher output impedance sees a larger kick and a slower input.

## Input range and offset

The converter is not trimmed, and its transitions move with process and temperature, so range and offset are given for each corner. They come from the transfer bench of the CI run, which sweeps the extracted bank on its regulated rail (bias, LDO and level shifters as schematics) with 8 mismatch samples at each corner. The table gives the mean over those samples. The input range runs from half an LSB below the first transition to half an LSB above the last, and the offset is the range's centre less 0.700 V. The LSB is the endpoint fit's, the last transition less the first, over 14.

| Corner | Samples | First transition | Last transition | LSB | Input range | Offset | Offset, least to greatest sample |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.5877 V | 0.8121 V | 16.03 mV | 0.5797 to 0.8201 V | -0.1 mV (-0.01 LSB) | -6.5 to +7.7 mV |
| ss_cold | 8 | 0.5742 V | 0.7327 V | 11.32 mV | 0.5685 to 0.7383 V | -46.6 mV (-4.11 LSB) | -53.0 to -38.7 mV |
| ff_hot | 8 | 0.6025 V | 0.9312 V | 23.48 mV | 0.5907 to 0.9429 V | +66.8 mV (+2.85 LSB) | +60.6 to +74.4 mV |
| sf_hot | 8 | 0.5378 V | 0.7771 V | 17.09 mV | 0.5293 to 0.7856 V | -42.6 mV (-2.49 LSB) | -48.9 to -34.8 mV |
| fs_cold | 8 | 0.6413 V | 0.8838 V | 17.32 mV | 0.6327 to 0.8925 V | +62.6 mV (+3.61 LSB) | +56.3 to +70.1 mV |

`python3 tools/datasheet_table.py BUILD_DIR --range` prints the table from each transfer run's post.log, with BUILD_DIR the run's build/signoff/clotiq. Note that the LSB runs from 11.32 mV at ss_cold to 23.48 mV at ff_hot, so an input that fills the range at one corner overdrives the converter or leaves codes unused at another. A full-scale sine as the sine bench sets it reaches one LSB beyond each end transition, half an LSB past the range above at each end.

## Power

The power bench runs the whole converter at 250 MS/s on a full-scale sine at 49.8 MHz (51/256 of fs) and averages each block's supply current over ten input periods. The blocks are split by a 0 V source in each block's supply pin (power bench at tt in the CI run, extracted bank, rest schematic).

| Block | Supply | Current | Power |
|---|---|---|---|
| bias | avdd | 28.9 uA | 0.052 mW |
| ldo, its own current (bias mirrors, error amplifier, follower stage and divider) | avdd | 130.8 uA | 0.235 mW |
| tiq_bank, through the LDO | avdd | 705.9 uA | 1.271 mW (0.989 mW at the 1.40 V rail) |
| avdd in all | avdd | 865.6 uA | 1.558 mW, against 1.6 mW in the specification |
| level shifters | dvdd | 19.2 uA | 0.035 mW |
| clotiq_encoder | dvdd | | about 0.40 mW, an estimate (see below) |

The bank's current passes through the LDO's pass device, so the bank's line counts it at avdd and the LDO's line holds only what the LDO draws beyond it. The three avdd lines add up to the avdd total.

The encoder runs as RTL through d_cosim, which draws no supply current, so its line is not simulated. The figure given is OpenROAD's report_power on the routed encoder at the flow's slow Liberty corner (ss, 100 C, 1.60 V) at 250 MHz with the tool's default switching activity, 0.397 mW, of which the clock tree is 42% (encoder flow of the CI run). It is an estimate and is not held to any row.

## Plots

![DC transfer and DNL at tt](datasheet_transfer.png)

DC transfer and DNL of the 8 mismatch samples at tt, from each sample's transfer.txt in the CI run (transfer bench, extracted bank, rest schematic). The dashed lines are the specification's ±0.5 LSB.

![Output spectrum at tt](datasheet_spectrum.png)

Spectrum of 256 coherent output codes at tt, with the tone in bin 51 (49.8 MHz) and the 20 mV, 1 MHz tone on avdd, from sine.txt of the CI run's sine bench (whole converter, extracted bank, rest schematic, no mismatch).

![vrail impedance at every corner](datasheet_rail_impedance.png)

Impedance of vrail from 1 kHz to 250 MHz with the bank at mid-scale, at the five corners, from the rail_impedance bench of the CI run (extracted bank, rest schematic). The peaks run from 4.77 ohm at ff_hot to 6.42 ohm at sf_hot. The dashed line is the 16 ohm limit.

![The drawn bank](tiq_bank.png)

The drawn bank, a row of the fifteen comparators between two dummies (tools/plot_bank.py, described in the bank layout note).

The plots are drawn by `make datasheet_plots`, which runs tools/plot_datasheet.py on build/signoff/clotiq. It reads the records through clotiq/linearity.py and clotiq/sndr.py, and it stops with an error, drawing nothing, if a run folder, record or column is missing or a record disagrees with what the bench's post script printed.

## SNDR against input frequency

The model bench drives each corner's full-scale sine at seven frequencies from 1.0 to 124.9 MHz, with the 20 mV, 1 MHz tone on avdd and mismatch, and prints the SNDR and ENOB = (SNDR - 1.76 dB)/6.02 at each (model bench of the CI run, parameters from block runs of the extracted bank, rest schematic). The table gives the worst of the 4 mismatch samples at each point, and the effective resolution bandwidth (ERB), the input frequency at which the SNDR has fallen 3 dB below its value at 1.0 MHz, as the least of the 4 samples. `python3 tools/datasheet_table.py BUILD_DIR --frequency` prints it.

| Corner | Runs | 1.0 MHz | 9.9 MHz | 25.0 MHz | 50.0 MHz | 75.0 MHz | 100.0 MHz | 124.9 MHz | ERB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 25.34 dB, 3.92 b | 23.56 dB, 3.62 b | 21.13 dB, 3.22 b | 18.99 dB, 2.86 b | 17.86 dB, 2.68 b | 17.41 dB, 2.60 b | 15.92 dB, 2.35 b | 17 MHz |
| ss_cold | 4 | 24.76 dB, 3.82 b | 22.11 dB, 3.38 b | 19.25 dB, 2.91 b | 16.73 dB, 2.49 b | 16.14 dB, 2.39 b | 14.84 dB, 2.17 b | 14.18 dB, 2.06 b | 10 MHz |
| ff_hot | 4 | 25.29 dB, 3.91 b | 24.97 dB, 3.86 b | 23.72 dB, 3.65 b | 21.45 dB, 3.27 b | 19.92 dB, 3.02 b | 18.69 dB, 2.81 b | 17.63 dB, 2.64 b | 40 MHz |
| sf_hot | 4 | 25.14 dB, 3.88 b | 23.62 dB, 3.63 b | 21.08 dB, 3.21 b | 18.72 dB, 2.82 b | 18.13 dB, 2.72 b | 17.21 dB, 2.57 b | 15.72 dB, 2.32 b | 18 MHz |
| fs_cold | 4 | 25.09 dB, 3.88 b | 23.41 dB, 3.60 b | 21.54 dB, 3.29 b | 20.02 dB, 3.03 b | 18.47 dB, 2.78 b | 17.44 dB, 2.61 b | 16.36 dB, 2.43 b | 21 MHz |

![SNDR against input frequency, model, every corner](datasheet_sndr_frequency.png)

The same figures as a plot, the worst sample at each point and corner, with the specification's 23 dB dashed.

On the transistors at tt, the whole converter without mismatch gave, with the bank sized before attempt 5 of the comparator dynamics note and the regulator with 1.2 nF (`make sine_frequencies` at commit 06ff40a, extracted bank, rest schematic, with the supply tone; not run again on the present bank):

| Input | SNDR | ENOB | Model twin on the same input | Comparators that miss the sine | vrail peak to peak |
|---|---|---|---|---|---|
| 4.9 MHz | 25.57 dB | 3.95 b | 25.64 dB | 0 | 5.31 mV |
| 49.8 MHz | 24.31 dB | 3.75 b | 24.34 dB | 0 | 3.66 mV |
| 98.6 MHz | 22.65 dB | 3.47 b | 20.27 dB | 2 (01 and 15) | 3.46 mV |

With that bank the SNDR at 98.6 MHz was 2.9 dB below that at 4.9 MHz on the transistors, so the ERB taken from 4.9 MHz lay above 98.6 MHz, while the model was 2.4 dB low at 98.6 MHz: its end comparators, fitted on crests at 49.8 MHz, missed more of the briefer crests at higher frequencies than the transistors did (error model, SNDR against input frequency). The model's ERB was therefore a low bound, and the transistors were not run against frequency on the present bank. At 4.9 MHz the rail moved 5.31 mV then. The rail_slow_sine row now holds that case at every corner on the regulator with the bank: 3.67 to 6.18 mV in the CI run, over 5 mV at ff_hot, sf_hot and fs_cold, which is listed in signoff/pending. With the present bank the model's ERB is 10 to 40 MHz: the codes' aperture offsets spread 258 ps rms at tt against 190 ps before (aperture bench, CI runs of commits a0ce1b3 and 551b1af), and their cost grows with the input's slope (DNL error budget, skew).

## Specification rows

Every row of the specification and of the project, at every corner, with its limit, figure and source, is in the [table of specification rows](datasheet_table.md). `make datasheet_table` writes it from a signoff run. The rows that are not met, and why, are listed in signoff/pending. In the CI run of commit a0ce1b3 they are as follows, the SNDR rows on the error model and the others on the extracted bank with the rest as schematics:

- the SNDR on the error model, 16.73 dB at ss_cold and 18.72 dB at sf_hot against 23 dB (worst of 4 mismatch samples), and 18.99 dB at tt, marked out of reach in the locked limits;
- the transistor SNDR, 16.92 dB at ss_cold and 19.19 to 21.63 dB at the other corners, against 23 dB, marked out of reach by the project (comparator dynamics note, attempts 1 to 5);
- two comparators that miss a full-scale sine at ss_cold and one at sf_hot, marked out of reach by the project;
- the aperture offsets, 164 to 526 ps rms against 50 ps, at every corner, marked out of reach within the power row by the comparator dynamics note;
- the rail on the slow full-scale sine, 6.18 mV at ff_hot, 5.20 mV at sf_hot and 5.08 mV at fs_cold against the project's 5 mV (LDO note, With the bank that tracks).

The specification's DNL and INL rows are met at every corner, 0.305 and 0.303 LSB at worst (ss_cold), and the nominal transfer's DNL and INL are at most 0.124 and 0.123 LSB. The sizing that wins them (comparator dynamics note, attempt 5) costs the SNDR rows 4.5 to 5 dB.

The model's transitions agree with a slow ramp through the whole converter within 0.035 to 0.088 LSB at every corner (limit 0.15 LSB), and its SNDR differs from the transistor sine bench's on the same input by 0.03 dB at tt (limit 1 dB) and by at most 0.34 dB at any corner (ss_cold, limit 0.5 dB). signoff/pending also lists what lies outside the rows, such as the LDO and its decap, which are not drawn.

## DNL error budget

The error model (doc/error_model.md) splits the converter's dynamic DNL among its four error terms. Each column below comes from one model record of 32768 samples, a full-scale sine near fs/5 with the 20 mV, 1 MHz tone on avdd, with only that term turned on. The others are off, which means evenly spread transitions for mismatch, a still rail for ripple, no noise, and no aperture offsets for skew. DNL is taken by code density with an endpoint fit, and the table gives the worst of the 4 mismatch samples at each corner (model bench of the CI run, parameters from block runs of the extracted bank, rest schematic). The SNDR of the same records is given beside it, against 25.6 dB for an ideal converter on this record.

| Corner | Samples | DNL mismatch | DNL ripple | DNL noise | DNL skew | DNL all | SNDR mismatch | SNDR ripple | SNDR noise | SNDR skew | SNDR all |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.178 | 0.005 | 0.007 | 0.277 | 0.317 | 25.47 dB | 25.57 dB | 25.59 dB | 19.01 dB | 18.99 dB |
| ss_cold | 4 | 0.304 | 0.018 | 0.007 | 0.808 | 0.806 | 25.06 dB | 25.54 dB | 25.59 dB | 16.81 dB | 16.79 dB |
| ff_hot | 4 | 0.135 | 0.005 | 0.011 | 0.075 | 0.195 | 25.31 dB | 25.58 dB | 25.58 dB | 21.50 dB | 21.47 dB |
| sf_hot | 4 | 0.209 | 0.006 | 0.005 | 0.252 | 0.391 | 25.14 dB | 25.56 dB | 25.58 dB | 18.88 dB | 18.75 dB |
| fs_cold | 4 | 0.163 | 0.013 | 0.006 | 0.105 | 0.199 | 25.49 dB | 25.56 dB | 25.57 dB | 20.10 dB | 20.00 dB |

The mismatch column holds the sizing's systematic error as well, and it matches the transfer bench on the same samples within 0.007 LSB (at ss_cold, samples 1 to 4: 0.150, 0.200, 0.304 and 0.161 LSB in the model against 0.156, 0.207, 0.304 and 0.158 LSB on the transfer bench, CI run). Skew shows in code density only through the difference between a comparator's rising and falling offsets, and its full cost is in the SNDR, where it is the largest term at every corner. The rail ripple in the model is the bank's static current through the rail impedance and the tone through the LDO's rejection. It leaves out the bank's switching current, so it is smaller than the 2.3 to 2.9 mV that the transistor sine shows. The noise is an estimate from .noise, at most 0.064 LSB rms at any comparator, corner and sample (fs_cold, sample 2).
