# LDO

The LDO makes the bank's 1.40 V rail (vrail) from the analog supply (avdd, 1.71 to 1.89 V). A pfet_01v8_lvt pass device (720/0.5) carries the bank's current, and a flipped-voltage-follower (FVF) output stage moves its gate so that it follows the bank from dc to its crossing, 9 to 15 MHz with the bank at its peak on commit 4e2bcee's circuit (Loops). Above the output stage's crossing, 2.6 nF of decap holds the rail. A two-stage Miller error amplifier compares half the rail with vref (0.700 V) through a res_high_po divider and sets the dc level to 2 x vref. Nothing in the regulator carries a standing current sized to the bank's swing. Its own current is 131 uA at tt, against 340 uA for the shunt regulator that it replaces (see Power).

Each figure in this note names its bench, corner and commit. The section Drawn core and its loop gives the circuit as it stands, on the drawn and extracted core. The other sections come from the schematic of the bias, LDO and level shifters with the bank as extracted by Magic (capacitance only), on the older circuits that they name. The circuit changed at commit daded56: xrgain 125k, a smaller lag capacitor, a 5/3 cascode-bias diode, 4.5 pF of Miller capacitance and twenty-one rows of decap (Failures, the rail on slow sines). The Rail rows, Slow sines and Power give that circuit with the bank of commit adafcd9. Commit e118334 adds five rows of decap (2.6 nF) for the bank that tracks over temperature (comparator dynamics note, attempt 5), and the section With the bank that tracks gives that pair; the Circuit table gives the circuit as it stands. The tables under Operating range and Loops and the Recorded runs come from commit 4e2bcee's circuit (52k, 3.6 pF of Miller capacitance, 1.2 nF), and were not run again on the new one.

The switches that turn the LDO off in power-down, the follower's drain switch among them, and the wake order and wake load that bring it back are described in the power-down note. With pd low none of them conducts, and the loop's margins moved by less than 0.1 degree and 0.1 dB at ff_hot and ss_cold when they were added (power-down note, Normal operation).

## Circuit

| Device | Size (um) | Current | Job |
|---|---|---|---|
| xpass | pfet_01v8_lvt 720/0.5, 72 fingers | bank plus 43 to 86 uA | pass device, saturated at 1.69 V and 1.875 mA |
| xsense | pfet_01v8_lvt 96/0.35, own well at the rail | 35 to 65 uA | common-gate sense device, source on the rail, gate on follow |
| xcascode | pfet_01v8_lvt 48/0.35 | as xsense | holds xsense's drain, so its output resistance does not load gain |
| xcbdiode, xcbsink | 5/3 diode on 2 uA | 2 uA | cascode gate about 0.1 V further below the rail than an 8/2 diode puts it, for xsense's drain voltage |
| xcbcap | 1.8 pF MIM from the cascode gate to the rail | | holds the cascode gate still against gain's swing near the loop's crossing |
| xsink | nfet_01v8 28/1 | as xsense | sets xsense's current |
| xrgain, xlag | res_high_po 94k, 1.6 pF MIM over MIM | | gain node load above about 1 MHz |
| xfollow | pfet_01v8_lvt 40/0.35, own well | 50 to 100 uA | source follower onto the pass gate |
| xshift, xshiftc | res_high_po 3.6k, 7.2 pF MIM | as xfollow | 0.24 to 0.40 V level shift, bypassed above a few MHz |
| xfsource | pfet_01v8_lvt 272/1, 34 fingers of 8 um | 68 uA nominal | follower's current, saturated with drive within 0.15 V of avdd |
| xpp, xppa | pfet_01v8_lvt diodes 8/1 and 4/2 | 2 uA each | pbias for xfsource alone, pbias_amp for the amplifier |
| error amplifier | pmos pair 16/1, nmos second stage | 2 + 4 uA | dc level, Miller 7.2 pF with 30k, 3.6 pF on follow |
| divider | four res_high_po 0.35/50 | 7 uA | ratio 2 |
| decap (ldo_decap) | 148 units, each both MIM layers over one nfet_01v8 gate of 99/15 | | 2.58 nF |

