# Power-down

When pd is high the converter's analog part is off. The beta multiplier stops, the LDO's amplifier and output stage lose their bias, the pass gate goes to avdd and the rail is pulled towards vss. At the five corners of the project's runs the rail then ends within 13 mV of vss, or near 0.35 V at ff_hot, and the bank and the level shifters hold no state and draw almost nothing. With fs devices at 85 C, a pairing that none of those corners has, leakage holds the rail well above vss, so the bank is partly powered and the converter draws more from avdd and dvdd in power-down than at those corners. When pd falls the bias starts again through its own start-up branch and the LDO brings the rail back as it does after a supply ramp. The encoder holds code at 0 and ready low until the rail has settled (see The encoder and ready).

pd arrives at dvdd swing. A small shifter (pd_shifter) turns it into pda, high in power-down, and its complement pdab, both at avdd swing, because dvdd may sit above or below avdd. Every switch in bias and ldo is driven from these two nets.

## Ports

| Cell | Ports |
|---|---|
| pd_shifter | pd pda pdab avdd dvdd vss |
| bias | avdd vss ibias pda pdab |
| ldo | avdd vss vref ibias vrail pda pdab |
| ldo_open | avdd vss vref ibias vrail rail_sense pda pdab |

| Net | Swing | Meaning |
|---|---|---|
| pd | dvdd | power-down request, high to power down |
| pda | avdd | pd on avdd, high in power-down |
| pdab | avdd | complement of pda |

A bench that instantiates bias or ldo directly ties pda to vss and pdab to avdd. The top netlist and the power bench place pd_shifter, and every converter bench drives pd low.

## Normal operation

With pd low the switches that turn blocks off do not conduct. Two additions sit in a signal path. xfswitch, a 10 um nmos in series with the follower's drain, drops a few millivolts at the follower's current where the follower's drain used to meet vss, so the output stage sees almost nothing of it. The keepers in each level shifter (see below) add capacitance to the latch, and the aperture bench at tt shows it: every falling delay grows by 33 ps and every rising delay by 3 ps, and aperture_rms goes from 257.9 to 260.1 ps. The checks below compare main at commit f97fa94 with commit f08ca2b (extracted bank, rest schematic, `signoff sim signoff/clotiq.toml BENCH --corner CORNER`).

| Bench, corner | Figure | f97fa94 | f08ca2b |
|---|---|---|---|
| ldo_loop, ff_hot | phase_margin_deg | 46.059 | 46.086 |
| ldo_loop, ff_hot | gain_margin_db | 16.681 | 16.752 |
| ldo_loop, ss_cold | phase_margin_deg | 62.002 | 62.053 |
| ldo_loop, ss_cold | gain_margin_db | 23.116 | 23.178 |
| rail_impedance, tt | z_peak_ohm | 4.811 | 4.8136 |
| rail_slow_sine, ff_hot | vrail_pp_mv | 6.175 | 6.185 |
| startup, ss_cold | bias_ua | 7.2956 | 7.2701 |
| startup, ss_cold | settle_us | 7.7569 | 7.8094 |
| startup, ff_hot | bias_ua | 14.255 | 14.255 |
| startup, ff_hot | settle_us | 1.9777 | 1.951 |
| psrr, tt | rejection_100k_db, 1meg, 250meg | 43.802, 34.14, 74.681 | 43.801, 34.143, 74.863 |
| transfer, ss_cold, nominal | dnl_lsb, inl_lsb | 0.12389, 0.088496 | 0.12389, 0.088496 |

The startup bias figure at ss_cold is the lower of its two ramps. After the fast ramp the current settles a few tens of nanoamps away from the slow ramp's 7.2956 uA, above it on f97fa94 (7.3144 uA) and below it now (7.2701 uA). Note that the transfer bench's mismatch samples are drawn afresh, because the new devices take their own place in the draw. At ss_cold the worst of the 8 samples moves from 0.282 to 0.307 LSB of DNL and from 0.269 to 0.238 LSB of INL.

