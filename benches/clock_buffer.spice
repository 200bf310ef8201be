* bench clock driver on dvdd

* Two inverters sized like a small standard-cell buffer, so the encoder
* sees a real edge of a few tens of ps rather than the source's.
.subckt clock_buffer in out dvdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
xp1 mid in dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.34 as=0.34 pd=3.12 ps=3.12
xp2 out mid dvdd dvdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.52 as=0.52 pd=4.52 ps=4.52
.ends clock_buffer
