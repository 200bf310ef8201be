clotiq pd_modes: power-down entered while converting, and held through supply ramps
* pd shifter, bias, LDO, bank and level shifters; vin from 50 ohm

vavdd avdd 0 pwl(0 {vdd} 1 {vdd})
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vlevel level 0 0.740
vsine sine level sin(0 0.240 4.8828125meg 0 0 0)
vstop source sine sin(0 -0.240 4.8828125meg 0.8192u 0 0)
rsource source vin 50
vpd pd 0 pwl(0 0 0.4096u 0 0.4196u {dvdd} 5.4096u {dvdd} 5.4196u 0)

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
save avdd pd vrail i(vibias) i(vavdd)

* Each case is judged as the wake bench judges its own: the bias current at
* the end of a 40 us window after pd falls, and the rail's last exit from 1%
* of its 1.40 V target in that window, interpolated between samples.

* entry while converting
* vin is a sine at 5/256 of fs over 0.50 to 0.98 V, which covers every
* corner's full scale. pd rises after two periods, at mid-scale on the rising
* slope, and falls 5 us later. vstop cancels the sine after its fourth period,
* when the bank is already off, because the bank costs about 8 CPU seconds a
* microsecond while vin moves.
tran 10n 45.4196u 0 20n
meas tran dvdd_level max v(pd)
meas tran supply_level max v(avdd)
meas tran release when v(pd)=dvdd_level/2 fall=1
let error = abs(v(vrail) - 1.40)
let last = vecmax((error gt 0.014)*vector(length(time)))
let settle = time[length(time) - 1]
if last lt length(time) - 1
  let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
end
let converting_settle_us = max(settle - release, 0)*1e6
let converting_bias_ua = i(vibias)[length(time) - 1]*1e6
echo converting_settle_us = $&converting_settle_us
echo converting_bias_ua = $&converting_bias_ua

* pd high through supply ramps of 1 us and 100 us
* avdd rises from 0 with pd already high at dvdd, and pd falls 10 us after
* the ramp ends. vin sits at 0.74 V.
alter @vsine[sin] = [ 0 0 4.8828125e6 0 0 0 ]
alter @vstop[sin] = [ 0 0 4.8828125e6 0 0 0 ]
alter @vavdd[pwl] = [ 0 0 1u $&supply_level ]
alter @vpd[pwl] = [ 0 $&dvdd_level 11u $&dvdd_level 11.01u 0 ]
tran 20n 51.01u 0 200n uic
meas tran release when v(pd)=tran1.dvdd_level/2 fall=1
meas tran fast_ramp_rail_v max v(vrail) from=1u to=11u
let error = abs(v(vrail) - 1.40)
let last = vecmax((error gt 0.014)*vector(length(time)))
let settle = time[length(time) - 1]
if last lt length(time) - 1
  let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
end
let fast_ramp_settle_us = max(settle - release, 0)*1e6
let fast_ramp_bias_ua = i(vibias)[length(time) - 1]*1e6
echo fast_ramp_settle_us = $&fast_ramp_settle_us
echo fast_ramp_bias_ua = $&fast_ramp_bias_ua

alter @vavdd[pwl] = [ 0 0 100u $&tran1.supply_level ]
alter @vpd[pwl] = [ 0 $&tran1.dvdd_level 110u $&tran1.dvdd_level 110.01u 0 ]
tran 100n 150.01u 0 1u uic
meas tran release when v(pd)=tran1.dvdd_level/2 fall=1
meas tran slow_ramp_rail_v max v(vrail) from=1u to=110u
let error = abs(v(vrail) - 1.40)
let last = vecmax((error gt 0.014)*vector(length(time)))
let settle = time[length(time) - 1]
if last lt length(time) - 1
  let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
end
let slow_ramp_settle_us = max(settle - release, 0)*1e6
let slow_ramp_bias_ua = i(vibias)[length(time) - 1]*1e6
echo slow_ramp_settle_us = $&slow_ramp_settle_us
echo slow_ramp_bias_ua = $&slow_ramp_bias_ua

let ramp_bias_ua = min(tran2.fast_ramp_bias_ua, slow_ramp_bias_ua)
let ramp_settle_us = max(tran2.fast_ramp_settle_us, slow_ramp_settle_us)
echo ramp_bias_ua = $&ramp_bias_ua
echo ramp_settle_us = $&ramp_settle_us
.endc

.end