The currents of xfsource, xfollow and the shift are operating points of the schematic at the five corners and at fast devices, 85 C, 1.89 V with high passives, with the bank idle and near its peak, from a scratch deck run with `signoff sim --schematic` on the circuit of commit 70c9e36 that is not in the project. The other currents are from the older runs that the introduction names.

The decap is a cell of its own, ldo_decap, beside the core (ldo_open), and ldo joins the two. A unit stacks cap_mim_m3_1 and cap_mim_m3_2 over one nfet_01v8 gate of 99/15 um, and each lower plate lies wholly inside its gate, as rule capm.10 of the kit's older KLayout deck asks (core layout note, Decap). The netlist lists each of the three kit devices once with m=148, because signoff does not merge the extracted array's 444 devices and they would slow every bench. An earlier decap of 260 cells of 30 x 30 um over six 30 x 4.5 um fingers (2593 pF) broke that rule; the drawn array gives 2622.6 pF extracted at tt and the netlist 2578.4 pF.

## Drawn core and its loop

On the drawn core (ldo_open, extracted by Magic with capacitance only) gain carries about 38 fF of wiring, and gain's resistance and capacitance make the pole nearest the crossing at the bank's peak. Its two channel tracks are therefore joined by a short met3 jog over the output row, not by a trunk (core layout note, LDO).

The bank idle on fast devices at 85 C and 1.89 V is the other hard case. The pass device then carries only the regulator's own 58 uA or so, and drive sits 0.15 V below avdd. xfsource must stay saturated there, or the shift shrinks, gain rises until xsense runs out of drain voltage, and the output stage's gain collapses. Its fingers are mirrored from a diode of the same finger width (8/1) at low overdrive. The amplifier's tail and load take their own diode, pbias_amp, because drive reaches pbias through xfsource's gate-drain and wiring capacitance, and the amplifier's load would carry that onto follow. With the output stage weak, the amplifier crosses just above the rail's own pole, and 7.2 pF of Miller capacitance keeps its margin there.

| Corner | tt | ss_cold | ff_hot | sf_hot | fs_cold | ff, 85 C, high R and C, 1.71 V | the same at 1.89 V |
|---|---|---|---|---|---|---|---|
| ldo_loop, worst phase margin (deg) / gain margin (dB) | 53.8 / 18.5 | 55.8 / 23.5 | 52.3 / 17.4 | 53.7 / 21.9 | 50.6 / 17.2 | 49.6 / 15.1 | 51.6 / 16.1 |

The five corners are from the CI run of commit 70c9e36, and the two crossings are the corner crossings note's ff_rc_high and ff_rc_high_1v89 on the same circuit. In that CI run psrr_1meg is 28.5 dB at worst (sf_hot), psrr_100k 36.2 dB (ss_cold), rail_impedance 9.22 ohm (ss_cold) and rail_settle_idle 16.2 us (ss_cold). The larger Miller capacitance slows the rail's settling at ss_cold, where rail_settle_idle was 12.9 us before (CI run of commit 3ff7f5e). The tries that were not kept are in the design failures, Loop on the drawn core and Phase margin at fast devices with high passives.

## Loops

### Output stage

When the rail rises, xsense's source rises against its fixed gate, so its current into gain grows. The follower lifts the pass gate with gain, the pass device gives less current, and the rail falls back. Between 1 MHz and the non-dominant poles the loop gain is

    T(s) = A gm(xpass) / (s C),   A = gm(xsense) R(xrgain)

