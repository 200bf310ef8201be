* clotiq bias: constant-gm beta multiplier, sources 10 uA from ibias

.subckt bias avdd vss ibias pda pdab

* pmos mirror
xp1 ngate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and long, fits 1.71 V with supply rejection
xp2 pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 ibias pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output copy to the ldo

* nmos pair, four units against one
xn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moderate inversion at 10 uA
xn2a pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d pgate ngate source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm-setting resistor, about 9k
xr1 source rmid vss sky130_fd_pr__res_high_po w=0.69 l=8.7 $ sets 10 uA at tt; 0.69 um is one of the widths the kit draws
xr2 rmid vss vss sky130_fd_pr__res_high_po w=0.69 l=8.7

* start-up
* kick sits high until the core conducts, and xs4 pulls the pmos gates down meanwhile.
* The pull-up is two long devices in series so that it costs well under 1 uA.
xs0 kick_top pda avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up in power-down, short beside the 40 um of xs1 and xs2
xs1 kick_mid vss kick_top avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
xs2 kick vss kick_mid avdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 kick ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of core current, overrides the pull-up
xs4 pgate kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only has to tip the loop

* power-down
* Both gates go to their off rails, and kick is held low so that xs4 does not
* fight the pgate pull-up. On release the pull-up lifts kick again and the core
* starts as it does from a supply ramp.
xoffp pgate pdab avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only charges the gates, long for low leakage at ff_hot
xoffn ngate pda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xoffp
xoffk kick pda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xoffp

.ends bias
