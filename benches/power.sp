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

* A second copy of the analog path, on its own avdd, holds vin at 0 V, where
* the bank draws only leakage. The difference of the two is the bank's share.
vavdd_idle avdd_idle 0 {vdd}
xidle_bias avdd_idle 0 idle_ibias bias
xidle_ldo avdd_idle 0 vref idle_ibias idle_vrail ldo
xidle_bank 0 idle_vrail 0 idle_t01 idle_t02 idle_t03 idle_t04 idle_t05 idle_t06 idle_t07 idle_t08 idle_t09 idle_t10 idle_t11 idle_t12 idle_t13 idle_t14 idle_t15
+ idle_tb01 idle_tb02 idle_tb03 idle_tb04 idle_tb05 idle_tb06 idle_tb07 idle_tb08 idle_tb09 idle_tb10 idle_tb11 idle_tb12 idle_tb13 idle_tb14 idle_tb15 tiq_bank
xidle_shift01 idle_t01 idle_tb01 idle_out01 dvdd 0 level_shifter
xidle_shift02 idle_t02 idle_tb02 idle_out02 dvdd 0 level_shifter
xidle_shift03 idle_t03 idle_tb03 idle_out03 dvdd 0 level_shifter
xidle_shift04 idle_t04 idle_tb04 idle_out04 dvdd 0 level_shifter
xidle_shift05 idle_t05 idle_tb05 idle_out05 dvdd 0 level_shifter
xidle_shift06 idle_t06 idle_tb06 idle_out06 dvdd 0 level_shifter
xidle_shift07 idle_t07 idle_tb07 idle_out07 dvdd 0 level_shifter
xidle_shift08 idle_t08 idle_tb08 idle_out08 dvdd 0 level_shifter
xidle_shift09 idle_t09 idle_tb09 idle_out09 dvdd 0 level_shifter
xidle_shift10 idle_t10 idle_tb10 idle_out10 dvdd 0 level_shifter
xidle_shift11 idle_t11 idle_tb11 idle_out11 dvdd 0 level_shifter
xidle_shift12 idle_t12 idle_tb12 idle_out12 dvdd 0 level_shifter
xidle_shift13 idle_t13 idle_tb13 idle_out13 dvdd 0 level_shifter
xidle_shift14 idle_t14 idle_tb14 idle_out14 dvdd 0 level_shifter
xidle_shift15 idle_t15 idle_tb15 idle_out15 dvdd 0 level_shifter

* The sine starts at 0 s and the LDO needs a few us to settle to its mean
* load. Power is read over ten whole input periods from 1 us on, where the
* rail's drift charges the decap by under 1% of the load (printed as
* decap_ua).
.control
save i(vavdd) i(vavdd_idle) vrail vin xdut.d01 xdut.d02 xdut.d03 xdut.d04 xdut.d05 xdut.d06 xdut.d07 xdut.d08 xdut.d09 xdut.d10 xdut.d11 xdut.d12 xdut.d13 xdut.d14 xdut.d15
let settle = 1u
let stop = settle + 10/(250e6*51/256)
tran 0.5n $&stop
meas tran avdd_current avg i(vavdd) from=$&settle to=$&stop
meas tran idle_current avg i(vavdd_idle) from=$&settle to=$&stop
meas tran vin_min min v(vin) from=$&settle to=$&stop
meas tran vin_max max v(vin) from=$&settle to=$&stop
meas tran vrail_min min v(vrail) from=$&settle to=$&stop
meas tran vrail_max max v(vrail) from=$&settle to=$&stop
let first_end = settle + 1/(250e6*51/256)
let last_start = stop - 1/(250e6*51/256)
meas tran vrail_start avg v(vrail) from=$&settle to=$&first_end
meas tran vrail_end avg v(vrail) from=$&last_start to=$&stop
let decap_ua = 100p*(vrail_end - vrail_start)/(last_start - settle)*1e6
echo "decap_ua = $&decap_ua"
let avdd_mw = -avdd_current*1.0e3*@vavdd[dc]
let idle_mw = -idle_current*1.0e3*@vavdd[dc]
let bank_mw = avdd_mw - idle_mw
echo "avdd_mw = $&avdd_mw"
echo "idle_mw = $&idle_mw"
echo "bank_share_mw = $&bank_mw"

linearize xdut.d01 xdut.d02 xdut.d03 xdut.d04 xdut.d05 xdut.d06 xdut.d07 xdut.d08 xdut.d09 xdut.d10 xdut.d11 xdut.d12 xdut.d13 xdut.d14 xdut.d15
set wr_singlescale
set wr_vecnames
wrdata power.txt xdut.d01 xdut.d02 xdut.d03 xdut.d04 xdut.d05 xdut.d06 xdut.d07 xdut.d08 xdut.d09 xdut.d10 xdut.d11 xdut.d12 xdut.d13 xdut.d14 xdut.d15
.endc
.end
