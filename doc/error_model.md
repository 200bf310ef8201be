# Error model

The converter's SNDR with mismatch, the supply tone and comparator noise is judged on a Python model (clotiq/model.py), because a transistor record long enough for a clean spectrum at every corner and sample does not fit in CI. The model is built afresh in every run from block simulations of the same netlists at the same corner and mismatch sample, and two benches hold it to the transistors.

## What the model computes

Comparator k sees the input less its static transition and less the threshold's move with the rail,

    x_k(t) = vin(t) - T_k - g_k * dvrail(t) - e_k(t)

where e_k is its input-referred noise, one Gaussian draw a sample. Its first inverter's output v (net first) is a one-pole node clamped to the rails,

    tau_k dv/dt = c_k - A_k * x_k - v,      floor_k <= v <= ceiling_k

and the comparator's output changes a fixed delay d_k after v crosses c_k. A_k, tau_k and d_k each take one value while the input rises and another while it falls. The encoder samples the fifteen outputs, and the thermometer code goes through its majority vote, 1-of-n stage and OR tree as in the RTL.

Because the two directions have their own delays, a pulse on v that is shorter than the difference of the delays would reach the output with its edges swapped, and the output would then stay wrong until the comparator's next change. The inverter chain cannot pass such a pulse, so the model drops both edges. This matters at the crests of a full-scale sine, where an end comparator's node crosses c_k for a few hundred picoseconds. Before the pulses were dropped, the twin at ss_cold read code 15 in 28 of 256 samples, where the transistors never reach it.

On a fast ramp the drive term dominates, so v integrates the overdrive and the delay goes as the square root of 1/slope, as the comparator dynamics note works out. On a slow ramp v follows its target with a lag of tau_k. Near a sine's crest the overdrive is small and brief, and v may turn back before it reaches c_k, which is how an end comparator misses a crest on the transistors.

| Parameter | Meaning | Block run |
|---|---|---|
| T_k | static transition on the regulated rail | slow ramps through a window about each transition (480 V/s, 0.2 mV a point), taken where the first inverter's output meets the first gain stage's |
| g_k | transition per volt of vrail | the same with vref raised by 2 mV, which lifts the rail by 4 mV |
| V_k | vrail at T_k | the slow windows |
| supply and temperature slopes | transition per volt of avdd and per kelvin | the same at the other end of the avdd range, and 2 K warmer (2 K cooler at 85 C); model bench only |
| c_k, floor_k, ceiling_k | net first at T_k, and at 0.12 V either side of it | net first recorded on the coarse ramp (4.8 mV/us) and the windows |
| A_k, tau_k, d_k | drive gain, time constant and delay, rising and falling | fitted to ramps up and down at 2.5 and 0.25 LSB/ns and to triangles at 0.025 LSB a clock, with crest pulses on comparators 01 to 03 and 13 to 15 |
| e_k | input-referred noise, Gaussian, seeded (an estimate) | .noise at each transition with the sparse solver, the first inverter's output noise over its gain |
| I(vin) | the bank's static current | the coarse ramp, through a 0 V ammeter in the bank's supply |
| Z(f), H(f) | rail impedance and avdd-to-vrail | AC with the bank at mid-scale |

The rail deviation is the bank's current through the rail impedance above DC (the DC part is already in T_k), plus the avdd tone through H(f):

    dvrail = IFFT[-(Z(f) - Z(0)) * FFT[I(vin)]] + a * |H(f_tone)| sin(2 pi f_tone t + arg H)

The supply and temperature slopes are printed and kept with the parameters but do not enter the records, since each record runs at one corner.

The noise analysis also runs a res_high_po on a current source and compares its output noise with 4kTR. The bench stops unless the ratio lies between 0.8 and 1.25, which shows that the kit's poly resistors make noise in this analysis.

### Why the drive gain is fitted