## Entering power-down

pd rising does the following at once.

- In bias, pgate goes to avdd and ngate to vss. kick is held at vss, so xs4 cannot fight the pgate pull-up, and xs0 opens the start-up pull-up so that it carries no current.
- In ldo, pbias and pbias_amp go to avdd, which turns off the follower's source (xfsource), the amplifier's tail and its second-stage load. ibias goes to vss, which turns off every nmos that mirrors it. follow is held at vref.
- The pass gate (drive) goes to avdd, and xfswitch opens the follower's drain. Without that switch the follower would conduct 0.15 to 0.3 mA from drive through xshift to vss. Lifting its gate instead would forward-bias xcascode's drain into its well, which sits at the rail.
- xoffrail pulls the rail towards vss. At tt the bank and xoffrail take it from 1.40 V to 0.93 V in 20 us and to 0.50 V in 100 us, and the last part decays with a time constant of 50 to 70 us.

Every path from avdd in power-down, and what cuts it:

| Path from avdd | Cut by |
|---|---|
| bias mirror xp1, xp2, xp3 | pgate at avdd (xoffp) and ngate at vss (xoffn) |
| bias start-up pull-up xs1, xs2 | xs0 open (gate on pda) |
| start-up pull-down xs4 against the pgate pull-up | kick at vss (xoffk) |
| xpp diode, fed by xnp | ibias at vss (xoffib) |
| amplifier tail xptail and second-stage load xpl1, xpl2 | pbias_amp at avdd (xoffpba) |
| follower source xfsource | pbias at avdd (xoffpb), and drive at avdd leaves it no voltage |
| follower from drive through xshift to vss | xfswitch open |
| pass device xpass | drive at avdd (xoffdr), leaving subthreshold leakage |
| pass leakage into the rail, then the bank, divider and xoffrail | not cut, see below |
| xoffdr, xoffpb, xoffp themselves | they only reach gates and drive, which have no path to vss |
| pd_shifter | complementary outputs, no static path |

The level shifters sit on dvdd, not avdd, but they are listed here because power-down first broke them. With the rail at vss both inputs of a shifter are low, and the low side of its latch floated up on leakage until the output inverter conducted. Each shifter now has two minimum keepers that turn its latch into a full one (Design failures, Level shifters in power-down).

The pass device cannot be cut without a switch in series with the rail, which would cost headroom. With its gate at avdd it leaks about 9 uA at ff_hot and far less at the other four corners of the project's runs, and the rail does not fall with fs devices at 85 C (see the opening paragraph). xoffrail is weak on purpose (0.42/5), so at ff_hot that leakage holds the rail near 0.35 V, where the pass device leaks about 1.3 uA less than with the rail at vss. At the other corners the leakage is small and the rail ends within 13 mV of vss. The same weak pull-down leaves the rail at 1.07 to 1.30 V after a 1 us pd pulse, which shortens that wake.

## Waking

On pd falling the bias start-up re-arms and the core starts as it does on a supply ramp, about 0.2 us later. The LDO must not reconnect its follower before that. A follower reconnected at once pulls the pass gate low with neither xfsource nor the sense path alive, and the rail overshot to avdd. With the bank idle the overshoot then took 27 us to decay.

Two nodes order the wake. awake drives xfswitch and xoffdr. It is held low in power-down (xwoff) and rises after pd falls only once pbias_amp is up (xwbias), so the follower returns when its source and sink are biased. waking remembers the power-down. It is set high by pdab in power-down, cut off from awake's normal pull-up, and cleared only after awake has risen. Its capacitor (xwcap) goes to avdd, so a supply ramp with pd low sets waking as a power-down does, and a power-up follows the same order with the same wake load. With that capacitor to vss, waking stayed low on a ramp and xwnorm lifted awake with avdd, and a 1 us ramp with the bank idle (vin at 0 V) settled in 27.4 us at tt and 30.5 us at ss_cold (Design failures, Start-up with the bank idle). The pull-ups that act in power-down (xoffpb, xoffpba, xoffdr, the shifter's latch) and xwoff are lvt, so they already hold when avdd ramps with pd high.

