v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -130 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -100 0 0 {name=p3 lab=vrail}
C {devices/iopin.sym} -300 -70 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -90 0 0 {name=M2 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -90 0 0 {name=l_M2_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l_M2_t sig_type=std_logic lab=vrail}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l_M2_b sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l_M2_x sig_type=std_logic lab=vrail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 90 0 0 {name=M1 L=0.35 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.2600 ps=2.2600 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 90 0 0 {name=l_M1_g sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 60 0 0 {name=l_M1_t sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 120 0 0 {name=l_M1_b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 0 0 {name=l_M1_x sig_type=std_logic lab=vss}
T {tiq_gain: one of the three identical gain stages of every comparator} -300 200 0 0 0.3 0.3 {}
T {Equal widths at L = 0.35 um trip near vrail/2, since the narrow-width effect weakens the NMOS.} -300 225 0 0 0.3 0.3 {}
T {0.84 um drives the next stage, the t and tb wires and a level shifter in about 60 ps, and adds only 2 fF to net first.} -300 250 0 0 0.3 0.3 {}
