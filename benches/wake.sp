clotiq wake: bias and rail after 1 us and after 10 ms of power-down
* pd shifter, bias, LDO, bank and level shifters; vin at mid-scale from 50 ohm

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 0.700
rsource source vin 50
vpd pd 0 pwl(0 0 1u 0 1.01u {dvdd} 2.01u {dvdd} 2.02u 0)

xpd pd pda pdab avdd dvdd 0 pd_shifter
xbias avdd 0 ibias_out pda pdab bias
vibias ibias_out ibias 0
xldo avdd 0 vref ibias vrail vrail pda pdab ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15 dvdd 0 level_shifter_row

* Gear integration and a tenfold tighter reltol. At the defaults the steps
* taken while the regulator restarts move the settling time by up to 3 us.
* Against steps held to 10 ns it is within 0.2 us.
.option method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit
save pd vrail i(vibias)

* The rail is held to 1% of its 1.40 V target over a 40 us window after pd
* falls, as on the startup bench. The settling instant is interpolated between
* the last sample outside the band and the next one. A rail that never
* arrives is outside at the record's end, which gives the whole window, twice
* the 20 us limit.

* 1 us of power-down
* pd falls at 2.01 us, while the rail is still partly charged.
tran 20n 42.02u 0 200n
meas tran dvdd_level max v(pd)
meas tran release when v(pd)=dvdd_level/2 fall=1
meas tran pulse_rail_v find v(vrail) at=2.01u
let error = abs(v(vrail) - 1.40)
let last = vecmax((error gt 0.014)*vector(length(time)))
let settle = time[length(time) - 1]
if last lt length(time) - 1
  let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
end
let pulse_settle_us = max(settle - release, 0)*1e6
let pulse_bias_ua = i(vibias)[length(time) - 1]*1e6
echo pulse_settle_us = $&pulse_settle_us
echo pulse_bias_ua = $&pulse_bias_ua
set wr_singlescale
set wr_vecnames
wrdata wake_pulse.txt pd vrail i(vibias)

* 10 ms of power-down
* Nothing moves for most of it, so the step may grow to 20 us.
alter @vpd[pwl] = [ 0 0 1u 0 1.01u $&dvdd_level 10.01m $&dvdd_level 10.01001m 0 ]
tran 1u 10.05001m 0 20u
meas tran release when v(pd)=tran1.dvdd_level/2 fall=1
meas tran long_rail_v find v(vrail) at=10.01m
let error = abs(v(vrail) - 1.40)
let last = vecmax((error gt 0.014)*vector(length(time)))
let settle = time[length(time) - 1]
if last lt length(time) - 1
  let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
end
let long_settle_us = max(settle - release, 0)*1e6
let long_bias_ua = i(vibias)[length(time) - 1]*1e6
echo long_settle_us = $&long_settle_us
echo long_bias_ua = $&long_bias_ua
wrdata wake_long.txt pd vrail i(vibias)

let wake_bias_ua = min(tran1.pulse_bias_ua, long_bias_ua)
let wake_settle_us = max(tran1.pulse_settle_us, long_settle_us)
echo wake_bias_ua = $&wake_bias_ua
echo wake_settle_us = $&wake_settle_us
.endc

.end