While awake and waking are both high, which happens only after a wake or a supply ramp, xbleed1 and xbleed2 load the rail with about 130 uA. With the bank idle (vin at a supply or outside the full scale) an overshoot otherwise decays only through the sense branch and the divider, about 50 uA, and one wake took 21 us at ss_cold. The load fades as xwclrb and xwclrb2 drain waking's capacitor with about 25 nA, over some 80 us and slowly enough for the loop to follow. A 100 us supply ramp puts about 30 nA into that capacitor, more than is drained, so after a slow ramp the load is still there when the amplifier comes back from dropout at the top of the ramp.

## The encoder and ready

pd reaches the encoder at dvdd swing. It clears the thermometer register, the output register and the wake counter at once, without the clock, as rst_n does, and only its release passes through the two-flop synchroniser. After the release a 13-bit LFSR counts the clock, and ready rises on the 8192nd rising edge of clk after pd falls or rst_n rises, 32.8 us at 250 MS/s. code is held at 0 while ready is low, and with the clock stopped ready stays low. The count leaves the rail's wake (at most 20 us) room at every corner.

| Port | Direction | Meaning |
|---|---|---|
| pd | input | power-down, high to power down, asynchronous to clk |
| ready | output | high once the count after the last release of pd or rst_n is done |

tb/encoder_powerdown.sv checks the count exactly after a pd pulse and after a reset, a pd pulse shorter than a clock, a pd pulse with the clock stopped and restarted 2 us later, pd rising while ready is high, and reset with pd high and low.

The converter's SPICE view of the encoder (circuits/encoder_cosim.spice) is built with the count at 4 clocks instead of 8192, so that the converter benches, which run about a microsecond, convert from their start. The wake_codes bench runs the RTL's own count. It places the converter's blocks as the top netlist does and clocks the encoder from a digital source at 250 MHz, because 16384 edges through the analog clock buffer would take about half an hour a corner (Design failures, A whole-converter wake through the analog clock). It runs two power-downs of 4 us, the first with the clock running and the second with the clock stopped from before pd rises to 2 us after it falls. Each time, once ready rises, vin ramps from 0.50 to 0.98 V in 128 clocks, and the bench counts codes other than 0 before ready, ramp samples that step down or skip a code, and missing codes. It also reads the avdd current over the last microsecond of the first power-down, with the clock running.

## New devices

| Device | Cell | Size (um) | Job |
|---|---|---|---|
| xmpi, xmni | pd_shifter | pfet 0.84/0.15, nfet 0.42/0.15 | pd inverted on dvdd |
| xmn1, xmn2 | pd_shifter | nfet 1/0.15 | pull-downs at dvdd swing |
| xmp1, xmp2 | pd_shifter | pfet lvt 0.42/0.35 | latch on avdd, valid from low avdd |
| xmpa, xmna, xmpb, xmnb | pd_shifter | pfet 2/0.15, nfet 1/0.15 | pda and pdab drivers |
| xs0 | bias | pfet 0.42/0.5 | opens the start-up pull-up |
| xoffp, xoffn, xoffk | bias | 0.42/0.5 | pgate to avdd, ngate and kick to vss |
| xoffpb, xoffpba | ldo | pfet lvt 0.42/0.5 | pbias and pbias_amp to avdd |
| xoffib | ldo | nfet 0.42/0.5 | ibias to vss |
| xpresetfw | ldo | nfet 0.42/0.5 | follow to vref |
| xoffdr | ldo | pfet lvt 4/0.35 | pass gate to avdd |
| xfswitch | ldo | nfet 10/0.15 | follower's drain switch, about 50 ohm |
| xoffrail | ldo | nfet 0.42/5 | weak rail pull-down |
| xwset, xwclr, xwclrb, xwclrb2, xwcap | ldo | pfet 1/0.15, nfet 0.42/0.5, two nfets 0.42/16 in series, MIM 30 x 30 | waking, set in power-down, cleared at about 25 nA |
| xwoff, xwen, xwnorm, xwhold, xwbias | ldo | nfet lvt 1/0.15, pfet lvt 0.42/0.5 twice, nfet 2/2, pfet lvt 0.42/2 | awake |
| xbleed1, xbleed2 | ldo | nfet 2/1 | wake load |
| xmn4, xmn5 | level_shifter | nfet 0.42/0.15 | latch keepers |

