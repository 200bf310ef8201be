clotiq ldo response to an input step from 0 V to the bank's peak current

vavdd avdd 0 {vdd}
vvref vref 0 0.7
vvin vin_source 0 pwl(0 0 1 0)
rvin vin_source vin 50

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail 0 avdd ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

.control
set noaskquit
save v(vin) v(vrail) i(vavdd)

* peak-current input from a slow ramp
alter @vvin[pwl] = [ 0 0 2u 0 142u 1.4 ]
tran 100n 142u
let supply = -i(vavdd)
meas tran idle_current find supply at=1.9u
meas tran peak_current max supply
meas tran peak_rise find v(vin) when supply=peak_current*0.995 rise=1
meas tran peak_fall find v(vin) when supply=peak_current*0.995 fall=last
let vin_peak = (peak_rise + peak_fall)/2
let load_step_ua = (peak_current - idle_current)*1e6

* step at 2 us with a 1 ns edge
alter @vvin[pwl] = [ 0 0 2u 0 2.001u $&vin_peak ]
tran 5n 20u
let rail_before = v(vrail)[0]
let rail_final = v(vrail)[length(v(vrail)) - 1]
meas tran rail_low min v(vrail) from=2u to=20u
meas tran low_time when v(vrail)=rail_low+1e-4 fall=1 from=2u
meas tran rail_high max v(vrail) from=low_time to=20u
let rail_error = abs(v(vrail) - rail_final)
meas tran settled when rail_error=0.001 cross=last from=2u
let undershoot_mv = (rail_final - rail_low)*1e3
let overshoot_mv = (rail_high - rail_final)*1e3
let settle_us = (settled - 2u)*1e6
echo load_step_ua = $&tran1.load_step_ua
echo rail_before_v = $&rail_before
echo rail_final_v = $&rail_final
echo undershoot_mv = $&undershoot_mv
echo overshoot_mv = $&overshoot_mv
echo step_settle_us = $&settle_us
.endc

.end
