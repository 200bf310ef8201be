# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that went in.

## Comparators 01, 02 and 15 never toggled on the fs/5 sine
The first sizing used L = 4 um (NMOS) and 2 um (PMOS) with about 20 uA in every first inverter. On a full-scale 50 MHz sine the end comparators never tripped and the inner ones took 2.4 to 4.7 ns. The wide device's drain junction dominates the first-stage output, so an end comparator's speed is set by the length of its wide device, and that length was held long by the area floor at the opposite end of the bank. We shortened the lengths to 2.5 um (NMOS) and 1.6 um (PMOS), split every first-inverter device into two fingers that share the drain, and raised the current only where a floor forces a wide device.

## nf=2 on nfet_01v8_lvt stops ngspice
With nf=2 and a total width of 5 to 7 um the kit's model picks a bin by total width and ngspice stops with "Pclm is not positive". Each finger is now its own nf=1 instance with half the drain junction.

## Beta multiplier starved on pfet_01v8
The first bias core used pfet_01v8, whose |Vth| of about 1 V left the mirror in triode at 1.71 V and made the current follow avdd. The mirror is now pfet_01v8_lvt at W/L = 8/2, with the resistor retuned to 9.6 uA at tt.

## LDO gain margin of 4.9 dB
Rz, the first stage's output capacitance and the pass gate's capacitance formed a high-Q pole pair near 10 MHz. Shrinking the second-stage PMOS from 40/2 to 10/0.5 cut the first stage's load and brought the gain margin to about 16 dB at tt.

## Pass device in triode at 1.71 V
With W = 160 um the pass device left saturation at avdd = 1.71 V, and the rejection at sf_hot fell to 14.8 dB at 100 kHz and 7.4 dB at 1 MHz. At W = 480 um it stays saturated down to 1.69 V with 1.25 times the worst bank current.

## Static transfer read through a moving rail
The transfer bench first used a 10 us input ramp to avoid the DC sweep's gmin stepping. The bank's current rises from about 100 uA at the ends of the range to 360 uA at mid-scale, and the LDO's output impedance is about 200 ohm from 1 to 10 MHz, so the rail moved 75 mV during the ramp and the DNL read as a 0.14 LSB bow. A 1 ms ramp keeps the rail within 2 mV of its DC value, and that is the bench now. The rail impedance itself is not fixed (see the rail_impedance row in signoff/pending).

## DC sweeps with the LDO in the loop
A DC sweep of bias, LDO and bank needed dynamic gmin stepping at nearly every point and took more than 12 minutes for 2,400 points. The transfer and supply benches use a slow ramp instead, and the psrr, rail_impedance and ldo_loop benches find their operating points with a slow ramp and at most a short DC sweep.

## d_cosim runs once per ngspice session
The power bench first ran a second transient for the idle current and stopped with "This VVP simulation has already run and can not be reused". The idle current now comes from a second copy of the analog path, on its own avdd with vin at 0 V, in the same transient.

## Encoder flow routing
The first floorplan put the core at the die edge, and the met3 pins sat beside the power straps' via stacks. Routing took four minutes and left four markers. The core now sits 10 um inside a 90 um die, and the flow routes with no marker in under a minute.

## End comparators miss a full-scale sine
After the resize above, the bank alone followed a 50 MHz sine whose vin spanned 0.570 to 0.830 V. At full scale the end comparators get only about 1 LSB of overdrive, and that is not enough. With vin from 0.573 to 0.829 V at 49.8 MHz on a bench rail of 1.40 V, comparator 01 never trips (bank_sine at tt, 14.5 mV of overdrive) and comparator 15 takes 3.9 ns to rise. In the whole converter at tt (power bench, schematic), with vin from 0.573 to 0.829 V and the rail moving from 1.390 to 1.407 V, the power bench finds comparators 01 and 15 silent. The speed of a first inverter is set by its lengths, since both its current and its drain junctions scale with width, so the fix is shorter lengths for the whole bank with the widths retuned to the same trip points. Not fixed yet. The comparators_toggle row stands in signoff/pending.

## Power bench short of full scale
The power bench set 0.700 V +/- 128 mV at the source, and the 50 ohm source into the bank's input dropped that short of full scale at vin. A correction from the bank's 12 pF gave a source of 130.2 mV, which bank_sine showed still gives only 0.575 to 0.828 V at vin (schematic, tt), so the amplitude was scaled from that run to 131.6 mV. The power bench now prints vin_min and vin_max (0.573 and 0.829 V at tt). bank_sine had the opposite error, with 134 mV at its source, and now uses the same source as the power bench.

## Clamped first inverters over the power row
We tried the technique that keeps the first inverter's output off the rails: three identical self-biased gain stages with transmission-gate feedback, so that the second stage's low input impedance holds net first near its trip point. On single comparators at tt it cut the ramp delay from about 1.7 to 0.8 ns only with feedback stages four times stronger than the first try, and then every comparator drew 56 to 129 uA, because a first inverter whose output is held near mid-rail conducts in both devices at every input. The bank would have drawn over 1 mA. At a third of the first inverters' current the delays rose to 1.9 to 3.3 ns, slower than the plain chain. A first inverter starved by bias-driven current sources kept the current flat at 18 uA but pulled the trip points of comparators 01 to 15 into 0.515 to 0.588 V. None of these went in. The bank keeps the plain chain with the first inverters resized, as described in the comparator dynamics note.

## Trip-point weights read from the t and tb crossing
The first sizing run measured each first inverter's weights (dVtrip/dVtn and dVtrip/d|Vtp|) from the vin where t crosses tb, with a 2 mV gate offset standing in for the threshold shift. The chain's gain is so high that t - tb jumps between two 1 mV sweep points, so the interpolated crossing was quantized and comparator 08 came out with weights of 0.083 and 0.917. The sizing then grew its PMOS to 154 um2. tools/size_comparators.py now reads the trip point where the second stage sits at its own trip point (second equals first), where the first inverter's gain of about 50 keeps the crossing smooth, on a 0.5 mV sweep. Comparator 08 gives 0.450 and 0.550.

## A DC sweep before a transient voids d_cosim
The first aperture bench found the static transitions with a DC sweep of the whole converter and then ran the fast ramps. The encoder's d_cosim instance had already run during the sweep and reported no inputs in the transient, so the run failed. The aperture bench now simulates bias, LDO, bank and level shifters only, which the encoder does not load, and takes the static transitions from a 1 ms ramp in a first transient.