The first plan took the target of the node from the recorded static transfer f_k, tau dv/dt = f_k(x) - v. The recorded transfer cannot do it. At ss_cold (model bench, extracted bank, no mismatch) the offsets of comparator 08 are 3.1 ns at 2.5 LSB/ns, 6.3 ns at 0.25 LSB/ns and 17.9 ns at 0.025 LSB a clock. The slow lag needs tau near 15 ns, and with f_k bounded by the rails such a node needs about 0.7 tau, 10 ns, to fall from the rail to c_k after a fast ramp, three times the measured offset. A device with a large overdrive pushes far more current into net first than the leak of the static curve near the rail, so we keep the static curve's trip point and rails and replace its shape by a straight target through c_k whose slope is fitted for each direction. With the recorded f_k the fit missed by up to 5 ns (several LSB at 2.5 LSB/ns); with the fitted drive gain it holds every comparator within 0.03 LSB at all three slopes. The fitted A_k comes out at 0.5 to 4 times the static gain at T_k, which is printed with it.

### Fit

Each ramp run records vin, vrail and the fifteen level-shifted outputs. The offset is the output's crossing of dvdd/2 less vin's crossing of T_k. The model is driven with the recorded vin and vrail from 10 ns before each comparator's stretch of the run, so it sees the same approach, kick-back, turn and rail as the transistors. In the fit the rail term of x_k is taken from the record,

    x_k(t) = vin(t) - T_k - g_k * (vrail(t) - V_k)

where V_k is the rail at T_k on the static windows. A ramp changes the bank's current faster than the regulator follows, so the rail sags by up to 3.5 mV on the 0.25 LSB/ns ramp at sf_hot, which moves T_12 by 0.13 LSB. Without this term the fit took the sag for dynamics. Where the full-scale sine crosses the transitions its rail lies within a millivolt of V_k on average, so a model fitted that way tripped early on the sine and read one code high. The crest run is treated the same way.

For each comparator and direction a grid of drive gains (0.3 to 40 times the static gain) and time constants (0.3 to 200 ns) is searched, then refined three times about the best. The delay is the weighted mean of the residuals, held at zero or more. Residuals are weighted by the square of their run's slope, so the fit holds the input-referred error, the time offset times the slope, and the slow triangles count for little in time but are still held within a few hundredths of an LSB. The rising and falling values are fitted in turn, twice.

The crest run drives a sine at 51/256 of fs about the end transitions' midpoint, whose crest and trough pass comparators 15 and 01 by 0.9 to 1.4 LSB, one period each, in steps of 0.02 LSB near one LSB, where the full-scale sine puts them. The same periods pass comparators 14 and 02 by about one LSB more and comparators 13 and 03 by about two, as the full-scale sine does. The source is raised for the drop across 50 ohm as the sine deck's first guess is, and the overdrive that vin itself reaches in each period is measured. It comes out 0.05 to 0.07 LSB below the nominal step, so the finest steps land between 0.92 and 0.99 LSB.

The crest run enters the fit of the three comparators at each end. A pulse on v shorter than the two delays' difference counts as no trip, as in the records. Every period in which the model's comparator trips unlike the transistors adds (1 ns)^2 to that candidate's cost, which outweighs any ramp residual. Every period in which both trip adds a quarter of the square of the output's time error, at the trip and again where the output turns back, since a full-scale sine crosses the end transitions at about half its peak slope and the number of samples that read the codes near either end depends on both edges. The model bench prints, for the transistors and the model, the largest overdrive that does not trip and the smallest that does (crest15_transistor_quiet_lsb, crest15_transistor_trips_lsb and so on), the number of periods on which they disagree and the largest time error where both trip.

The crest pulses and the ramps pull the end comparators' values apart, and a one-pole node cannot meet both. The fit gives up a few tenths of an LSB on the 0.25 LSB/ns ramp for comparators 01, 02, 14 and 15 to hold their crest edges within about 0.1 ns. With crest pulses in the fit of comparators 01 and 15 only, comparator 14 at ss_cold stays on for 3.7 ns at a crest of 2 LSB, where the transistors' stays on for 2.8 ns. The twin then reads code 14 or above in 49 samples of the full-scale sine against 39 from the transistors, and its SNDR is 0.71 dB low. With all six in the fit it reads 41 and is 0.31 dB low (both refitted on the block runs of one sine bench run at ss_cold, commit f812f8d, transistors, extracted bank, rest schematic).

