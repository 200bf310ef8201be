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

Unless a figure says otherwise it comes from the CI run of commit 551b1af (`signoff run` on every configuration in signoff/). Its converter benches simulate the extracted bank with the bias, LDO and level shifters as schematics, which is written "extracted bank, rest schematic" below.

## Pins

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| avdd | supply | 1.71 to 1.89 V | bias and LDO, which carries the bank's current (see Power) |
| dvdd | supply | 1.71 to 1.89 V | level shifters and encoder (see Power) |
| vss | ground | 0 V | one ground for both domains |
| vin | analog input | see Input range and offset | the bank's gates only, 9.5 pF at mid-scale at tt (7.9 pF at ss_cold, 11.0 pF at ff_hot) on the extracted bank, recorded by `make bank_dc` in the design review (run again at tt for this datasheet, `signoff sim mk/records.toml bank_dc --corner tt`, 9.45 pF; the other corners were not run again) |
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

The bias starts by itself on a supply ramp of 1 us or 100 us. The rail settles to within 1% of 1.40 V at most 4.92 us after avdd reaches 90% (startup bench, ss_cold, extracted bank, rest schematic). Codes taken before then are not valid.

rst_n clears the encoder asynchronously and is released through a two-flop synchroniser on clk. code[3:0] reads 0 while rst_n is low. After rst_n rises, the third rising edge of clk takes the first sample and the fourth puts it on code[3:0] (a short Icarus run of rtl/clotiq_encoder.sv). The encoder_reset bench in CI checks that no output bit is unknown after reset.

### Sampling and latency

The code appears at code[3:0] one clock after the rising edge that samples the thermometer code (encoder bench, RTL in Icarus). The comparators are not clocked, and their outputs follow vin with a delay, so the code registered on an edge reflects vin as it was somewhat earlier. The aperture bench measures that delay as each code's aperture offset, from vin crossing the code's static transition to the level-shifted output crossing dvdd/2, on a ramp of 2.5 LSB/ns rising and falling. The mean offset is 2.09 ns at tt, from 1.57 ns at ff_hot to 3.00 ns at ss_cold (CI run, extracted bank, rest schematic), so the converter samples vin about that long before the clock edge. The offsets of the fifteen codes spread about their mean by 154 to 313 ps rms, against 50 ps in the specification, which is an open row. A receiver that needs a known sampling phase must allow for the mean offset, which moves by 1.4 ns across the corners.

### Driving the input

Every bench drives vin from 50 ohm with real edges, and the converter is characterised that way. vin sees only the bank's gates, 9.5 pF at mid-scale at tt, so the time constant from 50 ohm is about 0.5 ns. On a full-scale sine at 49.8 MHz the power bench's source of 0.1316 V amplitude gives vin from 0.5717 to 0.8291 V at tt, 2.2% short of the source's swing (CI run, extracted bank, rest schematic). The comparators kick back onto vin as they switch. After a 2.5 LSB/ns ramp the kick through 50 ohm is 0.97 to 1.80 mV, largest at sf_hot (aperture bench, CI run). A driver with a higher output impedance sees a larger kick and a slower input.

## Input range and offset

The converter is not trimmed, and its transitions move with process and temperature, so range and offset are given for each corner. They come from the transfer bench of the CI run, which sweeps the extracted bank on its regulated rail (bias, LDO and level shifters as schematics) with 8 mismatch samples at each corner. The table gives the mean over those samples. The input range runs from half an LSB below the first transition to half an LSB above the last, and the offset is the range's centre less 0.700 V. The LSB is the endpoint fit's, the last transition less the first, over 14.