## The rail followed the bank's current
The first cut closed its only loop through the 480 um pass gate, which ran out of gain above about 1 MHz, with 102 pF on the rail. A full-scale sine at 4.88 MHz moved the rail 53 mV peak to peak, one at 49.8 MHz 18 mV, and the 1 us ramp sagged it 96 mV. The thresholds move about half as much as the rail, and 5 mV of rail is already 0.25 of ss_cold's LSB at the top transition, so the rail must hold to about 19 ohm over the bank's 260 uA swing from 1 to 100 MHz, and to 10 ohm near 10 MHz, where the 4.88 MHz sine puts its second harmonic. We now hold the rail with a shunt whose loop crosses at 10 to 21 MHz and let the pass device follow only the bank's mean current. A servo moves the pass gate until the shunt carries about 250 uA on average (279 uA at tt), which is the price of the scheme: the LDO and bias now take 0.71 mW from avdd with the bank idle, against 0.20 mW before. The decap grew from 56 to 100 cells, and each cell stacks both MIM layers over a MOS capacitor, so it holds about 10 pF where one MIM held 1.8 pF (about 1.0 nF in all, schematic).

## Loop broken at the shunt gate
The first double-injection probe sat at the shunt gate, and its return ratio started at 180 degrees. With the error amplifier feeding that node as a current, the sense device's output conductance closes a second path from the node through the rail and the amplifier back to it. That path is positive and has the amplifier's full dc gain, so the network with the probe open is unstable and the margins mean nothing. The same happened with the amplifier on the sense gate, because the amplifier's path through the sense device's source current into the rail stayed closed. The probe now sits on the rail itself, between the devices that drive it and those that sense it (ldo_open). There every loop crosses it and the return ratio starts at 0 degrees with one crossing.

## Shunt gate capacitance on the gain node
The shunt loop's bandwidth goes as gm(xsense) gm(xshunt)/C(gain). With a 24 um shunt device on the gain node, about 130 fF, the rail impedance peaked at 30 to 55 ohm near 15 MHz at tt. A source follower (xfollow) now buffers the gain node onto a 96 um shunt device in weak inversion, and the peak fell to about 12 ohm. More current in the sense device made things worse, because its output resistance fell faster than its transconductance rose, and it now runs at 20 uA.

## Gain node out of range at the skewed corners
With an nmos follower, the gain node sat near 1.2 V and xsense left saturation at fs_cold. With a pmos follower it fell to 0.16 V at sf_hot, where the sinks went into triode and the rail impedance reached 31 ohm at 4 MHz. 4 uA through a 25k resistor (xshift, bypassed by 2 pF) now lifts the gain node by 0.1 V, which keeps both sides in saturation at every corner.

## Ripple near fs/5 set by the input itself
At 49.8 MHz most of the rail's movement is at the input frequency, in phase with vin, and not at twice it where the bank's current peaks. About 8 pF of the bank's pmos gates couples vin to the rail (2.05 mV of rail for 128 mV of vin with 500 pF of decap at tt, schematic), and the shunt's loop has no gain left there. Only capacitance reduces it, which set the decap at 1 nF: ff_hot has the widest full scale (367 mV) and the lowest MIM capacitance.

## Rail impedance at the balance point of comparator 08
The rail_impedance row biases vin exactly at comparator 08's transition. There its four inverters are at full gain, and their supply current responds to the rail through the trip point, so the measured impedance peaks at 112 ohm near 6 MHz at tt and 127 ohm near 8 MHz at fs_cold. With vin 1 mV above or below that point the peak at tt is 11.4 or 11.6 ohm, and the row was met at the other three corners (2.7 to 7.4 ohm). These figures are from the first cut's bank. With the resized bank the row is met at every corner (2.3 to 14.3 ohm in the CI run) with the bench unchanged. Why comparator 08 no longer lifts the peak was not looked into.

## End comparators at ss_cold
With the floor-area sizing, a full-scale sine at ss_cold gives comparators 01 and 15 about 11 mV of overdrive at its trough and crest, in each one's slow direction (comparator 15 rises against its weak NMOS, comparator 01 falls against its weak PMOS). A first inverter's speed at fixed area grows only with the square root of its current, and its lengths also set how its trip point moves between corners. Three sizings were run (sine bench, extracted bank, first LDO):

| Sizing of 01 and 15 | ss_cold | Other effect |
|---|---|---|
| Both at the bank's nominal lengths | 01 and 15 never trip, 23.6 dB | 15 never trips at tt |
| Both at twice the current (nominal lengths over 1.41) | 01 and 02 never trip, 15 trips 28 times in 51 periods, 23.2 dB | comparator 01's trip point lands 4 mV high at ss_cold, so code 1 is 5.8 mV wide against an 10.9 mV LSB |
| 01 at 0.8 um (NMOS) and 1.0 um (PMOS), 15 at three times the current | 15 follows, 01 and 02 never trip, 21.5 dB | systematic DNL of the bank alone 0.33 LSB at ss_cold (comparator 01) and 0.31 LSB at ff_hot (comparator 15) |

A shorter first inverter moves its trip point differently from its neighbours over process and temperature, and at the end of the range that eats the DNL budget. The bank keeps comparator 15 at twice the current (all comparators follow at tt, systematic DNL at most 0.15 LSB at any corner) and comparator 01 at the nominal lengths. The comparators_toggle row stays open at ss_cold.

Gain stages with their trip point moved toward the rail that first leaves in the slow direction were run on decks as well (Comparator dynamics, Attempt 4). They gain at most 0.10 LSB at comparator 01, which needs 1.15 LSB of trough overdrive even alone on an ideal rail, so they were not built.

## psrr over its run-time budget
With the shunt and 1 nF on the rail, the psrr bench took 67 s of CPU at ss_cold against 20 s. Of that, 25 s went to its short DC sweep around the transition, since each point needs gmin stepping with the LDO in the loop. A second transient that ramps 1 mV over 100 us around the coarse transition finds the same bias point, and the bench now takes 14 to 18 s with the same rejection figures (45.26 dB at 100 kHz at ss_cold before and after).

