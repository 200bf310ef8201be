clotiq pd_shifter_delay: pd to pda and pdab, both edges
* pd at dvdd swing with 100 ps edges. pda and pdab carry the gates of every
* switch they drive in bias and ldo, each device as drawn there with its
* drain and source on its own rail, and an estimate of the wiring to them.
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vpd pd 0 pwl(0 0 2n 0 2.1n {dvdd} 22n {dvdd} 22.1n 0)

xdut pd pda pdab avdd dvdd 0 pd_shifter

* pda: bias
xs0 avdd pda avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xoffn 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xoffk 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* pda: ldo
xoffib 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xpresetfw 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xoffrail 0 pda 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5
xwoff 0 pda 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xwen avdd pda avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5

* pdab: bias and ldo
xoffp avdd pdab avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xoffpb avdd pdab avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xwset avdd pdab avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* wiring to bias and ldo, estimate
cwire_pda pda 0 50f
cwire_pdab pdab 0 50f

.control
set num_threads=1
let half = @vdvdd[dc] / 2
let low = 0.1 * @vavdd[dc]
let high = 0.9 * @vavdd[dc]
tran 1p 40n

* pd rises at 2 ns and falls at 22 ns
meas tran pda_rise trig v(pd) val=$&half rise=1 targ v(pda) val=$&high rise=1
meas tran pdab_fall trig v(pd) val=$&half rise=1 targ v(pdab) val=$&low fall=1
meas tran pda_fall trig v(pd) val=$&half fall=1 targ v(pda) val=$&low fall=1
meas tran pdab_rise trig v(pd) val=$&half fall=1 targ v(pdab) val=$&high rise=1
let entry_ns = 1e9 * max(pda_rise, pdab_fall)
let exit_ns = 1e9 * max(pda_fall, pdab_rise)
let delay_ns = max(entry_ns, exit_ns)
print entry_ns exit_ns delay_ns
.endc
.end
