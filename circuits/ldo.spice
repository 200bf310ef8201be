* clotiq ldo: 1.40 V rail for the comparator bank

* The decap is a cell of its own beside the core, so the benches can simulate
* the drawn core with the decap's three devices in place of its extracted array.
.subckt ldo avdd vss vref ibias vrail pda pdab
xcore avdd vss vref ibias vrail vrail pda pdab ldo_open
xdecap vrail vss ldo_decap
.ends ldo

* ldo_open has the rail split into the side that drives it (vrail: pass device,
* and the decap and the bank outside) and the side that senses it (rail_sense: sense
* device, cascode bias and divider). Both loops of the regulator cross that
* cut, so ldo_loop breaks them there at once.
.subckt ldo_open avdd vss vref ibias vrail rail_sense pda pdab

* bias mirror, 2 uA a unit
* The follower's source and the amplifier have a pmos diode each. drive swings
* with the bank and reaches pbias through xfsource's gate-drain capacitance, and
* the amplifier's load devices would carry that onto follow.
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit, low vdsat at 2 uA
xnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low overdrive, so xfsource stays saturated
xnpa pbias_amp ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one more 2 uA unit, for the amplifier's diode
xppa pbias_amp pbias_amp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA pmos unit

* error amplifier, first stage
* The pair is pmos and the second stage nmos, so follow is held to vss and not
* to avdd. follow sets the rail one to one through the sense device.
xptail tail pbias_amp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 mirror fb tail avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16
xp2 stage1 vref tail avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16
xn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier, second stage, 4 uA
xn3 follow stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xn2, no offset
xpl1 follow pbias_amp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 follow pbias_amp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* The amplifier sets the rail's dc level and adds its gain to the output
* stage's up to about 0.5 MHz. It must stay below the output stage's lowest
* crossing, and a faster one rings with the decap near 5 MHz. xcf holds follow
* still against xsense's gate capacitance. With the bank idle on fast devices
* at 85 C and 1.89 V the output stage has little gain left, and the amplifier
* crosses just above the rail's own pole. 7.2 pF keeps the margin there.
xcc1 stage1 zero sky130_fd_pr__cap_mim_m3_1 w=30 l=40 $ 7.2 pF in three
xcc2 stage1 zero sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xcc3 stage1 zero sky130_fd_pr__cap_mim_m3_1 w=30 l=40
xrz zero follow vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30k
xcf1 follow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF in two
xcf2 follow vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* output stage
* A flipped voltage follower. xsense, a common-gate stage from the rail, feeds
* its current through xcascode into gain, xfollow buffers gain onto the pass
* gate, and the pass device follows the bank. Above 1 MHz the loop's
* transconductance is A gm(xpass), with A set by gm(xsense) and R(xrgain) but
* cut by the output resistance of the short xsense and xcascode, and the decap
* holds the rail above its crossing.
* gain's resistance and capacitance make the pole nearest the crossing at the
* bank's peak, so every femtofarad on gain costs phase. The drawn core adds
* some 38 fF of wiring there (ldo_open as extracted by signoff), so xrgain is
* lower than the schematic alone needs. Narrower xcascode and xfollow take
* little off gain and move its dc level, which starves the cascode with the
* bank idle at ff_hot or the sink at sf_hot.
xsense sensed follow rail_sense rail_sense sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=8 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ own well at the rail, moderate inversion at about 50 uA at tt
xcascode gain cascode_gate sensed sensed sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=4 ad=6.96 as=10.44 pd=51.48 ps=77.22 $ keeps xsense's output resistance off gain
xcbdiode cascode_gate cascode_gate rail_sense rail_sense sky130_fd_pr__pfet_01v8_lvt w=5 l=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ weak diode: about 0.1 V more vds for xsense, whose output resistance sets A
xcbsink cascode_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink gain ibias vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=31.2 ps=45.8 $ sets xsense's current, small drain on gain
xfollow follow_drain gain shifted shifted sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=42.9 ps=63.6 $ own well, pole near 80 MHz on the pass gate

* cascode gate
* The weak diode holds cascode_gate only loosely, and gain's swing reached it
* through xcascode's gate-drain capacitance and the wiring beside gain, which
* took gain and phase from the loop near its crossing. xcbcap ties it to the
* rail at those frequencies.
xcbcap cascode_gate rail_sense sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* gain node load
* xrgain sets A above 1 MHz, together with the output resistance of the sink
* and the cascode, which is of the same order. xlag takes xrgain off below
* about 1 MHz, so there gain sees only the sink and the cascode, which holds
* the rail against the slow part of a ramp. xlag grows as xrgain shrinks, to
* keep that corner where it was at 125k.
xrgain gain lag vss sky130_fd_pr__res_high_po w=0.35 l=90 $ about 94k
xlag lag vss sky130_fd_pr__cap_mim_m3_1 w=30 l=13
xlagtop vss lag sky130_fd_pr__cap_mim_m3_2 w=30 l=13 $ reversed on the shared met4, as in the decap cell

* level shift
* The follower's current through xshift lifts drive 0.24 to 0.40 V above its
* source, which keeps gain between the sink's and the cascode's saturation from
* idle to 1.5 mA. With the bank idle at the fast corners (ff_hot, fs_cold and
* fast devices at 85 C with high passives) the cascode runs short, and A falls
* there. xshiftc, four times the pass gate, carries the signal past it.
xshift drive shifted vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ about 3.6k
xshiftc1 drive shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xshiftc2 drive shifted sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xshiftctop1 shifted drive sky130_fd_pr__cap_mim_m3_2 w=30 l=30 $ reversed on the shared met4
xshiftctop2 shifted drive sky130_fd_pr__cap_mim_m3_2 w=30 l=30
* xfsource must stay saturated with drive within 0.15 V of avdd, as it is with
* the bank idle on fast devices at 85 C and 1.89 V. Otherwise the shift shrinks
* there, gain rises until xsense runs out of vds, and A collapses.
xfsource drive pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=272 l=1 nf=34 ad=39.44 as=41.76 pd=299 ps=316.6 $ 68 uA, fingers as wide as xpp's

