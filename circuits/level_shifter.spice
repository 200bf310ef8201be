* Level shifter from the 1.4 V rail to dvdd, one per comparator

.subckt level_shifter in inb out dvdd vss

* pull-downs, driven from 1.4 V; wide enough to overpower the latch at dvdd = 1.89 V
xmn1 x in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 y inb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled latch, kept weak so each pull-down wins at 1.4 V of gate drive
xmp1 x y dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 y x dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers
* In power-down the rail is near vss, so both pull-downs are off. Without
* these the low side of the latch floats up on leakage to mid-rail and the
* output inverter conducts from dvdd. Each turns on only after its own node
* has gone low, so it never fights a pull-down.
xmn4 x y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds against leakage
xmn5 y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter on dvdd, x is low when in is high
xmn3 out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 out x dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends level_shifter
