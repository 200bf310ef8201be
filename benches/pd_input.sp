clotiq pd_input: power-down and wake with vin held at and beyond the ends of its range
* pd shifter, bias, LDO, bank and level shifters; vin from 50 ohm

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 0.50
rsource source vin 50
vpd pd 0 pwl(0 0 1u 0 1.01u {dvdd} 700u {dvdd} 700.01u 0)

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
save pd vrail i(vibias) i(vavdd)

* vin held through entry, power-down and wake
* The levels are the ends of the span that covers every corner's full scale
* (0.50 and 0.98 V) and the supplies (0 V and avdd). pd rises at 1 us and
* falls at 700 us. The avdd current is averaged from 600 to 700 us, as on the
* powerdown bench, and the wake is judged as on the wake bench.
let supply_level = @vavdd[dc]
set supply = "$&supply_level"
set worst_current = 0
set worst_settle = 0
set worst_bias = 1e9
foreach level 0.50 0.98 0 $supply
  alter vsource dc = $level
  tran 100n 740.01u 0 5u
  let avdd_ua = -i(vavdd)*1e6
  meas tran held_current_ua avg avdd_ua from=600u to=700u
  meas tran dvdd_level max v(pd)
  meas tran release when v(pd)=dvdd_level/2 fall=1
  let error = abs(v(vrail) - 1.40)
  let last = vecmax((error gt 0.014)*vector(length(time)))
  let settle = time[length(time) - 1]
  if last lt length(time) - 1
    let settle = time[last] + (time[last + 1] - time[last])*(error[last] - 0.014)/(error[last] - error[last + 1])
  end
  let settle_us = max(settle - release, 0)*1e6
  let bias_ua = i(vibias)[length(time) - 1]*1e6
  echo vin $level V: power-down current $&held_current_ua uA, bias $&bias_ua uA, rail settled $&settle_us us after pd fell
  let current_worst = max($worst_current, held_current_ua)
  let settle_worst = max($worst_settle, settle_us)
  let bias_worst = min($worst_bias, bias_ua)
  set worst_current = "$&current_worst"
  set worst_settle = "$&settle_worst"
  set worst_bias = "$&bias_worst"
end

echo input_pd_current_ua = $worst_current
echo input_bias_ua = $worst_bias
echo input_settle_us = $worst_settle
.endc

.end
