v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 -130 0 0 {name=p2 lab=vrail}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -300 -70 0 0 {name=p4 lab=t}
C {devices/opin.sym} -300 -40 0 0 {name=p5 lab=tb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -90 0 0 {name=M2 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l_M2_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l_M2_t sig_type=std_logic lab=vrail}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_M2_b sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l_M2_x sig_type=std_logic lab=vrail}
T {smallest input, trips near vrail/2} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 90 0 0 {name=M1 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.4200 ps=1.4200 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 90 0 0 {name=l_M1_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_M1_t sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l_M1_x sig_type=std_logic lab=vss}
T {smallest input, trips near vrail/2} 40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -90 0 0 {name=M4 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l_M4_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l_M4_t sig_type=std_logic lab=vrail}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l_M4_b sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l_M4_x sig_type=std_logic lab=vrail}
T {twice the second inverter} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 90 0 0 {name=M3 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 90 0 0 {name=l_M3_g sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 320 60 0 0 {name=l_M3_t sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 320 120 0 0 {name=l_M3_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 90 0 0 {name=l_M3_x sig_type=std_logic lab=vss}
T {twice the second inverter} 340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -90 0 0 {name=M6 L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.9400 ps=3.9400 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l_M6_g sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l_M6_t sig_type=std_logic lab=vrail}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l_M6_b sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l_M6_x sig_type=std_logic lab=vrail}
T {drives the t wire and a level shifter} 640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 90 0 0 {name=M5 L=0.35 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.9400 ps=3.9400 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 90 0 0 {name=l_M5_g sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 620 60 0 0 {name=l_M5_t sig_type=std_logic lab=t}
C {devices/lab_pin.sym} 620 120 0 0 {name=l_M5_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 90 0 0 {name=l_M5_x sig_type=std_logic lab=vss}
T {drives the t wire and a level shifter} 640 80 0 0 0.2 0.2 {}
T {tiq_gain: second to fourth inverters of every comparator} -300 200 0 0 0.3 0.3 {}
T {Equal widths at L = 0.35 um put the trip point near 0.70 V, because the narrow-width effect weakens the 0.42 um NMOS.} -300 225 0 0 0.3 0.3 {}
T {The second inverter is kept at the minimum width since its gate loads net first of the comparator.} -300 250 0 0 0.3 0.3 {}
