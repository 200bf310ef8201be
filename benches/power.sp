clotiq power: avdd power at 250 MS/s, full-scale sine near fs/5
* vin from 50 ohm at 51/256 of fs (49.8 MHz). The source amplitude makes up
* for the drop across 50 ohm into the bank's input, so vin is 0.700 V +/- 128 mV
* (printed as vin_min and vin_max).
* clock from a pulse source with 30 ps edges through a dvdd buffer
.include circuits/clotiq.spice
.include benches/clock_buffer.spice

.param period=4n
.param frequency={250e6*51/256}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 sin(0.700 0.1316 {frequency})
rsource source vin 50

vclock clock_in 0 pulse(0 {dvdd} 2n 30p 30p {period/2 - 30p} {period})
xclock clock_in clk dvdd 0 clock_buffer
vreset reset_in 0 pwl(0 0 20n 0 20.03n {dvdd})
xreset reset_in rst_n dvdd 0 clock_buffer

xdut avdd dvdd 0 vin vref clk rst_n code0 code1 code2 code3 vrail clotiq

* The sine starts at 0 s and the LDO needs a few us to settle to its mean
* load. Power is read over ten whole input periods from 1 us on, where the
* rail's drift charges the 1 nF decap by under 1% of the load (printed as
* decap_ua).
.control
save i(vavdd) vrail vin
let settle = 1u
let stop = settle + 10/(250e6*51/256)
tran 0.5n $&stop
meas tran avdd_current avg i(vavdd) from=$&settle to=$&stop
meas tran vin_min min v(vin) from=$&settle to=$&stop
meas tran vin_max max v(vin) from=$&settle to=$&stop
meas tran vrail_min min v(vrail) from=$&settle to=$&stop
meas tran vrail_max max v(vrail) from=$&settle to=$&stop
let first_end = settle + 1/(250e6*51/256)
let last_start = stop - 1/(250e6*51/256)
meas tran vrail_start avg v(vrail) from=$&settle to=$&first_end
meas tran vrail_end avg v(vrail) from=$&last_start to=$&stop
let decap_ua = 1n*(vrail_end - vrail_start)/(last_start - settle)*1e6
echo "decap_ua = $&decap_ua"
let avdd_mw = -avdd_current*1.0e3*@vavdd[dc]
echo "avdd_mw = $&avdd_mw"
.endc
.end