| Corner | Samples | First transition | Last transition | LSB | Input range | Offset | Offset, least to greatest sample |
|---|---|---|---|---|---|---|---|
| tt | 8 | 0.5875 V | 0.8114 V | 15.99 mV | 0.5795 to 0.8194 V | -0.5 mV (-0.03 LSB) | -6.4 to +4.6 mV |
| ss_cold | 8 | 0.5756 V | 0.7327 V | 11.22 mV | 0.5700 to 0.7383 V | -45.8 mV (-4.08 LSB) | -51.9 to -40.5 mV |
| ff_hot | 8 | 0.5993 V | 0.9283 V | 23.49 mV | 0.5876 to 0.9400 V | +63.8 mV (+2.72 LSB) | +58.0 to +68.8 mV |
| sf_hot | 8 | 0.5368 V | 0.7768 V | 17.14 mV | 0.5283 to 0.7854 V | -43.2 mV (-2.52 LSB) | -49.2 to -38.0 mV |
| fs_cold | 8 | 0.6413 V | 0.8817 V | 17.17 mV | 0.6327 to 0.8903 V | +61.5 mV (+3.58 LSB) | +55.7 to +66.5 mV |

`python3 tools/datasheet_table.py BUILD_DIR --range` prints the table from each transfer run's post.log, with BUILD_DIR the run's build/signoff/clotiq. Note that the LSB runs from 11.22 mV at ss_cold to 23.49 mV at ff_hot, so an input that fills the range at one corner overdrives the converter or leaves codes unused at another. A full-scale sine as the sine bench sets it reaches one LSB beyond each end transition, half an LSB past the range above at each end.

## Power

The power bench runs the whole converter at 250 MS/s on a full-scale sine at 49.8 MHz (51/256 of fs) and averages each block's supply current over ten input periods. The blocks are split by a 0 V source in each block's supply pin (power bench at tt in the CI run, extracted bank, rest schematic).

| Block | Supply | Current | Power |
|---|---|---|---|
| bias | avdd | 28.9 uA | 0.052 mW |
| ldo, its own current (bias mirrors, error amplifier, follower stage and divider) | avdd | 130.9 uA | 0.236 mW |
| tiq_bank, through the LDO | avdd | 473.8 uA | 0.853 mW (0.664 mW at the 1.40 V rail) |
| avdd in all | avdd | 633.6 uA | 1.140 mW, against 1.6 mW in the specification |
| level shifters | dvdd | 19.4 uA | 0.035 mW |
| clotiq_encoder | dvdd | | about 0.40 mW, an estimate (see below) |

The bank's current passes through the LDO's pass device, so the bank's line counts it at avdd and the LDO's line holds only what the LDO draws beyond it. The three avdd lines add up to the avdd total.

The encoder runs as RTL through d_cosim, which draws no supply current, so its line is not simulated. The figure given is OpenROAD's report_power on the routed encoder at the flow's slow Liberty corner (ss, 100 C, 1.60 V) at 250 MHz with the tool's default switching activity, 0.397 mW, of which the clock tree is 42% (encoder flow of the CI run). It is an estimate and is not held to any row.

## Plots

![DC transfer and DNL at tt](datasheet_transfer.png)

DC transfer and DNL of the 8 mismatch samples at tt, from each sample's transfer.txt in the CI run (transfer bench, extracted bank, rest schematic). The dashed lines are the specification's ±0.5 LSB.

![Output spectrum at tt](datasheet_spectrum.png)

Spectrum of 256 coherent output codes at tt, with the tone in bin 51 (49.8 MHz) and the 20 mV, 1 MHz tone on avdd, from sine.txt of the CI run's sine bench (whole converter, extracted bank, rest schematic, no mismatch).

![vrail impedance at every corner](datasheet_rail_impedance.png)

Impedance of vrail from 1 kHz to 250 MHz with the bank at mid-scale, at the five corners, from the rail_impedance bench of the CI run (extracted bank, rest schematic). The peaks run from 9.56 ohm at fs_cold to 14.54 ohm at ss_cold. The dashed line is the 16 ohm limit.

![The drawn bank](tiq_bank.png)

The drawn bank, a row of the fifteen comparators between two dummies (tools/plot_bank.py, described in the bank layout note).

The plots are drawn by `make datasheet_plots`, which runs tools/plot_datasheet.py on build/signoff/clotiq. It reads the records through clotiq/linearity.py and clotiq/sndr.py, and it stops with an error, drawing nothing, if a run folder, record or column is missing or a record disagrees with what the bench's post script printed.