with C the decap plus the bank, so the loop crosses at f_u = A gm(xpass) / (2 pi C), and below f_u the rail impedance is about 1/(A gm(xpass)). A is about 30 (0.6 to 0.7 mS into 52k). The two poles above f_u are the gain node (52k against about 60 fF, near 50 MHz) and the pass gate (the follower's transconductance against 1.6 to 1.8 pF of gate at full load, near 80 MHz). The level shift's resistor is bypassed by four times the pass gate's capacitance, so it adds a pole-zero pair that almost cancels.

What moves is the pass device's gm. With the bank idle it carries only the regulator's own 43 to 86 uA and sits in weak inversion, and with the bank at its peak it is in moderate inversion, so the crossing moves about tenfold over the load range:

| Corner | bank idle: crossing, phase margin | bank at its peak: load, crossing, phase margin |
|---|---|---|
| tt | 2.2 MHz, 61.8 deg | 680 uA, 13.1 MHz, 65.1 deg |
| ss_cold | 1.9 MHz, 64.1 deg | 384 uA, 8.6 MHz, 70.0 deg |
| ff_hot | 0.55 MHz, 48.6 deg | 1169 uA, 14.7 MHz, 62.3 deg |
| sf_hot | 2.1 MHz, 61.3 deg | 681 uA, 10.7 MHz, 66.3 deg |
| fs_cold | 1.7 MHz, 62.3 deg | 810 uA, 14.1 MHz, 62.7 deg |

These are from ldo_loop at each corner. The rail impedance at mid-scale (the rail_impedance row) comes out at 9.6 to 14.5 ohm, highest at ss_cold, where the bank draws least. A shunt at a fixed current, as in the regulator this one replaces, has no such spread, but it pays for it with a standing current.

### Lag below 1 MHz

xrgain is ac-coupled through xlag, so below 0.85 MHz gain sees only xsink and the cascode, whose output resistance is several hundred kilohm. A grows about sixfold there, which holds the rail against the slow part of the bank's current on a full-scale ramp.

### Error amplifier

The amplifier drives follow, the sense device's gate. The output stage makes the rail follow follow one to one (plus xsense's source-gate drop), so the amplifier's loop is its own gain times the divider's 0.5. Its Miller capacitor was 3.6 pF on commit 4e2bcee's circuit, where it crossed near 0.5 MHz, and is 7.2 pF now (Drawn core and its loop).

The amplifier must stay below the output stage's lowest crossing. That is at ff_hot with the bank idle, where the pass gate is only 0.17 V below avdd and A falls several fold (see Operating range). With a 1.8 pF Miller capacitor the two loops crossed together near 0.8 MHz, and ldo_loop at ff_hot gave 34.4 deg there (commit e42fcb0). With 3.6 pF it gives 48.6 deg. The cost is rejection near 1 MHz, where the amplifier now adds less gain: psrr_1meg is 29.2 to 31.3 dB, and the sine bench's 1 MHz supply tone moves the rail more than before.

### Where the loops are broken

