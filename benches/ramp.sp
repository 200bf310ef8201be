clotiq ramp: 256 clocks at 250 MS/s, whole converter
* vin from 50 ohm, 0.50 to 0.98 V over 256 clocks, which covers every
* corner's fifteen transitions with 2 LSB to spare (1.9 mV a sample)
* clock from a pulse source with 30 ps edges through a dvdd buffer
.include circuits/clotiq.spice
.include benches/clock_buffer.spice

.param period=4n
.param first_edge=42n
.param low=0.50
.param high=0.98

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 pwl(0 {low} {first_edge} {low} {first_edge + 256*period} {high})
rsource source vin 50

vclock clock_in 0 pulse(0 {dvdd} 2n 30p 30p {period/2 - 30p} {period})
xclock clock_in clk dvdd 0 clock_buffer
vreset reset_in 0 pwl(0 0 20n 0 20.03n {dvdd})
xreset reset_in rst_n dvdd 0 clock_buffer

vpd pd 0 0
xdut avdd dvdd 0 vin vref clk rst_n pd code0 code1 code2 code3 ready vrail clotiq

* The edge at first_edge + 4n*k samples vin_k, and its code is read at
* 4n*(k + 12), half a period after the output register takes it.
.control
save vin code0 code1 code2 code3 vrail xdut.t01 xdut.tb01 xdut.t15 xdut.tb15
tran 4n 1076n 0 0.1n
meas tran vrail_mean avg v(vrail) from=40n to=1070n

* rail from the first comparator's transition to the fifteenth's
let first_time = -1
let last_time = -1
let first_difference = v(xdut.t01) - v(xdut.tb01)
let last_difference = v(xdut.t15) - v(xdut.tb15)
meas tran first_time when first_difference=0 rise=1
meas tran last_time when last_difference=0 rise=1
if first_time > 0 & last_time > first_time
  meas tran vrail_low min v(vrail) from=$&first_time to=$&last_time
  meas tran vrail_high max v(vrail) from=$&first_time to=$&last_time
  let vrail_pp_mv = 1e3*(vrail_high - vrail_low)
  echo "vrail_pp_mv = $&vrail_pp_mv"
else
  echo "error: the ramp does not cross the first and fifteenth transitions in order"
end

linearize vin code0 code1 code2 code3
set wr_singlescale
set wr_vecnames
wrdata ramp.txt vin code0 code1 code2 code3
.endc
.end
