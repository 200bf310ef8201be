clotiq bias_load: bias current into the LDO's input load, from a supply ramp

* avdd rises from 0 V within 1 us, with power-down released
vavdd avdd 0 pwl(0 0 1u {vdd})
xbias avdd 0 ibias_out 0 avdd bias
vibias ibias_out ibias 0

* the LDO's load on ibias: five diode units of its input mirror and the gates they drive.
* Those gates only load ibias, so their drains go to avdd.
xnb1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb5 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp avdd ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbsink avdd ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink avdd ibias 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1 nf=2 ad=4.06 as=8.12 pd=31.2 ps=45.8

* Gear integration, because trapezoidal ringing on the extracted capacitances
* made the ss_cold current wander from one time step to the next.
.option method=gear reltol=1e-4

.control
set num_threads=1
tran 10n 30u uic

* start: 4 us after the ramp ends; delivered: the settled current at the end
meas tran start find i(vibias) at=5u
let start_ua = start * 1e6
let ibias_ua = i(vibias)[length(i(vibias)) - 1] * 1e6
echo start_ua = $&start_ua
echo ibias_ua = $&ibias_ua
.endc

.end