ldo_open splits the rail into the side that drives it (the pass device, the decap and the bank) and the side that senses it (xsense, the cascode's bias diode and the divider). Both loops cross that cut, so the loop-break probe in ldo_loop sees all of the regulator's feedback at once.

## Operating range

The pass gate sits 0.17 to 0.75 V below avdd, from ff_hot with the bank idle to ss_cold at 1.5 mA. The gain node follows it down by the follower's source-gate drop and the drop across xshift. It has to stay below the cascode's source less its saturation voltage and above xsink's saturation voltage (0.10 to 0.15 V). Both hold from idle to 1.5 mA at every corner but one. With the bank idle at ff_hot the gain node sits at 1.14 V, the cascode is out of saturation (0.11 V of vds against 0.21 V), and A falls several fold. The error amplifier's compensation allows for that, and the rail stays regulated.

We check the regulator over the load that the bank may draw once its comparators take the current freed here: the bank at tt is expected at 650 to 680 uA, and above 1 mA at ff_hot on a full-scale sine. ldo_load adds 1.5 mA to the idle bank at every corner:

| Corner | idle: pass current, gain node, cascode vds / vdsat, crossing, phase margin, peak impedance | 1.5 mA: gain node, xsink vds / vdsat, crossing, phase margin, peak impedance |
|---|---|---|
| tt | 54 uA, 0.74 V, 0.47 / 0.11 V, 2.2 MHz, 61.8 deg, 66 ohm at 1.3 MHz | 0.46 V, 0.46 / 0.11 V, 23.0 MHz, 50.1 deg, 6.8 ohm |
| ss_cold | 43 uA, 0.45 V, 0.76 / 0.07 V, 1.9 MHz, 64.1 deg, 74 ohm at 1.1 MHz | 0.18 V, 0.18 / 0.10 V, 17.1 MHz, 51.9 deg, 8.5 ohm |
| ff_hot | 86 uA, 1.14 V, 0.11 / 0.21 V, 0.60 MHz, 49.7 deg, 290 ohm at 0.46 MHz | 0.73 V, 0.73 / 0.15 V, 19.5 MHz, 55.0 deg, 7.7 ohm |
| sf_hot | 55 uA, 0.48 V, 0.70 / 0.11 V, 2.1 MHz, 61.3 deg, 69 ohm at 1.3 MHz | 0.18 V, 0.18 / 0.13 V, 11.9 MHz, 62.4 deg, 11.1 ohm |
| fs_cold | 58 uA, 1.06 V, 0.18 / 0.13 V, 1.7 MHz, 62.3 deg, 85 ohm at 1.1 MHz | 0.77 V, 0.77 / 0.10 V, 22.2 MHz, 49.4 deg, 7.2 ohm |

These come from `signoff sim mk/records.toml ldo_load --corner CORNER` at commit e7a8a4c, whose circuit is that of 4e2bcee. With avdd at 1.69 V and 1.875 mA more, the rail stays at 1.4007 to 1.4011 V and the pass device keeps 0.289 V of vds against a vdsat of 0.19 V (ss_cold) to 0.27 V (ff_hot).

With the bank idle the rail impedance peaks at 66 to 290 ohm below 1.5 MHz, because the pass device's gm is then small. The bank draws no current to move the rail there, and the rows that matter for conversion are read with the bank at mid-scale.

The pass device is 720/0.5 so that it stays saturated with avdd at 1.69 V and 1.875 mA (1.25 times 1.5 mA).

## Figures

### Rail rows

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| rail_impedance (ohm) | at most 16 | 6.23 | 8.56 | 6.11 | 7.58 | 6.13 | rail_impedance |
| ramp_vrail_pp (mV) | at most 5 | not run | 1.155 | 2.771 | not run | not run | ramp |
| psrr_100k (dB) | at least 30 | 43.66 | 40.15 | 46.40 | 41.71 | 44.24 | psrr |
| psrr_1meg (dB) | at least 20 | 33.98 | 32.56 | 34.32 | 31.99 | 34.37 | psrr |
| psrr_250meg (dB) | at least 20 | 74.81 | 80.17 | 71.15 | 75.38 | 73.21 | psrr |
| supply_shift (LSB) | at most 0.25 | not run | 0.0085 | 0.0000002 | not run | not run | supply |
| ldo_phase_margin (deg) | at least 45 | 55.48 | 63.47 | 49.86 | 60.36 | 52.83 | ldo_loop |
| ldo_gain_margin (dB) | at least 10 | 19.79 | 24.45 | 19.26 | 22.75 | 19.47 | ldo_loop |
| bias_startup (uA) | at least 5 | 9.60 | 7.30 | 14.26 | 10.73 | 9.20 | startup |
| rail_settle (us) | at most 20 | 4.12 | 6.65 | 2.04 | 4.78 | 4.83 | startup |

Each figure is from `signoff sim signoff/clotiq.toml BENCH --corner CORNER -j 1` on the circuit of commit daded56 (the runs were made at commit a0a3ba8, whose circuit is the same). A bench marked not run was not run on this circuit outside CI; CI's run gives every row at every corner, and the datasheet's table is made from it. vrail_pp comes from the whole converter's sine and is in the datasheet's table from CI's run. The larger decap holds the rail against the higher output-stage gain, so the rail settles later after power-up (4.1 us at tt, 2.8 us before) and at ff_hot the supply bench's trip points moved by 1.8e-7 LSB or less between its supply points.

### Slow sines

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Bench |
|---|---|---|---|---|---|---|---|
| rail_slow_sine (mV) | at most 5 | 3.408 | 3.004 | 4.82 | 3.914 | 3.863 | rail_slow_sine |

Each is `signoff sim signoff/clotiq.toml rail_slow_sine --corner CORNER -j 1` at commit daded56 (bank extracted by Magic, bias, regulator and level shifters from their schematics, no encoder). The bench drives a full-scale sine at 5/256 of fs (4.88 MHz) from 50 ohm with the 20 mV, 1 MHz tone on avdd, the case that moved the rail 5.51 mV at ff_hot and 5.31 mV at tt before. The larger gain resistor, the smaller lag capacitor and 21 rows of decap lower the rail impedance between 1 and 10 MHz, where the bank's current swing at these rates lands.

### Recorded runs

| Run | Corner | Figures |
|---|---|---|
| dropout | tt | rail 1.4008 V at 1.69 and 1.71 V, knee 1.428 V. With 1.25 times the bank's 520 uA peak, knee 1.435 V |
| dropout | ss_cold | rail 1.4008 V at 1.69 and 1.71 V, knee 1.444 V, and with 1.25 times 265 uA, knee 1.453 V |
| dropout | ff_hot | rail 1.4010 V at 1.69 and 1.71 V, knee 1.435 V, and with 1.25 times 938 uA, knee 1.444 V |
| dropout | sf_hot | rail 1.4011 V at 1.69 and 1.71 V, knee 1.470 V, and with 1.25 times 506 uA, knee 1.484 V |
| dropout | fs_cold | rail 1.4006 V at 1.69 and 1.71 V, knee 1.417 V, and with 1.25 times 651 uA, knee 1.421 V |
| ldo_step | ss_cold | 265 uA step in 1 ns: undershoot 6.32 mV, overshoot 0.09 mV, within 1 mV after 0.40 us |
| rail_ripple | tt | full-scale sine at 49.8 MHz 1.53 mV, at 4.88 MHz 3.20 mV. 1 us ramp over 0.50 to 0.98 V 3.57 mV. Recovery from over-range 165 ns (above) and 143 ns (below) |
| rail_ripple | ss_cold | 0.79 mV, 1.99 mV. Ramp 2.74 mV. Recovery 210 ns and 154 ns |
| rail_ripple | ff_hot | 2.79 mV, 5.51 mV. Ramp 5.43 mV. Recovery 75 ns and 185 ns |
| rail_ripple | sf_hot | 1.54 mV, 3.48 mV. Ramp 3.10 mV. Recovery 200 ns and 93 ns |
| rail_ripple | fs_cold | 1.84 mV, 3.98 mV. Ramp 4.83 mV. Recovery 120 ns and 229 ns |

Each is `signoff sim mk/records.toml BENCH --corner CORNER` at commit 4e2bcee, and rail_ripple at tt, ss_cold, sf_hot and fs_cold at 31ac023, whose circuit is the same (`make dropout` and `make rail_ripple` run the five corners in turn). The knee is the supply at which the rail has sagged 2 mV below its value at 1.89 V. With the shunt regulator, rail_ripple at ff_hot gave 5.95 mV on the 4.88 MHz sine. The new stage brings it to 5.51 mV, still above 5 mV, because the bank's current swing at 4.88 MHz falls on the rail impedance near its 7.8 MHz peak (9.7 ohm at ff_hot). Its 1 us ramp moves the rail 5.43 mV there. It has nearly the ramp bench's slope, but it reads the rail over the whole full scale, one LSB beyond the first and last transitions, where the ramp_vrail_pp row stops at the transitions (4.73 mV). Every other corner and stimulus stays within 4.83 mV.

### Power

The power bench at tt reads each block's supply current over ten input periods of a full-scale sine at 49.8 MHz (`signoff sim signoff/clotiq.toml power --corner tt -j 1` on the circuit of commit daded56, run at commit a0a3ba8).

| Block | Supply | Current | Power |
|---|---|---|---|
| tiq_bank, through the LDO | avdd | 473.6 uA | 0.852 mW |
| ldo, its own current | avdd | 130.8 uA | 0.235 mW |
| bias | avdd | 28.9 uA | 0.052 mW |
| avdd total | avdd | 633.3 uA | 1.140 mW (at most 1.6) |
| level shifters | dvdd | 19.3 uA | 0.035 mW |

The regulator's own current is what it was before commit daded56 (130.9 uA): the changes there are resistors, capacitors and a diode on 2 uA. The bank's current passes through the pass device, so the LDO's line holds only what it draws beyond the bank. The follower's current source and the sense branch take most of it. With the bank at 670 uA and the rest unchanged, the avdd total would be about 830 uA, or 1.49 mW.

### With the bank that tracks

The bank sized in attempt 5 of the comparator dynamics note draws 706.1 uA at tt on the power bench against 473.6 uA, and its peak in ldo_loop's sweep is 1.81 mA at ff_hot, over the 1.5 mA for which the stage was checked under Operating range. At its peak the output stage crosses higher, and with twenty-one rows the phase margin there is 44.94 deg at ff_hot, under the row's 45. Twenty-six rows (commit e118334) bring it back:

| Run | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| ldo_loop, 21 rows: worst phase margin (deg) / gain margin (dB) | not run | not run | 44.94 / 14.86 | not run | not run |
| ldo_loop, 26 rows | 52.59 / 17.84 | 62.00 / 23.12 | 46.06 / 16.68 | 60.46 / 23.67 | 49.04 / 16.89 |
| rail_slow_sine, 21 rows (mV) | 4.404 | 3.838 | 6.196 | 5.479 | 5.125 |
| rail_slow_sine, 26 rows (mV) | 4.338 | 3.672 | 6.184 | 5.202 | 5.075 |
| vrail_pp, whole converter's sine near fs/5, 26 rows (mV) | 2.37 | 2.32 | 2.92 | 2.76 | 2.51 |
| rail_impedance, 26 rows (ohm) | 4.81 | 6.39 | 4.77 | 6.42 | 4.79 |
| ramp_vrail_pp, 26 rows (mV) | 1.81 | 1.46 | 2.88 | 2.07 | 2.52 |
| startup, 26 rows: bias (uA) / rail settling (us) | 9.60 / 3.74 | 7.30 / 7.81 | 14.26 / 1.98 | 10.73 / 6.67 | 9.20 / 4.44 |
| psrr, 26 rows: 100 kHz / 1 MHz / 250 MHz (dB) | 43.80 / 34.14 / 74.68 | 40.11 / 32.57 / 78.67 | 46.78 / 34.72 / 71.73 | 40.79 / 31.08 / 73.95 | 44.59 / 34.73 / 73.77 |
| supply_shift, 26 rows (LSB) | 0.0002 | 0.0089 | below 0.0001 | 0.0056 | 0.0050 |

The 21-row runs are `signoff sim signoff/clotiq.toml BENCH --corner CORNER -j 1` at commit 5f8548a, and the 26-row runs are the CI run of commit a0ce1b3 (the same figures as `signoff sim` gave on a copy of commit 5f8548a with the five rows added, where that was run). At ff_hot with twenty-six rows the phase margin with the bank idle is 47.47 deg and at the bank's peak 48.77 deg; the worst, 46.06 deg, is at the point where the loop is broken with the rail at its regulated value. The power bench at commit 5f8548a (21 rows) gives an avdd total of 865.8 uA, 1.558 mW at tt, of which the regulator's own current is still 130.8 uA; the added decap draws no dc current, and CI's run gives the figure with 26 rows.

The rail on the slow sine grows with the bank's current swing, and rail_slow_sine misses at ff_hot, sf_hot and fs_cold. Three changes were tried at ff_hot on the 21-row circuit with the new bank (Failures, tracking costs the end comparators and the rail): xrgain at 150k with the lag corner kept, 5.86 mV and 41.6 deg; 26 rows, 6.18 mV and 46.06 deg; both, 5.85 mV and 45.71 deg. None reaches 5 mV, so the row is listed in signoff/pending with these figures; the regulator keeps 26 rows, which the phase margin needs.

## Limits

The regulator and its decap are drawn (core layout note). The closest rows are the phase margin at fast devices with high passives at 1.71 V (49.6 deg, Drawn core and its loop), the rail's settling after a slow supply ramp with the bank idle (16.2 us at ss_cold against 20 us) and the slow-sine rail, which misses at every corner (signoff/pending). Before commit daded56 the whole converter's sine at 4.9 MHz (5 periods in 256 samples) with the 20 mV, 1 MHz tone on avdd moved the rail 5.31 mV at tt (`make sine_frequencies` at commit 75c5153, extracted bank, rest schematic), and the rail_ripple bench's 4.88 MHz sine 5.51 mV at ff_hot. The rail_slow_sine row holds that case at every corner, on the regulator with the bank. The Rail rows and Slow sines above have the bank of commit adafcd9 (comparator dynamics note, attempts 1 to 4).