## SNDR against input frequency

The model bench drives each corner's full-scale sine at seven frequencies from 1.0 to 124.9 MHz, with the 20 mV, 1 MHz tone on avdd and mismatch, and prints the SNDR and ENOB = (SNDR - 1.76 dB)/6.02 at each (model bench of the CI run, parameters from block runs of the extracted bank, rest schematic). The table gives the worst of the 4 mismatch samples at each point, and the effective resolution bandwidth (ERB), the input frequency at which the SNDR has fallen 3 dB below its value at 1.0 MHz, as the least of the 4 samples. `python3 tools/datasheet_table.py BUILD_DIR --frequency` prints it.

| Corner | Runs | 1.0 MHz | 9.9 MHz | 25.0 MHz | 50.0 MHz | 75.0 MHz | 100.0 MHz | 124.9 MHz | ERB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 25.35 dB, 3.92 b | 25.32 dB, 3.91 b | 24.87 dB, 3.84 b | 23.55 dB, 3.62 b | 21.17 dB, 3.22 b | 18.78 dB, 2.83 b | 17.18 dB, 2.56 b | 60 MHz |
| ss_cold | 4 | 23.90 dB, 3.68 b | 24.01 dB, 3.70 b | 23.64 dB, 3.63 b | 21.90 dB, 3.35 b | 19.49 dB, 2.94 b | 17.71 dB, 2.65 b | 16.44 dB, 2.44 b | 46 MHz |
| ff_hot | 4 | 24.03 dB, 3.70 b | 24.54 dB, 3.78 b | 24.34 dB, 3.75 b | 23.70 dB, 3.65 b | 22.74 dB, 3.49 b | 22.13 dB, 3.38 b | 21.32 dB, 3.25 b | 117 MHz |
| sf_hot | 4 | 23.80 dB, 3.66 b | 24.17 dB, 3.72 b | 23.56 dB, 3.62 b | 22.21 dB, 3.40 b | 20.27 dB, 3.07 b | 18.28 dB, 2.74 b | 16.77 dB, 2.49 b | 56 MHz |
| fs_cold | 4 | 25.39 dB, 3.92 b | 25.02 dB, 3.86 b | 24.75 dB, 3.82 b | 24.08 dB, 3.71 b | 22.56 dB, 3.45 b | 21.31 dB, 3.25 b | 19.48 dB, 2.94 b | 76 MHz |

![SNDR against input frequency, model, every corner](datasheet_sndr_frequency.png)

The same figures as a plot, the worst sample at each point and corner, with the specification's 23 dB dashed.

On the transistors at tt, the whole converter without mismatch gives (`make sine_frequencies` at commit 06ff40a, extracted bank, rest schematic, with the supply tone):

| Input | SNDR | ENOB | Model twin on the same input | Comparators that miss the sine | vrail peak to peak |
|---|---|---|---|---|---|
| 4.9 MHz | 25.57 dB | 3.95 b | 25.64 dB | 0 | 5.31 mV |
| 49.8 MHz | 24.31 dB | 3.75 b | 24.34 dB | 0 | 3.66 mV |
| 98.6 MHz | 22.65 dB | 3.47 b | 20.27 dB | 2 (01 and 15) | 3.46 mV |

On the transistors the SNDR at 98.6 MHz is 2.9 dB below that at 4.9 MHz, the lowest frequency run on them, so at tt without mismatch the ERB taken from 4.9 MHz lies above 98.6 MHz. The model's ERB is lower at every corner because its end comparators, fitted on crests at 49.8 MHz, miss more of the briefer crests at higher frequencies than the transistors do (2.4 dB low at 98.6 MHz at tt; error model, SNDR against input frequency). The model's ERB is therefore a low bound. At 4.9 MHz the rail moves 5.31 mV, over the 5 mV that the rail is held to near fs/5, which is listed in signoff/pending.

## Specification rows