## Rail at ff_hot on the slow sine after the shunt was cut to 200 uA
With the resized bank and the shunt's standing current at 250 uA the converter drew 1.614 mW at tt, over the power row. Cutting the shunt to 200 uA brought it to 1.518 mW, and every whole-converter run still holds the rail within 4.1 mV. At ff_hot, though, the bank alone on a full-scale 4.88 MHz sine (`make rail_ripple`) moves the rail 5.95 mV, because the bank's current there peaks at 932 uA and its swing about its mean exceeds the shunt's standing current for part of each period. The flipped-voltage-follower regulator that replaced the shunt (below) brings it to 5.51 mV, still over 5 mV. With that regulator the whole converter's sine at 4.9 MHz with the supply tone moves the rail 5.31 mV at tt, where the shunt gave 4.24 mV (`make sine_frequencies`, commit 06ff40a). Both stay listed in signoff/pending.

## Sine bench short of full scale
The sine bench scaled its source for the drop across 50 ohm with a fixed 12 pF of input capacitance. On the extracted bank vin fell short of the full scale by 0.8 to 1.5 mV at the low end and by up to 0.7 mV at the top (1.45 mV, 0.06 LSB, at ff_hot), because the bank's input capacitance is 7.9 to 11.0 pF and depends on vin. Near the trough the overdrive-time that trips comparator 01 falls faster than the overdrive, so the shortfall cost the end comparators more than its size. The bench now measures vin's extremes over one input period in each of two passes and sets the source's amplitude and centre again after each, so that vin itself spans the corner's full scale, and prints how far vin passes each end transition (sine_overdrive_low and sine_overdrive_high, one LSB within 0.02 at every corner).

## Held full scale one time step off at ff_hot
The sine bench holds vin where comparators 01 and 15 first trip on its 1 ms sweep and checks the held values against the transitions that it measures afterwards, to 0.1 mV. After the regulator changed, the run at ff_hot stopped with the held values 0.121 mV off (`signoff sim signoff/clotiq.toml sine --corner ff_hot`, commit 06ff40a). The hold switches open at the first time step after the crossing, and the transient allowed steps of 400 ns, 0.19 mV of the sweep. The transient now takes steps of at most 100 ns, which holds the switches within 0.05 mV of the crossing.

