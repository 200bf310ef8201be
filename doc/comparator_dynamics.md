# Comparator dynamics

A TIQ comparator has no clock of its own. The encoder's register samples the fifteen comparator outputs, so each comparator's delay, and how that delay changes with the input's slope and with the code, is the converter's aperture error. This note gives the bound that sets that delay, the techniques we simulated against it, and the one that the bank now uses.

## The bound

The first inverter's output (net first) idles near a rail whenever vin is more than a few mV from the trip point, because the inverter's gain is high. When vin crosses the trip point at slope S, the net current into first grows as gm1 S t, and first must move by dV before the second stage tips. With C1 the capacitance on first, the delay is

    t_d = sqrt(2 C1 dV / (gm1 S))

For a plain chain dV is about 0.7 V (rail to the second stage's trip point). At a fixed gate area, which the threshold sigma fixes, gm1/C1 grows only as the square root of the first inverter's current, so t_d falls only as the fourth root of current. Halving the delay therefore costs sixteen times the crowbar current, and the first cut's bank already draws about 350 uA. Current alone is ruled out.

The other lever is dV. A low-impedance load on first (a self-biased gain stage) keeps first near its trip point, but it has to absorb the first inverter's net current at full overdrive, and with first held off the rails both of the first inverter's devices stay in saturation. At full-scale overdrive that current is three to four times the crowbar current of every comparator at once. Keeping dV within 50 mV also needs a load transconductance of about I1/dV, several times more current again, and the first stage's voltage gain then drops to about gm1/gm_load, a few, so the gain stages' own trip-point mismatch (several mV for small devices) reaches vin almost undivided.

## Techniques simulated

Each was run on single comparators (01, 08 and 15) on an ideal 1.40 V rail at tt, with vin from 50 ohm ramping through the comparator's own static trip point at 40 mV/ns (2.5 LSB/ns at tt). The delay is from vin crossing the static trip point to t crossing tb, rising and falling. Current is the comparator's current from the rail at its own trip point and at worst over the input range. These are exploration runs (schematic, no wire loads), not CI runs.

| Technique | Delay, rising / falling (01, 08, 15) | Current at trip, worst | Verdict |
|---|---|---|---|
| First-cut first inverters (L 2.5 / 1.6 um), three small equal inverters | 1.62/2.39, 1.73/1.94, 2.48/2.23 ns | 36 to 62 uA, 65 uA | too slow (review finding R6) |
| Self-biased gain stages with transmission-gate feedback, first-cut first inverters, weak feedback | 1.25/1.61, 1.15/1.30, 1.99/1.88 ns | 43 to 68 uA, 88 uA | first still swings 0.04 to 1.34 V |
| The same, stage and feedback four times stronger | 0.93/--, 0.83/0.87, 1.44/-- ns | 56 to 81 uA, 129 uA | bank over 1 mA, over the power row |
| The same with first inverters at a third of the current (L 5 / 3.2 um) | 2.06/2.55, 1.88/2.12, 3.26/3.29 ns | 23 to 31 uA, 54 uA | slower than the first cut |
| First inverter starved by bias-driven current sources, with the clamp | 4.49/3.74, 1.54/0.49, 2.17/0.63 ns (0.55 V bias) | 18 uA, flat | trip points collapse to 0.515 to 0.588 V |
| One length a type, L 1.5 / 1.0 um | 1.19/1.59, 1.23/1.32, 1.72/1.58 ns | 116 to 198 uA | twice the power for 30% less delay |
| Floor-area sizing, identical gain stages (chosen) | see below | see below | best delay within the power row |

A dash is a falling edge that the measurement did not find (the strong feedback stage settled with t and tb apart). The clamped variants also take more current at every input, since the clamped first inverters conduct at all vin, and the gain stages' feedback makes the comparator's offset depend on the gain stages' mismatch divided by a stage gain of 2 to 5.

## The chosen sizing

This section and the three after it describe the sizing of the commits up to adafcd9. Attempt 5, below, replaced it at commit 5f8548a.

Within the power row the delay is set by gm1/C1 of the first inverter, and the first cut wasted C1 in its stronger device. With one length per type, the device that has to be strong (the NMOS of comparator 01, the PMOS of comparator 15) reaches its strength by width alone, several times its floor area, and its drain carries all of that width. We now keep the weaker device of each pair at its type's nominal length (2.5 um NMOS, 1.6 um PMOS) and at its floor area, and place the trip point by shortening the stronger device at its own floor area. The strength ratio then costs the least width, so the least drain capacitance on first, at the same current. Where the hand sigma with 13.89 mV um for pfet_01v8_lvt would exceed 1.09 mV, the device that contributes more is grown, by area, to meet it. tools/size_comparators.py does this at tt and prints the table that tools/gen_comparators.py holds.

Comparator 15 is sized from nominal lengths of 1.77 and 1.13 um, at twice the current, because the crest of a full-scale sine gives it only 1 LSB of overdrive, in its slow direction. Doing the same for comparator 01, or going to three times for comparator 15, moves their trip points against their neighbours between corners by up to 0.33 LSB (design failures, End comparators at ss_cold).

The three gain stages are one cell, tiq_gain, used three times, sized small (0.84 um at 0.35 um for both devices) so that it adds only about 2 fF to first.

## Results

On single comparators (exploration runs as above, before comparator 15 was changed) the floor-area sizing gives ramp delays of 1.28 to 1.96 ns at tt (40 mV/ns) and 1.87 to 2.70 ns at ss_cold (29 mV/ns), against 1.62 to 2.48 ns for the first cut's sizes at tt. The bank drew 493 uA at its DC peak at tt in that sizing, and draws 525 uA with comparator 15 at twice the current (`make bank_dc`, extracted bank).

The whole converter, from the CI run of commit 92bd7f6 on the extracted bank, with the shunt-held rail (the rows with the present regulator are under Where the rows stand):

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| SNDR, full-scale sine at 51/256 of fs, 20 mV tone (dB) | 24.23 | 23.31 | 23.81 | 22.77 | 24.35 |
| Comparators that miss the sine | 0 | 2 (01, 15) | 0 | 0 | 0 |
| Aperture offset, rms about the mean (ps) | 190 | 313 | 154 | 203 | 192 |
| Aperture offset, peak to peak (ps) | 788 | 1664 | 601 | 822 | 752 |
| Mean offset, the sampling instant (ns) | 2.09 | 3.00 | 1.57 | 2.17 | 1.90 |

At tt the aperture bench gave 287 ps rms with the first LDO, whose rail moved 40 mV during the fast ramps, 190 ps with the shunt-held rail, and 164 ps with an ideal 1.40 V source in place of the LDO. What remains is the square-root law at work on fifteen different first inverters. The rising and falling offsets of one comparator differ by up to 0.5 ns at the ends of the range, because there one device of the pair runs at a much smaller overdrive than the other.

The technique is unchanged, and the aperture row (50 ps rms) is out of reach by a factor of three to six within the power row. It stays in signoff/pending with these figures, and the per-code offsets that the aperture bench prints are what the error model will take as skew.

## Tracking over the corners

The sizing above places each trip point at tt. Over the corners the trip points of the nominal bank (no mismatch) bend away from a straight line, so a share of the 0.5 LSB linearity rows is spent before mismatch draws on it. The project holds that share, the worst DNL and INL of the nominal transfer, to 0.15 LSB at every corner. The sizing tool now places the trip points against all five corners. It simulates the first inverters finger by finger, as they are drawn, and after a first pass at tt it moves every inner comparator's target by the middle of its INL's range over the corners, while comparators 01 and 15 keep their places because they set the line.

We tried three sizings that follow that procedure. The figures below come from single runs of the project's benches on the extracted bank (bias, regulator and level shifters as schematics), each named by its run folder under build/sim and made at the commit given. The sine bench is the one on the branch at the time, whose source makes up for 12 pF of input capacitance. Its comparison sizing, the table above, gives 23.31 dB with comparators 01 and 15 silent at ss_cold (base_sine_ss_cold, commit 8b8d092).

| Attempt | NMOS length (um) | PMOS length (um) | Commit |
|---|---|---|---|
| Table above | 1.075 to 2.5 | 0.685 to 1.6 | 8b8d092 |
| 1, one length a type | 2.5 | 1.35 | 60f63bf |
| 2, stronger device shortened within its length bin | 2.05 to 2.5 | 1.02 to 1.45 | c7313d4 |
| 3, weaker device at one length a type, stronger one shortened | 1.415 to 2.5 | 0.735 to 1.6 | cc84d32 |

In attempts 1 to 3 the weaker NMOS is 14.4 um wide (36 um2 at 2.5 um), so that both of its fingers, like every other first-inverter finger, are between 7 and 14 um wide and sit in the kit's widest bin. The weaker PMOS keeps the floor areas of 60 um2 (37 um2 for comparators 01 to 04).

Worst |DNL| and |INL| of the nominal transfer (`transfer` bench, no samples), in LSB:

| Attempt | tt | ss_cold | ff_hot | sf_hot | fs_cold | Runs |
|---|---|---|---|---|---|---|
| Table above | 0.065 / 0.103 | 0.099 / 0.251 | 0.147 / 0.382 | 0.110 / 0.349 | 0.141 / 0.141 | base_transfer_* |
| 1 | not run | 0.042 / 0.087 | 0.038 / 0.087 | 0.027 / 0.078 | not run | a1_transfer_* |
| 2 | not run | 0.086 / 0.145 | 0.046 / 0.129 | 0.087 / 0.164 | not run | a2_transfer_* |
| 3 | not run | 0.088 / 0.252 | 0.085 / 0.235 | 0.074 / 0.215 | not run | a3_transfer_* |

The sizing tool's own estimate (comparators alone on an ideal 1.40 V rail) agreed with these runs within 0.02 LSB, and put attempt 1 at 0.010 (tt) and 0.076 LSB (fs_cold), attempt 2 at 0.016 and 0.172 LSB.

The converter on a full-scale sine near fs/5 at ss_cold (`sine` bench), and the bank's current at tt (`power` bench):

| Attempt | SNDR at ss_cold (dB) | Silent comparators | vin below the first / above the last transition (LSB) | Bank current at tt (uA) | Bank width (um) | Runs |
|---|---|---|---|---|---|---|
| Table above | 23.31 | 2 | 0.93 / 0.94 | 474 | 317 | base_sine_ss_cold |
| 1 | 19.73 | 4 | 0.62 / 0.73 | 637 | 603 | a1_sine_ss_cold, a1_power_tt |
| 1, source made up for 22.6 pF | 18.93 | 4 | 0.94 / 1.06 | | | a1c_sine_ss_cold |
| 2 | 20.57 | 2 | 0.84 / 0.85 | not run | 428 | a2_sine_ss_cold |
| 3 | 20.95 | 2 | 0.91 / 0.89 | 562 | 344 | a3_sine_ss_cold, a3_power_tt |

The model bench at ss_cold on attempt 1 gave 15.26 and 15.39 dB on its first two mismatch samples, and was stopped there (a1_model_ss_cold). The 22.6 pF is the input capacitance that the delivered amplitude of attempt 1's first sine run implies, an estimate, against about 12 pF for the table above.

One length a type tracks: attempt 1 meets the 0.15 LSB rows with room to spare, and shortening within a bin (attempt 2) or across bins (attempt 3) loses that in proportion to the spread of lengths. It is also the slowest. At the floor areas that the 1.09 mV sigma sets, the bank's current fixes the weaker devices' lengths (a weaker device's strength is its floor area over its length squared), so the power row gives about 2.5 um NMOS and 1.35 um PMOS. The stronger device then reaches its strength by width alone at that length. Comparator 15's PMOS grows to 275 um against 125 um at 0.685 um, and its drain loads first with twice the capacitance, while its transconductance at the trip point is set by the current that the weak NMOS passes. Scaling a comparator's current with its widths at fixed lengths leaves its delay where it was, since C1 and gm1 grow together. The ends are therefore slower, and the input capacitance doubles. The lengths of 1.5 and 1.0 um that the single-comparator runs above found faster give, at the same floor areas, about 2.5 times attempt 1's current (over 1.5 mA for the bank), which the power row does not allow.

The end comparators need short stronger devices for speed, and a short stronger device moves its trip point against its neighbours over the corners. Within the power row and the 1.09 mV sigma we found no sizing that meets both the 0.15 LSB rows and the sine. The table above stays, since it gives the best SNDR, and the nominal INL rows stay open at ss_cold, ff_hot and sf_hot with its figures. Balancing the rising and falling offsets through the gain stages' trip point is attempt 4, below.

### Attempt 4, balanced gain stages

The three gain stages of a comparator switch where net first crosses their own trip point (0.70 V on the shared cell tiq_gain at ss_cold). At the crest of the sine, comparator 15 waits for first to fall from near vrail to that point, and at the trough comparator 01 waits for first to rise from near vss. A gain cell with a stronger PMOS raises its trip point, which should shorten comparator 15's slow direction and lengthens its fast one, and a stronger NMOS does the same for comparator 01. Such a cell would be used by one end comparator only, its three stages still alike.

We tried this on decks before building it, since each skewed cell needs its own schematic and layout. tools/balance_gain.py (commit db3e657; removed at commit 85ba3c9, since nothing else used it; that commit's parent holds its last version) took the committed comparator netlist, swapped its three gain stages for a candidate cell, and drove it with a sine at 51/256 of 250 MS/s whose amplitude is 8 LSB and whose crest (comparator 15) or trough (comparator 01) passes the comparator's own static trip point by a set overdrive. The smallest overdrive is the least, on a grid of 0.05 LSB from 0.60 to 1.20 LSB and at 1.30 LSB, at which t crosses tb in the last two of six periods. The delays come from a ramp through the trip point at the sine's steepest slope (29 mV/ns at ss_cold). The LSB is that of comparators 01 and 15 with the shared cell on the same deck (11.27 mV at ss_cold, 17.17 mV at sf_hot). These are exploration runs on schematics, not CI runs.

The candidate cells, every device of which is one finger:

| Cell | NMOS W / L (um) | PMOS W / L (um) | Trip point at ss_cold / sf_hot (V) |
|---|---|---|---|
| tiq_gain (shared) | 0.84 / 0.35 | 0.84 / 0.35 | 0.698 / 0.643 |
| p2 | 0.84 / 0.35 | 1.68 / 0.35 | 0.733 / 0.695 |
| p4 | 0.84 / 0.35 | 3.36 / 0.35 | 0.768 / 0.750 |
| n_half | 0.42 / 0.35 | 0.84 / 0.35 | 0.729 / 0.682 |
| n_half_p2 | 0.42 / 0.35 | 1.68 / 0.35 | 0.768 / 0.743 |
| n_long1 | 0.42 / 1.0 | 0.84 / 0.35 | 0.762 / 0.756 |
| n2 | 1.68 / 0.35 | 0.84 / 0.35 | 0.660 / 0.599 |
| n4 | 3.36 / 0.35 | 0.84 / 0.35 | 0.625 / 0.557 |
| p_half | 0.84 / 0.35 | 0.42 / 0.35 | 0.664 / 0.593 |
| p_half_n2 | 1.68 / 0.35 | 0.42 / 0.35 | 0.628 / 0.555 |
| p_long1 | 0.84 / 0.35 | 0.42 / 1.0 | 0.593 / 0.512 |
| half | 0.42 / 0.35 | 0.42 / 0.35 | 0.689 / 0.621 |
| double | 1.68 / 0.35 | 1.68 / 0.35 | 0.693 / 0.645 |

Comparators alone on an ideal 1.40 V rail, vin from an ideal source (runs b4_deck_ideal, comparator_01.txt and comparator_15.txt, commit db3e657). The slow direction is falling for comparator 01 and rising for comparator 15. At sf_hot every cell trips at 0.60 LSB, the least overdrive run, except p4 on comparator 01 (0.70 LSB).

| Comparator, cell | Smallest overdrive at ss_cold (LSB) | Delay rising / falling at ss_cold (ns) | Delay rising / falling at sf_hot (ns) |
|---|---|---|---|
| 01, shared | 1.15 | 1.74 / 2.11 | 1.21 / 1.37 |
| 01, n2 | 1.15 | 1.89 / 2.15 | 1.33 / 1.41 |
| 01, n4 | 1.20 | 2.12 / 2.27 | 1.52 / 1.51 |
| 01, p_half_n2 | 1.10 | 2.03 / 2.18 | 1.44 / 1.44 |
| 01, p_long1 | 1.15 | 2.52 / 2.60 | 1.91 / 1.80 |
| 01, p_half | 1.05 | 1.84 / 2.10 | 1.28 / 1.36 |
| 01, half | 1.05 | 1.73 / 2.07 | 1.19 / 1.33 |
| 01, double | 1.30 | 1.82 / 2.21 | 1.28 / 1.45 |
| 01, p4 (the wrong way) | over 1.30 | 1.74 / 2.37 | 1.22 / 1.58 |
| 15, shared | 0.70 | 1.63 / 1.46 | 1.25 / 1.07 |
| 15, p2 | 0.70 | 1.60 / 1.49 | 1.22 / 1.11 |
| 15, p4 | 0.70 | 1.61 / 1.57 | 1.23 / 1.19 |
| 15, n_half_p2 | 0.65 | 1.59 / 1.54 | 1.21 / 1.15 |
| 15, n_long1 | 0.70 | 1.84 / 1.80 | 1.44 / 1.39 |
| 15, n_half | 0.65 | 1.58 / 1.47 | 1.20 / 1.08 |
| 15, half | 0.65 | 1.64 / 1.46 | 1.24 / 1.05 |
| 15, double | 0.75 | 1.67 / 1.48 | 1.28 / 1.10 |
| 15, n4 (the wrong way) | 0.85 | 1.92 / 1.56 | 1.49 / 1.17 |

The balance does what it should to the fast direction and almost nothing to the slow one. Moving the trip point 70 mV toward vrail (p4) brings comparator 15's two delays within 0.04 ns of each other at ss_cold, but its rising delay falls by only 0.02 ns, and the smallest overdrive stays at 0.70 LSB. For comparator 01 every skew toward vss lengthens the falling delay as well (n4, 2.27 against 2.11 ns). The square-root law says why. A first swing shorter by 70 mV out of 700 mV shortens the first stage's part of the delay by 5%, while the wider device of the skewed cell adds gate capacitance on first and slows the gain stages' own edges in one direction. Where a cell is smaller (half, p_half, n_half) the load on first drops, and that gains 0.05 LSB for comparator 15 and 0.10 LSB for comparator 01 whether or not the trip point moves (half does not move it). Even so, no cell brings comparator 01 to 1 LSB.

The whole schematic bank with its level shifters on the regulator and bias at ss_cold (1.71 V, no supply tone, no dummies), vin an ideal sine past both ends by the same overdrive, rail within 1.3988 to 1.3998 V (runs b4_deck_regulated, shared.txt, half.txt and p_half_n_half.txt, commit db3e657):

| Cells at the ends (01 / 15) | Overdrives run (LSB) | Comparator 01 | Comparator 15 |
|---|---|---|---|
| shared / shared | 1.00, 1.10, 1.15, 1.20 | trips from 1.20 | trips at every overdrive |
| half / half | 1.05, 1.10, 1.15, 1.20 | trips from 1.10 | trips at every overdrive |
| p_half / n_half | 1.05, 1.10, 1.15, 1.20 | trips from 1.15 | trips at every overdrive |

A smaller or skewed gain cell costs matching, because the first stage's gain at the gain stage's input is only about 100 (comparator 01) and 45 (comparator 15). With the hand slopes used for the sizing table (5.456 and 13.89 mV um), the first gain stage adds the following to a comparator's trip-point sigma at tt (run b4_deck_referred, referred.txt, commit db3e657):

| Cell | Comparator 01 (mV) | Comparator 15 (mV) |
|---|---|---|
| shared | 0.10 | 0.23 |
| half | 0.14 | 0.33 |
| p_half | 0.11 | 0.26 |
| n_half | 0.13 | 0.30 |
| p4 | 0.08 | 0.18 |
| n4 | 0.06 | 0.15 |

Note that the sizing table's hand sigma of 1.07 mV covers the first inverter alone. With the shared cell's 0.23 mV, comparator 15 comes to 1.094 mV by the same hand slopes, at the edge of the 1.09 mV budget, and the sigma bench on the simulated slopes is what judges it.

Attempt 4 loses before it is built. Balancing the gain stages' trip point moves neither end comparator's smallest overdrive toward 1 LSB at ss_cold, so no per-comparator gain cell was built and the converter benches were not run on it. The circuits stay as in the table above. Two more facts come out of the decks. Comparator 01 misses the trough already when alone on an ideal rail (1.15 LSB needed), so its miss is in the comparator itself. Comparator 15 follows a crest 0.70 LSB past its trip point alone, and 1.00 LSB (the least run) on the regulated schematic bank, yet misses 0.94 LSB on the converter's sine bench (base_sine_ss_cold, above), so most of its miss comes from what these decks leave out (the extracted wiring on first, the supply tone, the 50 ohm source and the bench's held transitions).

### Attempt 5, trip points that move together with temperature

The bow of the nominal transfer comes from temperature, not process. The transfer bench with no mismatch on commit e91a212 gave INL 0.106 LSB at tt and 27 C, 0.129 LSB at 0 C and 0.373 LSB at 85 C, and 0.119 and 0.155 LSB at ss and ff process at 27 C (design review, fourth round, R17; runs made in that review, not in the project). Heat widens codes 1 to 7 and narrows codes 9 to 14, and cold does the reverse, so no choice of targets at one temperature removes it. The table above shortens the stronger device from 2.5 to 1.075 um (NMOS) and from 1.6 to 0.685 um (PMOS) toward the ends, and each length gives its trip point its own temperature coefficient. From 27 to 85 C at tt, comparators 02 to 14 move 0.8 to 6.0 mV more than the line through comparators 01 and 15 (comparators alone, below).

tools/size_comparators.py now sizes for that. It judges a sizing on the comparators alone: the first inverters finger by finger as drawn, each with its three tiq_gain stages, on an ideal 1.40 V rail, with each trip point where net second crosses net first on a DC sweep of vin. It runs them at tt at 0, 27 and 85 C and at ss_cold, ff_hot, sf_hot and fs_cold. On the table above this gives INL 0.119, 0.107 and 0.372 LSB at tt and 0, 27 and 85 C, and 0.249, 0.376, 0.351 and 0.144 LSB at the four corners, within 0.01 LSB of the transfer bench (`--judge`, 12 s on 8 cores). To size, it first places every comparator at its tt target at seven lengths of its stronger device (0.35 to 2.8 um) and runs each at every corner. Comparators 01 and 15 keep their targets at the lengths given, and set each corner's endpoint line. Each inner comparator then takes the length and the shift of its tt target that minimise its worst INL over the five corners, each against its goal (0.10 LSB at ss_cold, 0.15 LSB elsewhere). Of the lengths whose worst comes within a set fraction (the aim) of the goals, it takes the longest that still lowers the current. A second choice is made on exact runs of five lengths about the first. The weaker device keeps its type's nominal length and its floor area (24 um2 NMOS, 60 um2 PMOS, 37 um2 for comparators 01 to 04). A stronger device shorter than its floor area allows at that strength is grown with the weaker one, which raises the current. Where the hand sigma, with 5.456 and 13.89 mV um, exceeds 1.06 mV, the weaker device grows in area.

The knob is therefore the ends' lengths. Comparators that track the ends need stronger devices about as short as the ends' own. Below the length at which the stronger device meets its floor area at the weaker one's nominal strength, both devices must grow, and the current grows as the inverse square of the length. Short ends keep the end comparators fast but cost the interior's current. Long ends save current but slow the end comparators, which already miss the sine's crests at ss_cold.

The candidates come from `python3 tools/size_comparators.py --aim AIM --ends N,P` (the tool of commit 061fb88; `--nmos-length 3.2 --pmos-length 2.0` and `--top-current 3` where the table says so). Where a candidate was built, its figures come from `signoff sim` of its bank drawn and extracted by Magic, with the bias, regulator and level shifters of commit adafcd9 as schematics (1.2 nF regulator). The built candidate's model figures were taken again on the regulator of commit daded56 (2.1 nF), as marked, and the transfer bench of ends 1.6, 1.0 ran on that regulator. The first row's model figures are those of commit 55654f2's model on commit adafcd9's circuits (error model note, Run time). The INL and DNL are the worst |INL| and |DNL| of the nominal transfer in LSB; the comparators-alone figures come first, and the transfer bench's (no mismatch) follow where it was run. The sigma is the largest hand sigma of the table (5.456 and 13.89 mV um). The current is the first inverters' mean over the full scale at tt from the tool, with the power bench's bank current where it was run. vin's capacitance is `bank_dc`'s, at mid-scale at tt. The model's SNDR is the worst of its 4 mismatch samples.

| Candidate | ss_cold INL / DNL | ff_hot | sf_hot | fs_cold | tt, 27 C | Sigma (mV) | Current at tt (uA) | vin (pF) | Model SNDR, ss_cold / sf_hot (dB) |
|---|---|---|---|---|---|---|---|---|---|
| Table of commit adafcd9 (`--judge`) | 0.249 / 0.100 | 0.376 / 0.145 | 0.351 / 0.104 | 0.144 / 0.144 | 0.107 / 0.059 | 1.070 | 459; bank 473.6 | 9.45 | 21.93 / 22.19 |
| ends 1.075, 0.685, aim 0.6 | 0.060 / 0.115 | 0.089 / 0.144 | 0.087 / 0.101 | 0.069 / 0.059 | 0.025 / 0.025 | 1.059 | 1122 | 9.62 | 19.01 / 21.59 |
| the same, transfer bench | 0.059 / 0.114 | 0.095 / 0.149 | 0.087 / 0.079 | 0.071 / 0.092 | 0.033 / 0.050 | | | | |
| ends 1.4, 0.9, aim 0.6 | 0.060 / 0.071 | 0.057 / 0.049 | 0.090 / 0.065 | 0.102 / 0.076 | 0.049 / 0.049 | 1.057 | 808 | | not run |
| ends 0.8, 0.5, aim 0.6 | 0.081 / 0.081 | 0.117 / 0.117 | 0.069 / 0.112 | 0.078 / 0.053 | 0.044 / 0.049 | 1.056 | 2044 | | not run |
| ends 1.25, 0.8, aim 0.9 | 0.128 / 0.075 | 0.186 / 0.112 | 0.121 / 0.122 | 0.119 / 0.103 | 0.063 / 0.056 | 1.058 | 801 | | not run |
| **ends 1.4, 0.9, aim 0.9 (built)** | 0.090 / 0.126 | 0.118 / 0.085 | 0.124 / 0.093 | 0.121 / 0.065 | 0.062 / 0.049 | 1.065 | 739; bank 706.1 | 10.72 | 16.92 / 18.95; 16.77 / 18.63 on commit daded56's regulator |
| the same, transfer bench | 0.088 / 0.124 | 0.122 / 0.079 | 0.122 / 0.104 | 0.123 / 0.064 | 0.064 / 0.038 | | | | |
| the built interior with comparators 01 and 15 of commit adafcd9's table (`--judge`) | 0.225 / 0.199 | 0.230 / 0.183 | 0.154 / 0.111 | 0.107 / 0.097 | 0.036 / 0.032 | 1.070 | 739 | | 16.50 / not run, on commit daded56's regulator |
| the same, transfer bench | 0.227 / 0.202 | | | | | | | | |
| ends 1.6, 1.0, aim 0.9 | 0.159 / 0.187 | 0.172 / 0.143 | 0.123 / 0.091 | 0.134 / 0.067 | 0.043 / 0.037 | 1.061 | 571 | | not run |
| the same, transfer bench | 0.162 / 0.187 | | | | | | | | |
| ends 1.4, 0.9, aim 1.0 | 0.232 / 0.157 | 0.249 / 0.132 | 0.132 / 0.093 | 0.134 / 0.065 | 0.067 / 0.049 | 1.071 | 657 | | not run |
| ends 1.5, 0.95, aim 1.0 | 0.160 / 0.150 | 0.194 / 0.194 | 0.152 / 0.148 | 0.142 / 0.095 | 0.050 / 0.038 | 1.065 | 585 | | not run |
| ends 1.25, 0.8, aim 1.0 | 0.153 / 0.079 | 0.186 / 0.117 | 0.126 / 0.114 | 0.135 / 0.103 | 0.069 / 0.056 | 1.057 | 766 | | not run |
| ends 1.075, 0.685, aim 1.0 | 0.110 / 0.110 | 0.150 / 0.150 | 0.135 / 0.132 | 0.076 / 0.076 | 0.038 / 0.033 | 1.058 | 995 | | not run |
| ends 1.075, 0.685, aim 1.2 | 0.187 / 0.128 | 0.203 / 0.181 | 0.145 / 0.116 | 0.164 / 0.164 | 0.074 / 0.074 | 1.056 | 939 | | not run |
| ends 1.075, 0.685, aim 1.5 | 0.170 / 0.128 | 0.248 / 0.215 | 0.199 / 0.155 | 0.164 / 0.164 | 0.080 / 0.074 | 1.059 | 831 | | not run |
| weaker devices 3.2 and 2.0 um, ends 1.075, 0.685, aim 0.6 | 0.062 / 0.098 | 0.085 / 0.120 | 0.068 / 0.081 | 0.072 / 0.060 | 0.020 / 0.019 | 1.079 | 1043 | | not run |
| weaker devices 3.2 and 2.0 um, ends 1.25, 0.8, aim 0.6 | 0.087 / 0.084 | 0.092 / 0.063 | 0.092 / 0.088 | 0.099 / 0.082 | 0.031 / 0.031 | 1.065 | 813 | | not run |
| comparator 15 at three times, ends 1.4, 0.9, aim 0.9 | 0.144 / 0.116 | 0.150 / 0.109 | 0.127 / 0.074 | 0.117 / 0.098 | 0.076 / 0.075 | 1.063 | 805 | | not run |
| comparator 15 at three times, ends 1.5, 0.9, aim 0.9 | 0.133 / 0.107 | 0.146 / 0.106 | 0.126 / 0.081 | 0.122 / 0.095 | 0.075 / 0.075 | 1.057 | 738 | | 16.86 / 19.25 |
| comparator 15 at three times, ends 1.4, 0.8, aim 0.9 | 0.125 / 0.085 | 0.175 / 0.113 | 0.125 / 0.118 | 0.119 / 0.089 | 0.061 / 0.061 | 1.057 | 865 | | not run |

Two trades run through the table. With the ends at the lengths of commit adafcd9's table (1.075 and 0.685 um), the interior must be as short to track them, and the bank takes 831 to 1122 uA against about 730 uA that the power row leaves (1.6 mW at tt less the regulator's 131 uA and the bias's 29 uA). Its model SNDR falls as well, 19.01 dB at ss_cold, because comparator 15's PMOS grew in area for the 1.06 mV sigma budget (140 um wide against 125 um) and its NMOS in strength with it. Its transistors then trip on a crest 1.09 LSB past their transition and stay silent below, against 1.03 LSB before (the model bench's crest run, sample 1 at ss_cold), and the full-scale sine gives it about one. With longer ends the interior needs less current, and the end comparators miss more crests. At ends of 1.4 and 0.9 um the model's comparator 15 stays silent on crests 1.41 LSB past it at ss_cold, comparator 01 on troughs 1.34 LSB past it, and the model gives 16.92 dB at ss_cold and 18.95 dB at sf_hot. A raised aim saves current only by giving up the static goals. The current costs the crests as well: with comparators 01 and 15 of the earlier table put back beside the built interior, comparator 15 needs 1.11 LSB of crest at ss_cold against 1.03 LSB before, with the same devices, and the model gives 16.50 dB there. So shorter ends alone would not buy the SNDR back within the power row.

No candidate meets the static goals within 0.3 dB of the model's 21.90 and 22.21 dB. The one built is the candidate that meets them within the power row: ends of 1.4 and 0.9 um at an aim of 0.9. It is the only one whose bank stays within the power row and whose nominal INL at ss_cold is 0.10 LSB or less. The sndr row keeps its out_of_reach with the new best figure, and sndr_transistor and comparators_toggle are listed with theirs.

## Where the rows stand

After attempt 5 the bank has the tracking sizing (commit 5f8548a) and the regulator 2.6 nF of decap (commit e118334). From the CI run of commit a0ce1b3 (extracted bank, rest schematic):

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| Nominal transfer, INL / DNL (LSB) | 0.064 / 0.038 | 0.088 / 0.124 | 0.122 / 0.080 | 0.122 / 0.104 | 0.123 / 0.058 |
| inl row, worst of 8 samples (LSB) | 0.198 | 0.303 | 0.215 | 0.248 | 0.212 |
| dnl row, worst of 8 samples (LSB) | 0.205 | 0.305 | 0.151 | 0.219 | 0.185 |
| Transistor sine (dB) | 19.20 | 16.92 | 21.63 | 19.19 | 19.91 |
| Comparators that miss the sine | 0 | 2 | 0 | 1 | 0 |
| Aperture offsets, rms about the mean (ps) | 258 | 526 | 164 | 274 | 235 |
| Model SNDR, worst of 4 samples (dB) | 18.99 | 16.73 | 21.45 | 18.72 | 20.02 |

`make transfer_24` (24 samples, seed 7, commit 5f8548a) gives INL 0.283 LSB and DNL 0.381 LSB at worst at ss_cold, and 0.248 and 0.199 LSB at ff_hot. `make sigma CORNER=ss_cold` (100 samples, commit 5f8548a) gives 0.59 to 0.88 mV of trip-point sigma, against the 1.06 mV budget. The static rows are met at every corner with margin. The sndr, sndr_transistor, sndr_typical and comparators_toggle rows stay in signoff/pending with these figures, the price of tracking within the power row, and the transistor sine and comparators_toggle carry out_of_reach with the records in doc/attempts.