Every row of the specification and of the project, at every corner, with its limit, figure and source, is in the [table of specification rows](datasheet_table.md). `make datasheet_table` writes it from a signoff run. The rows that are not met, and why, are listed in signoff/pending:

- the SNDR on the error model, 21.90 dB at ss_cold and 22.21 dB at sf_hot against 23 dB (worst of 4 mismatch samples);
- the INL at ss_cold, 0.554 LSB against 0.5 LSB, in one of the 8 mismatch samples (0.454 LSB at worst at the other corners);
- the transistor SNDR at sf_hot, 22.87 dB against 23 dB;
- two comparators that miss a full-scale sine at ss_cold;
- the aperture offsets, 154 to 313 ps rms against 50 ps, at every corner, marked out of reach within the power row by the comparator dynamics note;
- the nominal transfer's INL, with no mismatch, 0.251 to 0.380 LSB at ss_cold, sf_hot and ff_hot against the project's 0.15 LSB.

The model's transitions agree with a slow ramp through the whole converter within 0.034 to 0.082 LSB at every corner (limit 0.15 LSB), and its SNDR differs from the transistor sine bench's on the same input by 0.12 dB at tt (24.34 against 24.22 dB, limit 1 dB) and by at most 0.49 dB at any corner (fs_cold, limit 0.5 dB). signoff/pending also lists what lies outside the rows, such as the LDO and its decap, which are not drawn.

## DNL error budget

The error model (doc/error_model.md) splits the converter's dynamic DNL among its four error terms. Each column below comes from one model record of 32768 samples, a full-scale sine near fs/5 with the 20 mV, 1 MHz tone on avdd, with only that term turned on. The others are off, which means evenly spread transitions for mismatch, a still rail for ripple, no noise, and no aperture offsets for skew. DNL is taken by code density with an endpoint fit, and the table gives the worst of the 4 mismatch samples at each corner (model bench of the CI run, parameters from block runs of the extracted bank, rest schematic). The SNDR of the same records is given beside it, against 25.6 dB for an ideal converter on this record.

| Corner | DNL, mismatch | DNL, rail ripple | DNL, noise | DNL, skew | DNL, all | SNDR, mismatch | SNDR, rail ripple | SNDR, noise | SNDR, skew | SNDR, all |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.248 | 0.005 | 0.007 | 0.167 | 0.431 | 25.41 dB | 25.57 dB | 25.59 dB | 24.08 dB | 23.48 dB |
| ss_cold | 0.295 | 0.015 | 0.005 | 0.279 | 0.298 | 24.12 dB | 25.54 dB | 25.58 dB | 22.17 dB | 22.02 dB |
| ff_hot | 0.269 | 0.013 | 0.005 | 0.109 | 0.362 | 24.49 dB | 25.56 dB | 25.58 dB | 24.78 dB | 23.67 dB |
| sf_hot | 0.207 | 0.006 | 0.007 | 0.245 | 0.425 | 24.51 dB | 25.52 dB | 25.58 dB | 23.34 dB | 22.12 dB |
| fs_cold | 0.312 | 0.009 | 0.012 | 0.115 | 0.373 | 25.46 dB | 25.55 dB | 25.58 dB | 24.55 dB | 24.06 dB |

The mismatch column holds the sizing's systematic error as well, and it matches the transfer bench on the same samples within 0.004 LSB (at ss_cold, samples 1 to 4: 0.238, 0.271, 0.295 and 0.269 LSB in the model against 0.241, 0.270, 0.297 and 0.273 LSB on the transfer bench, CI run). Skew shows in code density only through the difference between a comparator's rising and falling offsets, and its full cost is in the SNDR, where it is the largest term at every corner but ff_hot, where mismatch costs more. The rail ripple in the model is the bank's static current through the rail impedance and the tone through the LDO's rejection. It leaves out the bank's switching current, so it is smaller than the 3.4 to 4.7 mV that the transistor sine shows. The noise is an estimate from .noise, at most 0.059 LSB rms at any comparator, corner and sample (ss_cold, sample 4).