## Model slopes read from a switching output
The model bench first took each transition from the level-shifted output crossing dvdd/2. That output switches within one step of the slow ramp, so the supply, rail and temperature slopes came out in multiples of the 0.2 mV step (0.00111 V/V of avdd, 0.04 V/V of rail, 40 uV/K at ss_cold). The transition is now taken where the first inverter's output meets the first gain stage's (first and second are equal at the gain stage's own trip point), which is smooth in vin and interpolates well inside a step. The output's switching point is still checked to lie within two steps of it.

## Model bench windows at the hot and cold corners
With windows of 5 mV about each coarse transition, a 5 K temperature step moved comparator 15 out of its window at fs_cold and moved comparator 14's output to the window's edge at ff_hot and sf_hot, so the bench stopped there. The temperature step is now 2 K and the vref step 2 mV (4 mV of rail), which keep every shifted transition at least 2 mV inside its window.

## Model SNDR at ss_cold and sf_hot
The model bench gives 22.06 to 22.58 dB at ss_cold and 22.80 to 23.27 dB at sf_hot over its 4 mismatch samples, against 23 dB (`signoff sim signoff/clotiq.toml model` at each corner, extracted bank, rest schematic). With each error alone at ss_cold (CI run of commit 92bd7f6, 32768-sample records), the aperture offsets give 22.12 dB at worst, mismatch 24.64 dB, and rail ripple and noise 25.57 and 25.58 dB, against 25.6 dB for an ideal converter. Scaling the model's offsets at ss_cold (sample 3) shows that the spread about the mean at 2.5 LSB/ns is only half of it:

| Offsets' spread | Slope dependence | SNDR |
|---|---|---|
| as measured | as measured | 22.06 dB |
| halved | as measured | 22.86 dB |
| none | as measured | 21.77 dB |
| halved | halved | 24.17 dB |
| none | none | 24.60 dB |

The comparators near the ends of the range are crossed at less than half the sine's peak slope, and a first inverter's delay grows as the slope falls (about slope^-0.3 between 0.25 and 2.5 LSB/ns). Since the mean offset is 3.1 ns at ss_cold, that growth alone moves the end transitions by more than the spread does. Both would have to roughly halve, which is the same bound that the comparator dynamics note works out for the aperture row. The sndr row stays open with that note's three recorded attempts on the comparators. With the model fitted on each block run's own rail (The model fitted on a sagging rail, below), the CI run of commit 551b1af gives 21.90 to 22.41 dB at ss_cold and 22.21 to 23.18 dB at sf_hot, and the aperture offsets alone 22.17 dB at ss_cold.

## Planted sizing slip aimed at an open row
The comparator 08 sizing slip (its first PMOS 14.455 um for 41.455 um) was first aimed at the sndr row. In the CI run of commit efefd6b it took the model's SNDR down to 19.68 to 22.68 dB at every corner and sample, but signoff counts no catch on a row that already fails without the fault, and sndr is open at ss_cold and sf_hot. The fault then aimed at sndr_typical, the same figure held at tt alone, where the model meets 23 dB (24.06 dB at worst) and the slip gives 21.90 to 22.27 dB (`signoff sim` of the model bench at tt on a patched copy). It was caught there in CI up to commit 7c4cd33. A fault reruns its row on two cores in a copy after the main run, and the model bench's four samples made it the last 8 minutes of CI, with six cores idle, so the fault now aims at a short bench: dnl_systematic, the nominal transfer with no mismatch, which the slip takes to 1.01 to 1.03 LSB at tt and ss_cold against 0.15 LSB (`signoff sim signoff/clotiq.toml transfer` on a patched copy, commit 1456455, extracted bank, rest schematic).

## Regulator's standing current over a third of the power

The shunt-held rail drew 340 uA of its own at tt (the shunt's standing 200 uA, its follower, the divider and the amplifier) against 474 uA in the bank, so the bank could not have the current that its delay needs within the power row. The shunt and its servo were replaced by a flipped-voltage-follower output stage, in which the pass device follows the bank's current in a fast local loop through a common-gate sense device, and nothing carries a standing current sized to the bank's swing. The LDO's own current is 130.9 uA at tt (power bench, LDO note).

## LDO phase margin at ff_hot with the bank idle

The first cut of the follower stage gave 34.4 degrees at ff_hot with the bank idle (ldo_loop). The pass device runs in weak inversion there with its gate 0.17 V below avdd, the gain node rises to 1.14 V, the cascode leaves saturation and the output stage's loop gain collapses, so it crosses at 0.75 to 0.8 MHz, on top of the error amplifier's own crossing. Doubling the amplifier's Miller capacitor to 3.6 pF gives 48.6 degrees with 1.2 nF on the rail. A longer level-shift resistor gave 39.7 to 43.7 degrees and cost the sink its headroom at 1.5 mA.

## Rail on the ff_hot sine with 1.0 nF

With 1.0 nF on the rail the whole-converter sine moved vrail 5.25 mV at ff_hot. About 3.2 mV of it is at the input frequency, coupled through the bank's gate capacitance, and about 2 mV is slow, mostly the 1 MHz supply tone, which the larger Miller capacitor rejects 2.3 dB less well. Twelve rows of decap cells (1.2 nF) bring it to 4.66 mV.

## The model fitted on a sagging rail

With the model and the transistors on the same sine, the model at sf_hot read one code higher than the transistors in 12 of the 15 samples that differed, and the gap was 0.574 dB against the 0.5 dB row. The ramps and crest pulses that the model is fitted to change the bank's current faster than the regulator follows, so the rail sagged by up to 3.5 mV during them, and the fit took the sag for speed. The sine's rail sits within a millivolt of its static value where vin crosses the transitions, so the fitted model tripped early there. The fit now drives the model with each block run's own recorded rail through each transition's rail slope, and the gap at sf_hot is 0.347 dB (error model, The one-code lean).

## Sizings that track over the corners lose the sine

Three sizings of the first inverters aimed at the nominal transfer's INL at every corner (comparator dynamics note, Tracking over the corners). One length a type met 0.15 LSB at every corner it was run at (0.087 LSB at worst), but the stronger devices grew to reach their strength by width at the long length, which doubled the end comparators' drain capacitance and the bank's input capacitance: the sine at ss_cold fell from 23.31 to 19.73 dB with four comparators silent. Shortening within or across the kit's length bins gave back the SNDR only in part (20.57 and 20.95 dB) and lost the tracking in proportion. The bank keeps the earlier sizing, and inl_systematic stays open.

## INL at ss_cold on a new mismatch draw

The flipped-voltage-follower regulator has other devices than the shunt regulator, and ngspice draws every device's mismatch from one seeded stream for the whole netlist, so the bank's 8 samples changed with it. A copy of the present commit with the shunt regulator's netlist (circuits/ldo.spice of commit 0f7539d) gives the same nominal transfer at ss_cold (DNL 0.099, INL 0.251 LSB) and 0.431 LSB of INL at worst over its 8 samples, with DNL 0.418 LSB in sample 8 as the CI run of commit 92bd7f6 gave (`signoff sim signoff/clotiq.toml transfer --corner ss_cold` on that copy, extracted bank, rest schematic), so the comparators and the nominal transfer are unchanged and the samples are not. At ss_cold sample 3 now gives an INL of 0.554 LSB against the specification's 0.5 (`signoff sim signoff/clotiq.toml transfer --corner ss_cold --samples 8`, commit 06ff40a), where the earlier draw gave 0.456 LSB at worst over the corners. The nominal transfer has 0.251 LSB at ss_cold, the interior transitions about 0.2 LSB below the line through the end ones, and sample 3's mismatch adds 0.30 LSB at comparator 06. The comparators' sizing did not change. Only a sizing that tracks over the corners (above) would take the 0.25 LSB away, and it costs the sine; the inl row is listed in signoff/pending with these figures.

## Ramp rail at the fast, high-resistance crossing

At ff_rc_high (ff devices, 85 C, 1.71 V, high resistors and capacitors) the 256-clock ramp moves vrail 5.05 mV between its first and last transitions, against 4.07 mV at ff_low_supply, which differs in its passives alone (`make crossings`, commit 06ff40a). The high resistors cut the beta multiplier's current from 13.9 to 8.9 uA, and the follower stage's sink, which sets the sense device's current, is a mirror of it. That is the likely cause, but the loop was not measured at this crossing. Not fixed; it is listed in signoff/pending.

## Block runs side by side on a busy machine

CI took 35 minutes on 8 cores (200 CPU minutes, CI run of commit 7c4cd33), over the 30 minutes aimed at. The longest jobs at its end are the five sine benches, each a transistor sine of about 7 minutes followed by its twin's block runs, and the comparator 08 sizing fault, whose model bench ran its 4 samples two at a time for 8 minutes while six cores stood idle. We first started every bench's block runs side by side, up to six at once, and the twin's beside the sine. On a quiet machine that took the model bench at tt with 2 jobs from 8 to 5.2 minutes and the sine bench at sf_hot from 8.5 to 6.4 minutes, with the same figures. In CI, where signoff already keeps 8 benches going, the extra runs slowed every bench (the power bench from 3.6 to 8.4 minutes, the agreement bench from 4.5 to between 7.2 and 8.9), and that run was stopped. With the block runs side by side only on the cores that the load average left idle (commit 1456455), the faults took 5 minutes instead of 8, but the main run still lost more than that, since the load average lags the benches that signoff starts: CI took 35 minutes and 240 CPU minutes. On these 8 virtual cores more runs than cores cost CPU time. The benches keep their block runs one at a time, and the sizing fault aims at a short bench (above).

## Rail on slow sines with the supply tone

The rail_ripple bench's 4.88 MHz sine has no supply tone, and there the follower regulator moved the rail 5.51 mV at ff_hot. With the sine bench's 20 mV, 1 MHz tone on avdd, the same regulator with the bank moves it 7.49 mV at ff_hot and 4.63 to 6.21 mV elsewhere (5.37 mV at tt, where the whole converter gives 5.31 mV). Each part of the ripple goes as the rail impedance at its own frequency: the tone gives 1.03 mV of amplitude at 1 MHz, the bank's current 1.03 mV at the input frequency and 2.21 mV at twice it. The impedance at 10 MHz was 9.7 ohm at ff_hot, about three times 1/(A gm(xpass)) with A = gm(xsense) R(xrgain), because the gain node moved only 17 times the rail there. xsense (96/0.5) and xcascode (48/0.35) have output resistances of 11k and 14k, so xcascode's source presents about 6k to xsense, xsense loses half its current into its own output resistance, and the gain node sees about 30k rather than 52k. We raised xrgain to 125k with the lag capacitor cut to keep its corner near 1 MHz, gave xsense about 0.1 V more drain voltage with a weaker cascode-bias diode, and set the decap and the Miller capacitor to hold the margins (LDO note, Slow sines). The rail on the slow sine with the tone is now 4.82 mV at ff_hot (rail_slow_sine row).

## Loop gain against the margins

Each way of raising the output stage's gain first cost a margin. xrgain alone at 65k, 78k and 104k took the ff_hot slow-sine rail from 7.49 mV to 6.99, 6.60 and 6.07 mV, and raised the crossing at the bank's peak. Decap alone (1.5 nF) left the impedance below 5 MHz as it was and took the idle phase margin at ff_hot to 44.5 degrees, since it slows the output stage's loop toward the error amplifier's. More current in xsense (xsink from 28 to 36 um, 18 uA more) raised the impedance by 8%, because xsense then sat closer to triode. A 96/0.7 cascode left saturation at mid-scale and the impedance at 5 MHz rose to 24 ohm. A 192/1.0 xsense cut the impedance at 1 MHz by 17% but loaded follow with its gate at 10 MHz, where it did nothing. xrgain at 104k with a 192/1.0 xsense, 7.2 pF on follow and 1.5 nF gave 5.29 mV, with 44.2 degrees idle and a gain margin of 14.5 dB at ff_hot. The circuit as built gets the loop gain from xrgain and the cascode-bias diode, takes back the gain margin with 2.1 nF, and takes back the idle phase margin with a Miller capacitor of 4.5 pF in place of 3.6 pF. These are probe runs of the slow-sine deck and the ldo_loop deck outside signoff, on netlists changed from commit 8ce59e1 (build/explore/runs).

## Crest pulses from a behavioural source

The crest run is the longest of the model's block runs (about 55 s of a model sample's 3 minutes), because its input is a PWL of 200 points a period and ngspice shortens its step after every point. We drove it instead from a behavioural source, the sine times an amplitude that steps at each upward zero crossing, with the same 40 ps longest step. On the netlists of the tt sample 1 of build/sim/base_model_tt (commit adafcd9) it took 23 s in place of 59 s, vin's overdrives rose by 0.0005 to 0.0007 LSB and the end comparators' crest edges moved by up to 14 ps either way, with every period tripping as before. The model bench at tt and ss_cold with two samples each (build/sim/new1_model_tt and build/sim/new1_model_ss_cold, commit 85ba3c9 with the source and the longer ramp steps, model) then gave an SNDR 0.07 dB lower at tt sample 2 (23.85 against 23.91 dB), over the 0.05 dB that a change of a block run's step may cost. With the PWL crest run and the longer ramp steps alone the same sample gives 23.91 dB. The fit of comparator 15 had moved to another minimum, with a rising drive gain of 44 in place of 1.0 times its static gain and a time constant of 25 in place of 2.3 ns. Its cost has nearly equal minima, and crest edges a few picoseconds apart choose between them. The crest run keeps its PWL.

## Trip points that bowed with temperature

The inl row failed at ss_cold, 0.554 LSB in sample 3 of CI's 8 (CI run of commit 551b1af), on a nominal transfer that bowed by 0.251 LSB there, 0.380 LSB at ff_hot and 0.352 LSB at sf_hot. The bow came from temperature: the stronger devices' lengths ran from 1.075 to 2.5 um (NMOS) and 0.685 to 1.6 um (PMOS), and each length gave its trip point its own temperature coefficient, so heat widened codes 1 to 7 and narrowed 9 to 14, and cold the reverse. No target at one temperature removes a bow that changes sign. Every comparator's stronger device now has the length at which its trip point moves as the line through comparators 01 and 15 does, chosen over the five corners at once on the comparators alone (comparator dynamics note, attempt 5).

## Tracking costs the end comparators and the rail

An inner comparator tracks the ends only with a stronger device about as short as theirs, and below the length at which that device meets its floor area both devices must grow, so the bank's current grows as the inverse square of the length. With the ends of the earlier table the bank would take 831 to 1122 uA, over the power row. Ends of 1.4 and 0.9 um bring it to 706.1 uA (power bench at tt, commit 5f8548a). Comparator 15, slower at that length and with 60% more drain width on first, then stays silent at ss_cold on crests that the earlier one followed; the earlier comparator 15 beside the new interior needs 1.11 LSB of crest against 1.03 LSB, so the bank's larger current slows it too, and the transistor sine falls to 17.04 dB at ss_cold and 19.00 dB at sf_hot (`signoff sim` at commit 5f8548a; 16.92 and 19.19 dB in the CI run of commit a0ce1b3; comparator dynamics note, attempt 5). The bank's larger current swing also moves the rail more: the rail on the slow full-scale sine at ff_hot went from 4.82 to 6.20 mV (rail_slow_sine). xrgain at 150k with the lag corner kept gave 5.86 mV and 41.6 degrees of phase margin at the bank's peak at ff_hot; 26 rows of decap (2.6 nF) gave 6.18 mV and 46.06 degrees at worst, against 44.94 degrees with 21 rows, under the ldo_phase_margin row's 45; both together gave 5.85 mV and 45.7 degrees (`signoff sim signoff/clotiq.toml rail_slow_sine --corner ff_hot` and ldo_loop, each on a copy of commit 5f8548a's tree with the change). None reaches 5 mV. The regulator takes the 26 rows, which the phase margin at the bank's 1.81 mA peak needs (commit e118334), and rail_slow_sine is listed in signoff/pending with its figures at ff_hot, sf_hot and fs_cold (LDO note, With the bank that tracks).