* power-down
* pbias and pbias_amp at avdd turn off the follower's source, the amplifier's
* tail and its second-stage load, and ibias at vss turns off every nmos that
* mirrors it.
* The pass gate goes to avdd. The follower would then still conduct from drive
* through xshift to vss, so a switch in its drain opens. Lifting gain instead
* would forward-bias xcascode's drain into its well, which sits at the rail.
* The pull-ups on pbias, pbias_amp and drive are lvt like the devices they
* turn off, so that they hold from low avdd when the supply ramps with pd high.
xoffpb pbias pdab avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges gates
xoffpba pbias_amp pdab avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xoffpb
xoffib ibias pda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only discharges gates, long for low leakage at ff_hot
xoffdr drive awake avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the pass gate and xshiftc, about 9 pF, within 0.1 us
xfswitch follow_drain awake vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 50 ohm, a few mV at the follower's 115 uA
xpresetfw follow pda vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xoffib, holds follow near its working point

* rail pull-down
* It is weak on purpose. At ff_hot the pass device leaks about 9 uA with its
* gate at avdd, and this device lets that leakage hold the rail near 0.35 V,
* where the pass device leaks about 1.3 uA less than with the rail at vss. It
* also leaves most of the decap's charge after a short pd pulse (1.21 V after
* 1 us at tt), which shortens that wake.
xoffrail vrail pda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 40k at ff_hot, a tail of 50 to 70 us on the rail

* wake order
* The bias takes about 0.2 us to start after pd falls. A follower reconnected
* at once pulls the pass gate low with nothing to lift it, and the rail
* overshoots to avdd. awake therefore stays low until the bias is up (xwbias), and
* waking keeps the memory of the power-down until awake has risen. xwcap ties
* waking to avdd, so a supply ramp sets it as a power-down does, and a power-up
* follows the same order and gets the same wake load. With waking held at vss
* instead, a 1 us ramp with the bank idle settled in 30.5 us at ss_cold.
xwset waking pdab avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges xwcap within some 20 ns at entry
xwclr waking awake clear vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only switches the clearing current
xwclrb clear ibias clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 25 nA with xwclrb2, under what a 100 us ramp puts into xwcap
xwclrb2 clear_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in series, as no nfet_01v8 bin is longer
xwcap waking avdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF to avdd, so a supply ramp sets waking as a power-down does
xwoff awake pda vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, holds awake low from low avdd
xwen enable pda avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cuts xwnorm whenever pd is high, even at low avdd
xwnorm awake waking enable avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so awake follows a supply ramp from low avdd
xwhold vss awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 fF, holds awake low while the bias starts
xwbias awake pbias_amp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so awake rises over about 0.15 us once pbias_amp is up

* wake load
* With the bank idle (vin at a supply or outside the full scale) an overshoot
* of the rail decays only through the sense branch and the divider, about
* 50 uA, and one wake at ss_cold took 21 us. The two devices below load the
* rail with about 130 uA while awake and waking are both high, which happens
* only after a wake or a supply ramp, and the load fades as xwclrb drains xwcap.
* A 100 us supply ramp puts about 30 nA into xwcap, more than xwclrb drains, so
* the load lasts until the amplifier has come back from the dropout at the top
* of the ramp, and fades over some 80 us after it.
xbleed1 vrail awake bleed vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with xbleed2 about 130 uA at 1.4 V
xbleed2 bleed waking vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
xpass vrail drive avdd avdd sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 nf=72 ad=104.4 as=107.3 pd=740.9 ps=761.5 $ saturated at 1.69 V and 1.875 mA at every corner

* feedback divider, 7 uA
xrt1 rail_sense top_mid vss sky130_fd_pr__res_high_po w=0.35 l=50 $ four equal units for ratio 2
xrt2 top_mid fb vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb1 fb bottom_mid vss sky130_fd_pr__res_high_po w=0.35 l=50
xrb2 bottom_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=50

.ends ldo_open


* decap
* About 2.6 nF from vrail to vss. vin reaches the rail through the bank's 11 pF
* of input capacitance, so above the loop's crossing only this capacitance holds
* the rail. The bank that tracks over temperature peaks at 1.8 mA at ff_hot,
* where the loop crosses highest: 2.1 nF gave 44.9 deg there on the schematic
* and 2.6 nF 48.8 deg (LDO note, With the bank that tracks).
*
* ldo_decap is an array of one unit: a single nfet gate of 99 x 15 um with both
* MIM layers over it. The lower MIM plate lies wholly inside the gate, so it
* straddles no diffusion, poly, li or met1 edge (capm.10), and the upper one is
* 1.2 um shorter to leave room for the lower plate's via3 at its ends. The two
* MIM layers share met4, which is the second terminal of cap_mim_m3_2 but the
* first of cap_mim_m3_1, so xmimtop is listed the other way round to put the
* rail on met4. Each device is listed once with m, because separate decap nfets
* took a quarter of every bench's run time.
.subckt ldo_decap vrail vss
xmim vrail vss sky130_fd_pr__cap_mim_m3_1 w=14.8 l=98.8 m=148
xmimtop vss vrail sky130_fd_pr__cap_mim_m3_2 w=14.8 l=97.6 m=148
xmos vss vrail vss vss sky130_fd_pr__nfet_01v8 w=99 l=15 m=148
.ends ldo_decap