## Figures

The benches are plain ngspice decks on pd_shifter, bias, ldo, tiq_bank and fifteen level shifters, with no encoder, and each runs in sign-off at every corner. Each figure below is from the CI run of commit a78b748 (extracted bank, rest schematic), and the same benches on the circuit of commit f08ca2b, before waking's capacitor went to avdd, gave the same figures to the digits shown.

The project's rows hold the power-down current to 1 uA at tt and 10 uA at every corner (pd_current_typical, pd_current, pd_current_input), the bias current at the end of the wake window to at least 5 uA, and the rail to within 1% of 1.40 V at most 20 us after pd falls (wake_bias, wake_settle and their _modes, _converting and _input rows). wake_codes, on the whole converter, must give no code error (The encoder and ready), and it gives none at any corner.

| Bench | Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| powerdown | pd_current_ua | 0.0375 | 0.00025 | 9.24 | 0.0492 | 0.443 |
| powerdown | pd_dvdd_current_ua | 0.00057 | 0.00013 | 0.223 | 0.0021 | 0.0017 |
| powerdown | pd_rail_v | 0.0014 | 0.0008 | 0.346 | 0.0033 | 0.0125 |
| powerdown | shifter_static_na | 4.4 | 0.027 | 460 | 4.6 | 92 |
| wake | wake_bias_ua | 9.60 | 7.30 | 14.26 | 10.74 | 9.20 |
| wake | wake_settle_us | 2.66 | 4.24 | 2.00 | 3.79 | 2.73 |
| wake | pulse_settle_us (1 us of power-down) | 1.93 | 2.40 | 1.55 | 2.20 | 1.97 |
| wake | long_settle_us (10 ms of power-down) | 2.66 | 4.24 | 2.00 | 3.79 | 2.73 |
| wake | pulse_rail_v (rail as pd falls) | 1.206 | 1.305 | 1.067 | 1.232 | 1.160 |
| pd_modes | converting_settle_us | 2.04 | 2.62 | 1.59 | 2.37 | 2.04 |
| pd_modes | ramp_settle_us | 1.63 | 3.51 | 1.62 | 2.63 | 2.02 |
| pd_input | input_pd_current_ua | 0.0375 | 0.00026 | 9.29 | 0.0492 | 0.443 |
| pd_input | input_settle_us | 5.42 | 8.97 | 8.26 | 11.53 | 3.10 |

converting_bias_ua, ramp_bias_ua and input_bias_ua equal wake_bias_ua at every corner. shifter_static_na is the supply current of two pd_shifters alone, one with avdd at 1.89 V and dvdd at 1.71 V and one the other way round, in either state, and it is leakage. shifter_swing, the outputs' worst high level less their worst low level over avdd, is 1 at every corner (0.99997 at ff_hot), so both outputs reach their rails in both supply orders. While pd is held through a supply ramp the rail stays below 10 mV, except at ff_hot, where the pass device's leakage takes it to 72 mV after the 1 us ramp and 268 mV after the 100 us ramp. The worst case of pd_input is vin at 0 V or at avdd, where the bank is idle.

The run times below were taken on the circuit of commit f08ca2b, one run at a time. wake_codes takes about a minute a corner (`signoff sim` at tt, ss_cold and ff_hot, 55 to 59 s).