## Level shifters in power-down

With the rail pulled to vss both inputs of every level shifter are low, so neither pull-down holds its latch. The high side stays up through its pmos, but the low side floated up on leakage until the output inverter conducted from dvdd. A transient at tt reached 54 uA of dvdd current 300 us after entry and was still rising, and the power-down operating point gave up to 86 uA at sf_hot. Each shifter now has two minimum nmos keepers (xmn4, xmn5) that make its latch a full one, and dvdd carries at most 0.22 uA in power-down (ff_hot). The keepers add capacitance to the latch, which costs every falling output 33 ps and every rising one 3 ps at tt (aperture bench).

## Pass device leakage at ff_hot

The first rail pull-down (nfet 1/1) held the rail at 46 mV in power-down at ff_hot. There the pass device, 720 um of lvt with its gate at avdd, leaked 10.07 uA, and the avdd current was 10.16 uA against the 10 uA limit. Its leakage falls with its drain voltage: a lone device at ff_hot leaks 10.5 uA at 1.89 V, 9.6 uA at 1.68 V and 8.7 uA at 1.47 V. The pull-down is now 0.42/5, about 40 kohm, which lets that leakage lift the rail to 0.35 V at ff_hot, and the avdd current is 9.24 uA. At the other corners the rail stays within 13 mV of vss. The price is a slow tail on the rail (50 to 70 us) and 0.22 uA of dvdd current at ff_hot, where the shifters' inputs sit at up to 0.35 V.

