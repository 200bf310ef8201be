* clotiq ldo: 1.40 V rail for the comparator bank

.subckt ldo avdd vss vref ibias vrail
xcore avdd vss vref ibias vrail vrail ldo_open
.ends ldo

* ldo_open has the rail split into the side that drives it (vrail: pass device,
* shunt, decap and the bank outside) and the side that senses it (rail_sense:
* sense device and divider). Every loop of the regulator crosses that cut, so
* ldo_loop breaks all of them there at once.
.subckt ldo_open avdd vss vref ibias vrail rail_sense

* bias mirror, 2 uA a unit
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit, low vdsat at 2 uA
xnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA pmos unit

* error amplifier, first stage
* The pair is pmos and the second stage nmos, so follow is held to vss and not
* to avdd. follow reaches the rail one to one through the shunt.
xptail tail pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 mirror fb tail avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16
xp2 stage1 vref tail avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16
xn1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier, second stage, 4 uA
xn3 follow stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times xn2, no offset
xpl1 follow pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl2 follow pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* The amplifier only sets the rail's dc level, so it is kept far slower than the
* shunt, and xcf keeps follow still against xsense's gate capacitance.
xcc stage1 zero sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF
xrz zero follow vss sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30k
xcf follow vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF

* shunt
* xsense is a common-gate stage from the rail into gain, xfollow buffers gain
* onto the wide shunt gate, and xshunt sinks what the bank leaves of the pass
* current. The loop's figure is gm(xsense) gm(xshunt) / C(gain), so gain sees
* only drains and the follower's gate; the buffer lets xshunt be wide enough
* for weak inversion. Below the loop's 10 to 21 MHz crossing the rail impedance
* is near 1/(gm(xsense) R(gain) gm(xshunt)), under 12 ohm at tt.
xsense gain follow rail_sense rail_sense sky130_fd_pr__pfet_01v8_lvt w=48 l=0.85 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ own well at the rail, weak inversion at 20 uA
xsink1 gain ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short, so gain's resistance damps the loop
xsink2 gain ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 gain ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfollow vss gain buffer buffer sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ own well, no body effect
xfsource buffer pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 40 uA, puts the follower's pole near 300 MHz

* level shift
* 4 uA through xshift lifts gain by 0.1 V above the shunt gate less one
* source-gate drop, which keeps xsink out of triode at sf_hot. xshiftc carries
* the signal past it above about 3 MHz.
xshift buffer shunt_gate vss sky130_fd_pr__res_high_po w=0.35 l=25 $ about 25k
xshiftc buffer shunt_gate sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, ten times the shunt gate
xshiftsink1 shunt_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshiftsink2 shunt_gate ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshunt vrail shunt_gate vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.35 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22 $ weak inversion near 300 uA

* shunt current servo
* xreplica copies the shunt's current at about 1/100, and drive settles where
* that copy equals one 2 uA unit. The pass device therefore carries the bank's
* mean current plus about 200 uA, and the shunt takes the bank's changes
* faster than the pass gate's capacitance lets the servo follow.
xreplica replica shunt_gate vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.35 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
xpd replica replica avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpm drive replica avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
xpass vrail drive avdd avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=48 ad=69.6 as=69.6 pd=500 ps=500 $ stays saturated at 1.71 V, low gds for rejection

* feedback divider, 20 uA
xrt1 rail_sense top_mid vss sky130_fd_pr__res_high_po w=1 l=50 $ four equal units for ratio 2
xrt2 top_mid fb vss sky130_fd_pr__res_high_po w=1 l=50
xrb1 fb bottom_mid vss sky130_fd_pr__res_high_po w=1 l=50
xrb2 bottom_mid vss vss sky130_fd_pr__res_high_po w=1 l=50

* decap
* 100 cells of 30 x 30 um, each with both MIM layers stacked over a MOS
* capacitor of six 30 x 4.5 um fingers, about 10 pF a cell and 1.0 nF in all
* (list written by a loop). The MOS capacitors are listed ten cells to an
* instance, which keeps ac runs short. vin reaches the rail through about 8 pF of the
* bank's pmos gates, so at 50 MHz, above the shunt's loop, the rail moves by
* that capacitive division and only more capacitance reduces it.
xmim001 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop001 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim002 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop002 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim003 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop003 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim004 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop004 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim005 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop005 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim006 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop006 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim007 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop007 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim008 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop008 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim009 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop009 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim010 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop010 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim011 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop011 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim012 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop012 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim013 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop013 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim014 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop014 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim015 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop015 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim016 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop016 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim017 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop017 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim018 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop018 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim019 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop019 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim020 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop020 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim021 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop021 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim022 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop022 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim023 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop023 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim024 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop024 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim025 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop025 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim026 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop026 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim027 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop027 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim028 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop028 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim029 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop029 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim030 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop030 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim031 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop031 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim032 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop032 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim033 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop033 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim034 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop034 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim035 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop035 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim036 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop036 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim037 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop037 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim038 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop038 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim039 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop039 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim040 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop040 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim041 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop041 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim042 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop042 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim043 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop043 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim044 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop044 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim045 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop045 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim046 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop046 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim047 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop047 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim048 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop048 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim049 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop049 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim050 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop050 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim051 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop051 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim052 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop052 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim053 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop053 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim054 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop054 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim055 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop055 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim056 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop056 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim057 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop057 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim058 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop058 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim059 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop059 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim060 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop060 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim061 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop061 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim062 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop062 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim063 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop063 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim064 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop064 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim065 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop065 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim066 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop066 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim067 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop067 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim068 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop068 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim069 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop069 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim070 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop070 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim071 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop071 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim072 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop072 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim073 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop073 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim074 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop074 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim075 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop075 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim076 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop076 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim077 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop077 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim078 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop078 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim079 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop079 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim080 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop080 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim081 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop081 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim082 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop082 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim083 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop083 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim084 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop084 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim085 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop085 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim086 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop086 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim087 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop087 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim088 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop088 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim089 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop089 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim090 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop090 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim091 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop091 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim092 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop092 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim093 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop093 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim094 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop094 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim095 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop095 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim096 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop096 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim097 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop097 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim098 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop098 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim099 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop099 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmim100 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmimtop100 vrail vss sky130_fd_pr__cap_mim_m3_2 w=30 l=30
xmos01 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos02 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos03 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos04 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos05 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos06 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos07 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos08 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos09 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98
xmos10 vss vrail vss vss sky130_fd_pr__nfet_01v8 w=1800 l=4.5 nf=60 ad=261 as=269.7 pd=1817.4 ps=1877.98

.ends ldo_open
