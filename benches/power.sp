clotiq power: avdd power at 250 MS/s, full-scale sine near fs/5
* vin from 50 ohm at 51/256 of fs (49.8 MHz). The source amplitude makes up
* for the drop across 50 ohm into the bank's input, so vin is 0.700 V +/- 128 mV
* (printed as vin_min and vin_max).
* clock from a pulse source with 30 ps edges through a dvdd buffer
.include circuits/encoder_cosim.spice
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
vpd pd 0 0
xreset reset_in rst_n dvdd 0 clock_buffer

* ammeters
* The blocks of circuits/clotiq.spice are placed here one by one and wired as
* there, so that each block's supply pin gets a 0 V source to read its
* current. ngspice's .probe reaches only top-level instances. Keep the list
* below in step with circuits/clotiq.spice.
vpd_sense avdd avdd_pd 0
vbias_sense avdd avdd_bias 0
vldo_sense avdd avdd_ldo 0
vbank_sense vrail vrail_bank 0
vshifters_sense dvdd dvdd_shifters 0

* the converter
xpd pd pda pdab avdd_pd dvdd 0 pd_shifter
xbias avdd_bias 0 ibias pda pdab bias
xldo avdd_ldo 0 vref ibias vrail pda pdab ldo
xbank vin vrail_bank 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd_shifters 0 level_shifter_row
xencoder clk rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd 0 encoder_cosim

* The sine starts at 0 s and the LDO needs a few us to settle to its mean
* load. Power is read over ten whole input periods from 1 us on, where the
* rail's drift charges the 1.2 nF decap by under 1% of the load (printed as
* decap_ua).
.control
save i(vavdd) i(vpd_sense) i(vbias_sense) i(vldo_sense) i(vbank_sense) i(vshifters_sense) vrail vin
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
let decap_ua = 1.2n*(vrail_end - vrail_start)/(last_start - settle)*1e6
echo "decap_ua = $&decap_ua"
let avdd_mw = -avdd_current*1.0e3*@vavdd[dc]
echo "avdd_mw = $&avdd_mw"

* by block over the same window
* The LDO's figure is what it draws beyond the bank's own current, which
* passes through it, so the four avdd figures add up to avdd_mw.
meas tran pd_shifter_current avg i(vpd_sense) from=$&settle to=$&stop
meas tran bias_current avg i(vbias_sense) from=$&settle to=$&stop
meas tran ldo_current avg i(vldo_sense) from=$&settle to=$&stop
meas tran bank_current avg i(vbank_sense) from=$&settle to=$&stop
meas tran shifters_current avg i(vshifters_sense) from=$&settle to=$&stop
let pd_shifter_mw = pd_shifter_current*1.0e3*@vavdd[dc]
let bias_mw = bias_current*1.0e3*@vavdd[dc]
let ldo_mw = (ldo_current - bank_current)*1.0e3*@vavdd[dc]
let bank_mw = bank_current*1.0e3*@vavdd[dc]
let bank_rail_mw = bank_current*1.0e3*(vrail_start + vrail_end)/2
let shifters_mw = shifters_current*1.0e3*@vdvdd[dc]
echo "pd_shifter_mw = $&pd_shifter_mw"
echo "bias_mw = $&bias_mw"
echo "ldo_mw = $&ldo_mw"
echo "bank_mw = $&bank_mw"
echo "bank_rail_mw = $&bank_rail_mw"
echo "shifters_mw = $&shifters_mw"
.endc
.end