## Rail overshoot on wake

The first wake reconnected the LDO's follower as soon as pd fell. The bias needs about 0.2 us to start, and in that time the follower pulled the pass gate to 0.33 V with nothing to lift it, so the rail reached avdd within 0.3 us. With vin at 0 V or at avdd the bank is idle and an overshoot decays only through the sense branch and the divider, about 50 uA, so the rail took 22.8 to 30.8 us to settle over the five corners (pd_input). The follower now waits for pbias (awake and waking in ldo), follow is held at vref in power-down, and a load of about 130 uA sits on the rail for 10 to 20 us after each wake. pd_input settles in 3.1 to 11.5 us. A supply ramp with vin at 0 V overshot in the same way: with vin at 0 V the startup bench's fast ramp settled in 27.4 us at tt, on commit f97fa94 and on this circuit alike, while the bench itself held vin at 0.7 V, where the bank loads the rail. The fast ramp is mended since and the slow one is not (Start-up with the bank idle).

## Wake settling read from coarse steps

The first wake benches ran at ngspice's default tolerances, with steps up to 5 us while everything was off. The settling time after a wake then moved with the step size by up to 3 us (vin at 0 V at tt: 5.83 us at the defaults, 8.60 us with the step held to 10 ns over the wake window). In one run at tt the awake latch, which floats for about 0.3 us after pd falls, flipped within a single 8 ns step as the bias started and reconnected the follower early, which did not happen with smaller steps. The wake benches now use Gear integration and reltol 1e-4, which lands within 0.12 us of the 10 ns reference (8.72 against 8.60 us), and a 40 fF capacitor holds awake low while the bias starts.

## Rail rises during a slow ramp with pd high

With pd high through a 100 us supply ramp, the rail reached 0.57 V at fs_cold (0.56 V at tt) while avdd passed 0.45 to 0.6 V. There the power-down switches, on regular-threshold devices, did not yet hold, while the lvt pass device, the follower and awake's pull-up already conducted. The pull-ups on the pass gate and pbias, the pd shifter's latch and the pull-down on awake are now lvt, and awake's normal pull-up is cut by pda (xwen). The rail now stays below 11 mV at every corner except ff_hot, where the pass device's leakage takes it to 268 mV.

## Wake counter on a carry chain

The first wake counter in the encoder was a 13-bit binary counter. Its carry chain missed setup at the flow's slow Liberty corner (ss, 100 C, 1.60 V) by 0.587 ns at 250 MHz. The counter is now a 13-bit LFSR that steps once a clock until it reaches the state that marks the count, and the routed encoder has 1.117 ns of setup slack and 0.104 ns of hold slack (`make encoder_flow` at commit c974ff8).

## A whole-converter wake through the analog clock

The ramp bench's deck, with vin held still and its 0.1 ns step limit, took 235 s for 4 us of the whole converter at tt, so a wake of 8192 clocks that way would take about half an hour a corner. The limit keeps the clock edges through the analog clock buffer resolved. The wake_codes bench clocks the encoder from a digital source (d_osc) gated by an analog enable, which the analog steps need not follow, and its two wakes take about a minute a corner. The first such run at tt stopped on 41 "time reversal" errors from the Icarus shim, because ngspice rejected steps of up to 10 ns after d_cosim had already seen a comparator change during the ramps. Two pulse sources with a fixed count of pulses now put a breakpoint every 0.5 ns through each ramp, and the runs at tt, ss_cold and ff_hot gave no error (`signoff sim` on a scratch copy of commit 082ee0c with the power-down circuits).

## Start-up with the bank idle