### Integration

The node is integrated exactly for an input that is linear in time over each step (the one-pole's response to a ramp, v = u - r tau + (v0 - u0 + r tau) exp(-h/tau)), 64 steps a sample. A record is cut into chunks of 128 samples that are integrated side by side, each starting on its own settled node. A second pass starts each chunk where the one before it ended (the record is periodic, so the first chunk follows the last), and the node forgets its start within a few tau, far inside a chunk. A 32768-sample record takes about 7 s. The block runs' stretches are integrated the same way, one lane for each comparator and candidate.

## Records

The model bench (`python3 -m clotiq.model_bench`, bench `model`) drives a coherent sine of 4096 samples with 819 periods (49.99 MHz), at the corner's own full scale (from one LSB below T_1 to one LSB above T_15, as the sine bench sets it), with a 20 mV tone of 16 periods (0.98 MHz) on avdd, and prints sndr_db. It also prints:

| Figure | Meaning |
|---|---|
| sndr_no_tone_db, sndr_256_db | the same without the tone, and on the sine bench's own 256-sample grid |
| sndr_half_db | the same sine at half the amplitude |
| sndr_fNNNmhz_db, enob_fNNNmhz_bits, input_fNNNmhz_mhz | SNDR, ENOB = (SNDR - 1.76)/6.02 and the exact input frequency of the full-scale sine, tone and mismatch included, at 17, 163, 409, 819, 1229, 1639 and 2047 periods in 4096 samples (1.04 to 124.94 MHz) |
| erb_mhz | input frequency at which the SNDR has fallen 3 dB below its value at 1.04 MHz, interpolated linearly; erb_above_mhz = 124.94 when it never falls that far |
| crossing_riseNN_ps, crossing_fallNN_ps | each comparator's output crossing less the input's crossing of T_k on the full-scale sine, without noise or ripple |
| crossing_offset_mean_ns, crossing_offset_rms_ps | their mean (the sampling instant) and rms spread about it |
| crossing_missed | comparators that miss the full-scale sine's crests in the model, left out of the two above |
| gain, tau and delay ranges | the fitted parameters, rising and falling |
| fit_RUN_rise_worst_lsb and so on | each ramp run's largest fit error, as the input's move over it |
| crest figures | the crest run against the model, as above |
| dnl_TERM_lsb, sndr_TERM_db | from a record of 32768 samples, DNL by code density and SNDR with each error term alone (mismatch, rail ripple, noise, skew) and all together |

The last give the datasheet's DNL budget. The model leaves out the bank's switching current on the rail (only its static current is modelled) and any change of the comparators' dynamics with the rail's ripple.

## Holding the model to the transistors

The agreement bench (`python3 -m clotiq.agreement`, bench `agreement`) builds the model from its own block runs and predicts each transition on a rising ramp of 0.025 LSB a clock. It then runs the whole converter, encoder included through d_cosim, on a ramp that moves at that slope in a window of plus or minus 0.25 LSB about each predicted transition and at 0.25 LSB a clock between windows, about 360 clocks in all. A transition is taken halfway between the last sample below a code and the first at or above it, so it is resolved to 0.0125 LSB. At this slope the transitions sit 0.1 to 0.15 LSB above the static ones at ss_cold.

The sine bench (`python3 -m clotiq.sine_bench`, bench `sine`) runs the whole converter on its deck (benches/sine.sp) and, in the same run, the model's twin. The deck finds the corner's first and last transitions on a slow sweep and drives a sine from 50 ohm that reaches one LSB past each. Because the bank's input capacitance changes with vin, the two ends fall short by different amounts, so the deck measures vin's extremes over one input period, sets the source's amplitude and centre again, and repeats that once more before the record. The bench prints how far vin passes each end over the record (overdrive_low_lsb, overdrive_high_lsb). The twin is built from block runs at the same corner and drives the model, without noise, with vin as the transistors had it from the first sampling edge on, tone included. The difference of the two SNDRs is the sndr_model_gap rows (1 dB at tt, 0.5 dB at every corner), and the bench also prints how many of the 256 codes differ and the twin's SNDR on a clean sine fitted to vin. `make sine_frequencies` runs the bench at tt with 5, 51 and 101 input periods in its 256 samples (4.9, 49.8 and 98.6 MHz), each in its own folder under build/sim/sine_frequencies.

## Results

### The twin against the transistors

Each row is the sine bench of the CI run of commit 551b1af (transistors, extracted bank, rest schematic, and the twin from block runs of the same netlists), at 51 periods in 256 samples, 49.8 MHz. Codes that differ are counted with the twin higher and lower than the transistors.

| Corner | SNDR, transistors | Untoggled | vrail peak to peak | SNDR, twin | Gap | Codes that differ (twin higher, lower) | Overdrive, low and high end |
|---|---|---|---|---|---|---|---|
| tt | 24.22 dB | 0 | 3.66 mV | 24.34 dB | 0.12 dB | 12 (9, 3) | 1.0006, 0.9993 LSB |
| ss_cold | 23.01 dB | 2 | 3.43 mV | 22.67 dB | 0.34 dB | 15 (11, 4) | 1.0007, 0.9999 LSB |
| ff_hot | 24.06 dB | 0 | 4.67 mV | 23.89 dB | 0.17 dB | 9 (7, 2) | 1.0005, 1.0038 LSB |
| sf_hot | 22.87 dB | 0 | 3.99 mV | 23.11 dB | 0.25 dB | 12 (7, 5) | 1.0005, 1.0004 LSB |
| fs_cold | 24.68 dB | 0 | 3.97 mV | 24.19 dB | 0.49 dB | 13 (10, 3) | 1.0007, 1.0001 LSB |

Every corner meets sndr_model_gap_corners (0.5 dB), fs_cold by 0.01 dB. At ss_cold comparators 01 and 15 miss the crests of the full-scale sine on the transistors, so codes 0 and 15 never appear, and the twin reproduces that. Its crest run puts the transistors' comparator 15 between 0.96 LSB (quiet) and 0.99 LSB (trips), and the twin's between 0.94 and 0.96 LSB; comparator 01 stays quiet up to 1.33 LSB on the transistors, where the twin's trips (crest_disagreements 2).

Before the rail term was in the fit, with the shunt-held regulator (tt at commit 67c2668, the other corners at 2802dae), the gap was 0.12 to 0.67 dB, over 0.5 dB at sf_hot, and the model read one code higher than the transistors in most of the samples that differ, at every corner (10 to 13 samples higher against 0 to 2 lower), as if the transistors' transitions sat 0.03 to 0.05 LSB higher during the sine than the static ones.

### The one-code lean

We traced the lean by comparing each comparator's output crossings on the sine, transistors against twin, on the records of one run at sf_hot (`signoff sim -j 1 signoff/clotiq.toml sine --corner sf_hot --out build/sim/m_sine_sf_hot` at commit 75c5153, transistors, extracted bank, rest schematic). The twin's outputs came early on rising stretches by 14 ps at comparator 04, growing to 152 ps (0.19 LSB at the sine's slope there) at comparator 12, and late by up to 22 ps on falling stretches at comparators 06 to 12. The same model matched the 2.5 LSB/ns ramp within 3 ps at every comparator but 15 (9 ps). The ramps had run with the rail up to 3.5 mV below V_k (0.25 LSB/ns), and the sine with the rail within a millivolt of it, so the fit had learnt the ramps' sag as speed. With the rail term in the fit, the worst fit error on the 0.25 LSB/ns ramp falls from 0.25 to 0.04 LSB rising and from 0.14 to 0.09 LSB falling, and the twin's rising outputs at comparator 12 come early by 72 ps. What is left is an early shift of 6 to 72 ps in both directions at most comparators, which moves fewer codes than a shift of one direction.

| Attempt | Run | Twin SNDR | Gap | Codes that differ (twin higher, lower) |
|---|---|---|---|---|
| Model as before | sf_hot run above, as printed | 23.34 dB | 0.574 dB | 15 (12, 3) |
| Twin on the transistors' recorded vrail | model, offline on the sf_hot run above | 23.27 dB | 0.502 dB | 13 (10, 3) |
| Tone on the rail at the transient's gain, 0.0625 at 0.54 rad | model, offline on the sf_hot run above | 23.32 dB | 0.550 dB | 13 (9, 4) |
| Rail term in the fit | model, offline on the sf_hot run above, commit 2d2be1e | 23.11 dB | 0.347 dB | 13 (8, 5) |
| Rail term in the fit, twin on the recorded vrail | model, offline on the sf_hot run above, commit 2d2be1e | 23.13 dB | 0.366 dB | 12 (6, 6) |
| Rail term in the fit | `--corner sf_hot --out build/sim/g_sine_sf_hot` at commit 2d2be1e, transistors 22.77 dB | 23.11 dB | 0.347 dB | 13 (8, 5) |
| Model as before, ss_cold | `--corner ss_cold --out build/sim/b_sine_ss_cold` at commit 75c5153, as printed, transistors 22.90 dB | 22.83 dB | 0.064 dB | 16 (12, 4) |
| Rail term in the fit, ss_cold | model, offline on the ss_cold run above, commit 2d2be1e | 22.69 dB | 0.205 dB | 12 (9, 3) |
| Rail term in the fit, ss_cold | `--corner ss_cold --out build/sim/g_sine_ss_cold` at commit 2d2be1e, transistors 22.90 dB | 22.69 dB | 0.205 dB | 12 (9, 3) |

The runs with commit 2d2be1e are transistors, extracted bank, rest schematic, and their transistor figures equal those of the earlier runs at the same corner. The offline rows rebuild the twin from the run's own block runs and agree with the later runs' printed figures. At ss_cold the twin now lies 0.2 dB below the transistors, where it lay 0.06 dB below, and on the crest run its comparator 15 trips at 0.96 LSB where the transistors' stays quiet (crest_disagreements 2, was 1). The fit errors at ss_cold fall from 0.27 to 0.02 LSB on the 2.5 LSB/ns ramp rising and from 0.49 to 0.26 LSB on the 0.25 LSB/ns ramp falling.

The lean has not gone at ss_cold (9 samples higher against 3 lower). There the twin's rising outputs still come early by 10 ps at comparator 04, growing to 112 ps at comparator 12, and its falling outputs early by 79 ps at comparator 04, shrinking to none at comparator 12. In both directions the twin is early where the sine slows down over the 2 to 2.5 ns from input crossing to output, which suggests that the transistors answer a decelerating input more slowly than a one-pole node with a fixed delay does. We have not tested that further.

The other candidates did not carry the lean. Driving the twin with the transistors' own recorded rail moves the gap by 0.07 dB, and the rail at the input's crossings of the transitions averages within 0.9 mV of V_k (0.02 LSB at most through g_k). The lean shows in the level-shifted outputs' own crossings, so the encoder's sampling instant does not carry it. The clock and the supply tone were ruled out with a run of the front end alone (no clock, no encoder, avdd steady), its source through 50 ohm set to the first 300 ns of the sine record's vin. Its offsets from input crossing to output crossing, each taken against its own vin, came within 34 ps of the sine deck's at comparators 02 to 13, rising and falling alike, where the twin was up to 152 ps off. The twin is driven with vin as recorded, so the bank's kickback on vin is in its input already.

The model's rail is still smaller than the transistors' (0.87 mV against 3.99 mV peak to peak on the sf_hot run, twin rebuilt offline), for two reasons. The bank's switching current is not modelled, and the AC analysis of the rail block understates the regulator's response at 1 MHz. A transient of the same circuit (LDO schematic, bank extracted at sf_hot, vin held at mid-scale) gives 1.25 mV on vrail for the 20 mV tone on avdd, a gain of 0.0625 at 0.54 rad, where the AC analysis gives 0.0102 at -0.03 rad, and a rail impedance of 7.7 ohm at 1 MHz against the AC's 1.24 ohm. At 49.8 MHz the two agree (3.08 and 3.17 ohm). At these levels neither moves the gap by more than 0.07 dB.

The rail term lowers the model bench's SNDR as well. Rebuilt offline from the block runs of `signoff sim -j 1 signoff/clotiq.toml model --corner sf_hot --out build/sim/m_model_sf_hot` at commit 75c5153 (model), samples 1 and 3 give 22.21 and 23.18 dB with the rail term against 22.60 and 23.47 dB printed by that run.
At tt, `signoff sim -j 1 signoff/clotiq.toml model --corner tt --out build/sim/g_model_tt` at commit 1e42570 (model) gives 23.55, 23.91, 24.26 and 23.94 dB for samples 1 to 4, so sndr_typical is still met. The same block runs with the fit of commit 75c5153 give 23.73, 23.95, 24.12 and 24.07 dB (model, offline).

### SNDR with mismatch

Each row is the model bench of the CI run of commit 551b1af (model, block runs on the extracted bank and the rest as schematic), four mismatch samples at each corner. The crossing offsets are each code's rising and falling output time less the input's crossing of its transition on the corner's full-scale sine (crossing_offset_rms_ps and crossing_offset_mean_ns); a comparator that misses the crests is left out of them. The last two columns are the SNDR of the 32768-sample records with the aperture offsets alone and with mismatch alone (the DNL budget's records).

| Corner | SNDR, samples 1 to 4 | Worst | Half-amplitude sine, samples 1 to 4 | Crossing offsets, rms | Their mean | Comparators that miss the crests, most | Skew alone, worst | Mismatch alone, worst |
|---|---|---|---|---|---|---|---|---|
| tt | 23.55, 23.91, 24.26, 23.94 dB | 23.55 dB | 18.66, 19.28, 19.35, 18.82 dB | 215 to 240 ps | 2.16 to 2.23 ns | 0 | 24.08 dB | 25.41 dB |
| ss_cold | 21.90, 22.24, 22.24, 22.41 dB | 21.90 dB | 16.01, 16.36, 16.92, 15.12 dB | 376 to 603 ps | 3.04 to 3.22 ns | 2 | 22.17 dB | 24.12 dB |
| ff_hot | 23.73, 23.70, 24.33, 24.01 dB | 23.70 dB | 18.40, 18.19, 18.89, 18.32 dB | 135 to 144 ps | 1.61 to 1.65 ns | 0 | 24.78 dB | 24.49 dB |
| sf_hot | 22.21, 22.29, 23.18, 22.44 dB | 22.21 dB | 17.31, 17.36, 18.46, 17.00 dB | 247 to 276 ps | 2.25 to 2.32 ns | 0 | 23.34 dB | 24.51 dB |
| fs_cold | 24.15, 24.49, 24.08, 24.48 dB | 24.08 dB | 19.48, 19.37, 18.80, 19.26 dB | 185 to 206 ps | 1.96 to 2.02 ns | 0 | 24.55 dB | 25.46 dB |

The sndr row (23 dB at every corner) is missed at ss_cold in all four samples and at sf_hot in three of them. With the rail term in the fit the model reads up to 0.4 dB lower than before it (The one-code lean).

### SNDR against input frequency

The worst of the four samples at each frequency, with its ENOB in bits after it, and the least ERB of the four, from the same runs (`python3 tools/datasheet_table.py BUILD_DIR --frequency`). The SNDR at 1.0 MHz sits below that at 9.9 MHz at ss_cold, ff_hot and sf_hot. At ff_hot and sf_hot an earlier run traced that to the signal's bin lying next to the 0.98 MHz supply tone, whose products with it land in the neighbouring bins; the 0.1 dB at ss_cold was not looked into.

| Corner | Runs | 1.0 MHz | 9.9 MHz | 25.0 MHz | 50.0 MHz | 75.0 MHz | 100.0 MHz | 124.9 MHz | ERB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 25.35 dB, 3.92 b | 25.32 dB, 3.91 b | 24.87 dB, 3.84 b | 23.55 dB, 3.62 b | 21.17 dB, 3.22 b | 18.78 dB, 2.83 b | 17.18 dB, 2.56 b | 60 MHz |
| ss_cold | 4 | 23.90 dB, 3.68 b | 24.01 dB, 3.70 b | 23.64 dB, 3.63 b | 21.90 dB, 3.35 b | 19.49 dB, 2.94 b | 17.71 dB, 2.65 b | 16.44 dB, 2.44 b | 46 MHz |
| ff_hot | 4 | 24.03 dB, 3.70 b | 24.54 dB, 3.78 b | 24.34 dB, 3.75 b | 23.70 dB, 3.65 b | 22.74 dB, 3.49 b | 22.13 dB, 3.38 b | 21.32 dB, 3.25 b | 117 MHz |
| sf_hot | 4 | 23.80 dB, 3.66 b | 24.17 dB, 3.72 b | 23.56 dB, 3.62 b | 22.21 dB, 3.40 b | 20.27 dB, 3.07 b | 18.28 dB, 2.74 b | 16.77 dB, 2.49 b | 56 MHz |
| fs_cold | 4 | 25.39 dB, 3.92 b | 25.02 dB, 3.86 b | 24.75 dB, 3.82 b | 24.08 dB, 3.71 b | 22.56 dB, 3.45 b | 21.31 dB, 3.25 b | 19.48 dB, 2.94 b | 76 MHz |

On the transistors at tt (`make sine_frequencies` at commit 06ff40a, transistors, extracted bank, rest schematic) the SNDR is 25.57 dB at 4.9 MHz (twin 25.64 dB), 24.31 dB at 49.8 MHz (twin 24.34 dB) and 22.65 dB at 98.6 MHz, where the twin gives 20.27 dB. At 98.6 MHz the transistors' comparators 01 and 15 miss every crest and 49 of the 256 codes differ. The twin's comparators 13 and 14 miss crests that the transistors' follow (41 samples at codes 13 and 14 against 59) while its comparator 15 trips on some (16 samples at code 15 against none), so its codes carry bubbles. The end comparators' values are fitted on crests at 49.8 MHz and do not carry over to crests twice as brief. The model's SNDR above about 50 MHz is therefore pessimistic, by 2.4 dB at 98.6 MHz at tt, and its ERB is a low bound: on the transistors at tt the SNDR at 98.6 MHz lies 2.9 dB below that at 4.9 MHz, so their ERB is above 98.6 MHz. With the fit of an earlier commit (67c2668), refitting on the same block runs with the crest pulses on comparators 01 and 15 alone left the twin 1.7 dB low at 98.6 MHz, and with 01, 02, 14 and 15 2.4 dB low, but both were further off at 49.8 MHz.

### Run time

In the CI run of commit 551b1af, with signoff keeping 8 benches going on 8 cores, the sine bench took 9.6 to 10.7 minutes a corner (6.7 to 7.7 for the transistor sine, 2.8 to 3.0 for the twin's block runs and fit), the model bench 4.4 to 5.0 minutes a sample, of which the Python model (fit, records and the frequency sweep) is about one minute, and the agreement bench 4.9 to 5.8 minutes a corner.

Commit da2ccbb lengthened the aperture ramps' longest step to 20 and 60 ps and the slow triangles' to 500 ps, reads the noise gain from the noise analysis itself, runs the agreement ramp at 0.4 ns steps and stops each fit lane once it has its crossing; commit 7945d6f integrates a block of steps at once. Each shorter step moves the offsets by at most 0.007 LSB at its ramp's slope. On the same circuits (commit adafcd9 against commit 55654f2, `signoff sim signoff/clotiq.toml BENCH --corner CORNER -j 2`, one run each, 4 mismatch samples), the model bench's SNDR moved by -0.024 to +0.029 dB a sample:

| Bench, corner | SNDR by sample, before (dB) | after (dB) | CPU, before / after (s) |
|---|---|---|---|
| model, ss_cold | 21.904, 22.244, 22.245, 22.410 | 21.929, 22.255, 22.274, 22.420 | 811 / 603 |
| model, sf_hot | 22.213, 22.293, 23.177, 22.437 | 22.189, 22.287, 23.174, 22.422 | 877 / 649 |
| agreement, ss_cold (`-j 1`) | model_agreement 0.08250 LSB | 0.08247 LSB | 259 / 188 |

The CPU time is user and system time of the whole `signoff sim` command; the before and after runs of each row ran at the same time on the same machine.