| Bench | CPU seconds a run, by corner (tt, ss_cold, ff_hot, sf_hot, fs_cold) |
|---|---|
| powerdown | 6.6, 6.9, 7.2, 6.2, 7.6 |
| wake | 23, 22, 27, 22, 30 |
| pd_modes | 45, 45, 57, 50, 56 |
| pd_input | 29, 35, 32, 33, 28 |

The wake benches tighten reltol tenfold. At the default the steps taken while the regulator restarts moved one settling time by up to 3 us, and in one run the floating awake latch flipped within a single step (Design failures, Wake settling read from coarse steps).

## What each bench does

- powerdown starts from the powered operating point with vin at mid-scale, raises pd at 1 us and averages the avdd current from 600 to 700 us. The rail is the slowest node, with a tail of 50 to 70 us through xoffrail, and it is within 1 mV of its final value by 600 us at every corner.
- wake raises pd at 1 us and drops it after 1 us, and again after 10 ms in a second run whose step may grow to 20 us while nothing moves. Each case reads the bias current through a 0 V source on ibias at the end of a 40 us window and the rail's last exit from the 1% band, as the startup bench does. A rail that never arrives is outside the band at the end of the window and fails.
- pd_modes raises pd during a sine at 5/256 of fs over 0.50 to 0.98 V, which covers every corner's full scale, and holds it for 5 us. The sine stops after its fourth period, once the bank is off, because the bank costs about 8 CPU seconds a microsecond while vin moves. Then it ramps avdd from 0 in 1 us and in 100 us with pd high and drops pd 10 us after each ramp.
- pd_input holds vin at 0.50 V, 0.98 V, 0 V and avdd through entry, 700 us of power-down and the wake, and reports the power-down current and the wake for each.

## Attempts

Two limits were missed on the way and then met.

| Limit | Circuit | Figure |
|---|---|---|
| pd current, 10 uA | rail pull-down 1/1, rail held near vss | 10.156 uA at ff_hot, 10.184 uA once the wake order was in |
| pd current, 10 uA | rail pull-down 0.42/5, rail at 0.35 V | 8.90 uA at ff_hot, 9.24 uA with the lvt switches |
| wake settling, 20 us, vin at 0 V or avdd | follower reconnected at once | 22.8 to 30.8 us at every corner |
| same | awake waits for pbias, follow held at vss | 11.6 us at tt |
| same | awake waits for pbias, follow floating | 7.9 us at tt |
| same | awake waits for pbias, follow held at vref | 21.4 us at ss_cold, 19.7 us at sf_hot |
| same | as above with the wake load | 11.5 us at sf_hot, the worst corner |

The first three wake rows ran at the default reltol. Holding follow at vref until waking cleared was also tried and made tt worse (11.8 us), so it was dropped.

## Planted fault

tests/faults/pd_startup_cut.patch ties xs0's gate to avdd, so the start-up pull-up never conducts and kick stays low after pd falls. It is a [[fault]] aimed at wake_bias, and sign-off's fault check caught it in the run of .ci/run on a scratch clone of commit a78b748, and it is now judged by signoff sim of the wake bench on the schematics at tt (signoff/clotiq.toml, planted faults). On a copy of the tree of commit f08ca2b with the patch applied, the wake bench gave these figures.

| Corner | wake_bias_ua | pulse_settle_us | Caught |
|---|---|---|---|
| tt | 8.6e-6 | 40.0, the whole window | yes |
| ss_cold | 1.7e-6 | 40.0 | yes |
| ff_hot | 14.26 | 13.4 | no, the core starts on its own leakage |
| sf_hot | 2.5e-5 | 40.0 | yes |
| fs_cold | 5.4e-5 | 40.0 | yes |

The start-up fault of the startup bench (bias_startup_gate.patch) still applies to the new bias and is still caught at tt (0.0013 uA) and ss_cold (8.3e-6 uA), while at ff_hot, sf_hot and fs_cold the core starts unaided, as before.