With vin held at 0 V the bank draws nothing from the rail, so an overshoot at start-up decays only through the regulator's sense branch and divider. A 1 us supply ramp then settled the rail in 27.4 us at tt and 30.5 us at ss_cold, and 22.7 to 29.8 us at sf_hot and fs_cold, against the 20 us of the rail_settle row, whose bench holds vin at 0.700 V (a copy of the startup bench with vin at 0 V, on the power-down circuits with waking's capacitor to vss). The wake load that shortens a wake with the bank idle acted only after a power-down. waking's capacitor now goes to avdd, so a supply ramp sets waking as a power-down does and gets the same wake order and load. The 1 us ramp with vin at 0 V now settles in 1.6 to 6.0 us. The 100 us ramp still takes 24.3 us at ss_cold (22.7 us before the change) and 11.1 us at sf_hot. There the bias and awake come up at about 1 V of avdd, 40 us before the rail can regulate, so xwclrb has drained waking and the wake load is gone by the time it is needed. Meanwhile the rail sits in dropout below its target and the error amplifier winds follow up to 1.52 V against its 0.79 V in regulation. When avdd passes 1.6 V the rail follows it to 1.57 V before the slow amplifier brings follow back, and with the bank idle the overshoot drains through some 50 uA of the regulator's own load, then undershoots to 1.27 V and settles 24 us after avdd reached 90% (a transient of the startup bench's slow ramp at ss_cold, vin at 0 V, on the tree of commit 8229963). A weaker xwclrb (length 16 um in place of 8), which keeps the wake load twice as long, gave 22.3 us at ss_cold and was not kept. The startup bench runs both ramps with vin at 0 V too (rail_settle_idle). The fix keeps the wake load through the slow ramp. xwclrb is now two nfets of 0.42/16 in series, which drain waking with about 25 nA, less than the 30 nA that a 100 us ramp puts into its capacitor, so waking is still 1.2 V at ss_cold when avdd reaches 90%. The load then drains the overshoot, and the rail settles in 11.3 us at ss_cold, 7.6 us at sf_hot and 1.7 us at tt (slow-ramp transients at each corner, vin at 0 V, on the tree of commit 5bb5c98; the startup bench gave 11.27 us at ss_cold). The amplifier still winds up during dropout, so a ramp much slower than 100 us, whose charge into the capacitor falls below the drain, would lose the load again; no such ramp was run. A clamp on follow was tried first: a lvt pfet from follow to vss with its gate at fb, which holds follow below fb plus a threshold, gave 24.0 us, because that clamp lies above follow's windup at ss_cold.

## Command benches without the pd shifter

The sine, agreement and model benches are commands that name the cells they need, and the first power-down build added pd_shifter to the top netlist but not to those lists. In the CI run of commit 20abec2 ngspice stopped on every sine and agreement deck (no pd_shifter subcircuit), so their rows were not measured, and that run's 118 CPU minutes left them out. The three benches now name pd_shifter (commit a78b748), and agreement at tt and sine at ss_cold ran again before the next CI run.


## Sign-off stopped at the locked sndr row

The CI runs of commits a0ce1b3, ca0a6fd, a78b748 and 4fc6af1 ended in SIGNOFF FAIL although every bench ran. signoff 1.6c reads each out_of_reach entry of a row as the path of an attempt's record, and the locked sndr row gives its entries as citations in words. The first is over 255 characters, so the path lookup raised OSError 36, which signoff's per-row handling does not catch, and the spec check stopped at sndr with no item for any row after it. The planted faults then errored too, because a fault aimed at a spec row needs a clean spec run to compare with. The locked file is edited only upstream, so the stop is listed as clotiq:spec:run with a reason that starts with 'tool:'. tools/unjudged_rows.py stands in for the rows after sndr by reading signoff's own status for each of them from that run's table, and fails on a miss that signoff/pending does not hold. Each planted fault is now judged by signoff sim of the bench that holds its row, at tt, which exits 1 and names the row when it is missed.

## Bias resistor at a width the kit does not draw

The beta multiplier's two res_high_po units were 1 by 13 um. The model and both DRC decks accept any width, but the kit draws this resistor only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and Magic's tech file calls for those widths. The units are now 0.69 by 8.7 um, the same squares less the heads' larger share, and the drawn bias gives 9.58 uA at tt and 7.33 uA at ss_cold (signoff run signoff/bias.toml, extracted) against 9.65 and 7.33 uA before. A width of 1.41 um was tried first. Its four strips, with the dummies, rose into the bias's routing channel and shorted ngate and kick to vss in LVS, and the shorter 0.69 um strips fit where the 1 um ones were.

## Bias resistor heads without met1 enclosure

The first drawn bias failed DRC with 86 KLayout m1.4 errors and 31 Magic met1.4 errors. The mcon array in each resistor head filled the same box as the head's met1, so the met1 did not enclose the mcons. The array is now inset by 110 nm, which leaves two rows of mcons in each head.

## Bias current that moved with the time step

On the extracted bias the current at ss_cold came out between 7.18 and 7.44 uA depending on the maximum step, while pgate and ngate held to five digits. Trapezoidal integration rang on the extracted capacitances. The bias_load deck now uses gear integration with reltol=1e-4, as the wake benches do, and gives 7.3255 uA with a 5 us and a 30 us limit alike.

## Level-shifter taps and contacts in DRC

The first drawn shifter row broke li.5 (the first licon at the very end of the tap's li strip), li.1 (a 0.1 um li notch where the substrate tap stopped 250 nm short of the last strip), and, in Magic only, licon.9 with psdm.5a (gate contacts 0.30 um from the pmos diffusion). The licons now start 120 nm in, the tap runs to the last strip, and the pmos gate contacts sit 0.33 um from the diffusion. The pd shifter's supply bars first stopped 0.5 um short of the cell edge, leaving tap mcons outside met1, which the layout picture showed before DRC ran.

## Slow falling edge of the drawn level shifter

At ss_cold the first drawn row gave 276 ps from t to d on a falling edge against 203 ps on the schematic. After the latch pulls x or y down, the weak 0.42 um latch pmos must charge the other node, so every femtofarad of wiring on x and y counts. With the wiring capacitance removed by hand from signoff's own ss_cold deck the fall was 204 ps, and with only the x to y coupling removed 243 ps. The output inverter now sits beside the latch's x side and the channel holds two contact rows in place of three, and x carries 1.21 fF of wiring and y 0.77 fF in place of 1.46 and 0.93 fF. The fall is 263 ps at ss_cold against 137 ps rising (signoff run signoff/level_shifter_row.toml at commit 13cb2d1, extracted), so the row adds 125 ps of rise-to-fall difference where the schematic has 93 ps.

## A run-time suffix that lost its leading zero

In the first shifter_delay deck, `set suffix = 0$&k` made "01" into 1, so v(t1) did not exist and all three runs gave no value. The deck now builds the whole net name, as the aperture deck does.

## Decap over more than one MOS finger

The first drawn decap, 26 by 10 cells of two MIM layers over a six-finger nfet, passed signoff's DRC but broke capm.10 of the kit's older KLayout deck (sky130A.lydrc), which signoff does not run: every lower MIM plate straddled the nfet's diffusion, taps, poly, li and met1 edges. As the kit ships that deck, capm.10 runs only with its FEOL switch on. The decap is now 148 units, each one nfet gate of 99/15 um with both MIM plates wholly inside it, and a butted p-tap in every source and drain strip (the taps at the row ends alone gave 180 LU.2 errors in Magic). The 2 um met3 spines first joined the wide met3 sheets with 16 m3.3ab markers in the older deck, and they are now 3.2 um wide. capm.10 gives no marker on the decap or on the whole LDO in that deck with FEOL on, run by hand with klayout -b -r outside CI.

## LDO core rules

The drawn core first broke li.5, via.4a, m2.4 and m4.3, where contact and via arrays ran up to the edges of tap-strip li, bars and MIM islands, and LU.2 and LU.3, where 14 um nmos and 40 um pmos fingers sat too far from a tap. The arrays are inset, a second tap strip runs over each row, and xfsource is eight fingers of 20 um in place of four of 40. The vss pad between the core and the decap first broke met5.3 with its via4 array, which is now inset too. After xwclrb2 was added to the netlist the drawing script stopped with "netlist and floor plan differ" until it drew the device as well.

## Loop on the drawn core

With the core as drawn and extracted, the phase margin at the bank's peak fell from 45.2 to 39.2 deg at ff_hot, and to 39.0 deg at fs_cold (ldo_loop, commit 88b855e). gain carried 76.7 fF of extracted capacitance, and 77 fF put on gain in the schematic alone gave 36.4 deg, against about 0.1 deg for 500 fF on drive. Narrower strips and a moved gate stub left the devices' share almost unchanged, and moving gain's track away from its neighbours cut its wiring from about 68 to 56 fF. A lower xrgain alone gave 42.5 deg at 94k, 45.1 deg at 78k and 46.0 deg at 70k, and with a larger xlag 47.6 deg, but the rail on slow sines rose to 7.66 mV on the schematic core. A twice as wide xsense gave 37.1 deg, as the crossing moved up. More xsink current lowered the peak margin and would cost power, and a longer xsink added drain capacitance to gain (47.6 against 50.2 deg). Twice the level-shift capacitance gained 0.1 deg. 25% more decap gained 1.7 deg at the peak but left 45.07 deg with the bank idle at ff_hot. A smaller xcascode and xfollow gave 46.75 deg but moved gain's dc level, so that xsink left saturation at sf_hot and the rail impedance rose to 9.81 ohm. The kept change is xcbcap from the cascode gate to the rail, xrgain 94k with a larger xlag, 5.4 pF of Miller capacitance and gain's track kept apart, which gives 46.1 deg at worst (fs_cold) on the extracted core (commit 4cdac99, LDO note).

## Encoder image behind a path with capitals

In a CI run from a clone at a path with a capital letter (commit 3ff7f5e), every sine and agreement run gave no figure: "no power in the signal bin" and "code 1 is never reached". Those benches wrote the encoder's d_cosim image into their netlist by its absolute path, and ngspice lowercases a netlist's text, so Icarus could not open the image and the encoder never ran. The deck benches were not hit, because signoff links the image into each run folder under a short lowercase name. The two benches now do the same, and a run whose log says that an image could not be opened, or that d_cosim's port counts do not match, fails at once.

## Faults on a drawn block's schematic

With the bias drawn and the converter benches simulating its extracted netlist, the two planted slips in circuits/bias.spice were no longer caught in the CI run of commit 3ff7f5e: the layout script keeps its own wiring, so the slip never reached the simulation. Their fault commands now simulate the schematics, and the bias's own LVS refuses the drawn bias against either slipped schematic (signoff run signoff/bias.toml --only lvs with each patch applied by hand).

## Phase margin at fast devices with high passives

At ff, 85 C, with high resistors and capacitors, ldo_loop on the extracted core gave 41.3 deg with the bank idle at 1.89 V and 44.6 deg at the bank's peak at 1.71 V, against 45 deg (`signoff sim build/crossings.toml ldo_loop` at the corners ff_high_supply_rc_high and ff_low_supply_rc_high, commit 0a53e31). The corner crossings had been run at 1.71 V only, and before the loop was changed on the drawn core. With the bank idle, drive sat 0.145 V below avdd, and xfsource, mirrored from a 4/2 diode at about 0.22 V of overdrive, ran in triode there. The follower's current fell from 70 to 55 uA, the shift shrank, gain rose to 1.29 V and xsense was left 0.08 V of drain voltage against a vdsat of 0.155 V. The output stage's gain collapsed, and the amplifier crossed near 80 kHz just above the rail's own pole. At the peak the high resistors lower the pole that xrgain sets on gain, while the load sets the crossing, and gain's 62 fF of wiring on its trunk made that pole the nearest. A fourfold xfsource with its diode gave 55 deg at the idle point on the schematic, but on the drawn core the tt idle point fell from 50.4 to 43.7 deg, because drive reached pbias through 53 fF of wiring and xpl1 and xpl2 carried that onto follow. A 1.8 pF MIM on pbias recovered 1.7 deg of it. xfsource in fingers of 20/1 from an 8/1 diode in two 4 um fingers gave 51 uA in place of 80 uA at that idle point, as the narrower fingers have the lower |Vth|. Forty fingers of 8/1 (80 uA) held every point above 50.8 deg but left gain 60 mV above xsink's saturation at sf_hot's peak, so rail_impedance rose to 11.7 ohm and psrr_1meg fell to 25.8 dB. With the amplifier on its own diode, xwbias still waited for pbias, whose lower overdrive left it too weak to lift awake promptly, and the wake with vin held took 16.7 us at ss_cold; xwbias now takes pbias_amp, and that wake is 9.5 us at worst. Thirty-four fingers alone left 45.4 deg at the idle point at 1.89 V, and a weaker cascode-bias diode or a wider xsense moved it by about 1 deg. xsense at 0.35 um raised the margin at the bank's peak by 3 to 9 deg, but the 256-clock ramp then moved vrail 5.90 mV at the crossing at 1.89 V, against 5 mV and 4.38 mV before, so xsense stays at 0.5 um. The fix (commits 0250e5e and 70c9e36) gives the amplifier its own bias diode, mirrors xfsource as 34 fingers of 8/1 from an 8/1 diode, raises the Miller capacitance to 7.2 pF and joins gain's two tracks with a met3 jog in place of its trunk (38 fF). On the extracted core the phase margin is then 49.6 deg at worst at those crossings and 50.6 deg over the five corners (LDO note, Drawn core and its loop).

## Implant flush with the decap's row-end taps

The drawn decap's psdm stopped flush with the outer edge of the p-tap at each end of its four rows, where the tap butts no n-diff: eight 99 um edges that break psd.5a/5b of the SKY130 periphery rules, in ldo_decap and in the whole LDO. signoff's DRC passed both in the CI run of commit 951361f: its KLayout deck has no implant enclosure rule, and its Magic run did not report them either (why was not looked into). The row ends now carry psdm 0.125 um past the free edge (commit 5fc35a4), and tools/check_implants.py, run by `make test`, found no miss in any drawn block in the CI run of that commit.
