* clotiq ldo: 1.40 V rail for the comparator bank

.subckt ldo avdd vss vref ibias vrail

* bias mirror, 2 uA a unit
xnb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long unit, low vdsat at 2 uA
xnb2 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xntail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 1 uA a side
xrdeg1 tail src1 vss sky130_fd_pr__res_high_po w=0.35 l=60 $ 60k, cuts gm to about 10 uS
xrdeg2 tail src2 vss sky130_fd_pr__res_high_po w=0.35 l=60
xn1 mirror vref src1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16 $ wide lvt, tail headroom at ss_cold
xn2 stage1 fb src2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=18.58 ps=19.16
xp1 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load on avdd, so stage1 follows it
xp2 stage1 mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 20 uA
xp3 drive stage1 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=12.32 $ short, keeps stage1 capacitance low
xns1 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ten units, pass gate swings down to about 0.15 V
xns2 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns5 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns6 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns7 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns8 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns9 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns10 drive ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* Rz sets the loop's proportional gain (about gm1 x Rz) and Cc puts the zero near 250 kHz,
* below the light-load crossover. A low stage1 capacitance keeps the Rz, Cc and gate resonance damped.
xcc stage1 zero sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF
xrz zero drive vss sky130_fd_pr__res_high_po w=0.35 l=145 $ about 145k

* pass device
xpass vrail drive avdd avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=48 ad=69.6 as=69.6 pd=500 ps=500 $ stays saturated at 1.71 V, low gds for rejection

* feedback divider, 60 uA
xrt1 vrail top_mid vss sky130_fd_pr__res_high_po w=1 l=16.8 $ four equal units for ratio 2
xrt2 top_mid fb vss sky130_fd_pr__res_high_po w=1 l=16.8
xrb1 fb bottom_mid vss sky130_fd_pr__res_high_po w=1 l=16.8
xrb2 bottom_mid vss vss sky130_fd_pr__res_high_po w=1 l=16.8

* decap, 56 units of 30 x 30 um, about 102 pF (list written by a loop)
xdecap01 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap02 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap03 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap04 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap05 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap06 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap07 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap08 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap09 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap10 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap11 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap12 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap13 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap14 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap15 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap16 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap17 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap18 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap19 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap20 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap21 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap22 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap23 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap24 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap25 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap26 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap27 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap28 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap29 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap30 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap31 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap32 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap33 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap34 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap35 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap36 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap37 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap38 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap39 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap40 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap41 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap42 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap43 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap44 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap45 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap46 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap47 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap48 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap49 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap50 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap51 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap52 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap53 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap54 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap55 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap56 vrail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends ldo
