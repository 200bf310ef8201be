* Power-down level shifter from dvdd to avdd

.subckt pd_shifter pd pda pdab avdd dvdd vss

* input inverter on dvdd
xmpi pdb_low pd dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for an even swing
xmni pdb_low pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two gates

* pull-downs at dvdd swing
* They must win against the latch at dvdd = 1.71 V with avdd = 1.89 V.
xmn1 x pd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the bank's level shifter, wide enough to overpower the latch
xmn2 y pdb_low vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch on avdd
xmp1 x y avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, so pdab is valid from low avdd on a ramp, and long so either pull-down still wins
xmp2 y x avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters on avdd, x is low in power-down
xmpa pda x avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gates in bias and ldo, about 35 fF
xmna pda x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xmpb pdab y avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as pda
xmnb pdab y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pd_shifter
