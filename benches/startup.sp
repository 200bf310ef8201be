clotiq bias and ldo start-up from fast and slow supply ramps

vavdd avdd 0 pwl(0 0 1u {vdd})
vvref vref 0 0.7
vvin vin_source 0 0.7
rvin vin_source vin 50

xbias avdd 0 ibias_out 0 avdd bias
vibias ibias_out ibias 0
xldo avdd 0 vref ibias vrail vrail 0 avdd ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

.control
set noaskquit
save v(avdd) v(vrail) i(vibias)

* 1 us ramp
* The rail is held to 1% of its 1.40 V target. The last instant it lies outside
* that band is found as the latest time so marked, so a rail that never
* arrives settles at the end of the record, a bound that fails the row.
tran 20n 40u uic
let supply_final = v(avdd)[length(v(avdd)) - 1]
let rail_final = v(vrail)[length(v(vrail)) - 1]
let outside = time * (abs(v(vrail) - 1.40) gt 0.014)
let rail_out = vecmax(outside)
meas tran supply_up when v(avdd)=supply_final*0.9 rise=1
let bias_fast = i(vibias)[length(i(vibias)) - 1]*1e6
let settle_fast = (rail_out - supply_up)*1e6
echo fast ramp: bias $&bias_fast uA, rail $&rail_final V, settled $&settle_fast us after 90%

* 100 us ramp
alter @vavdd[pwl] = [ 0 0 100u $&supply_final ]
tran 100n 140u uic
let rail_final = v(vrail)[length(v(vrail)) - 1]
let outside = time * (abs(v(vrail) - 1.40) gt 0.014)
let rail_out = vecmax(outside)
meas tran supply_up when v(avdd)=tran1.supply_final*0.9 rise=1
let bias_slow = i(vibias)[length(i(vibias)) - 1]*1e6
let settle_slow = (rail_out - supply_up)*1e6
echo slow ramp: bias $&bias_slow uA, rail $&rail_final V, settled $&settle_slow us after 90%

* The rail may already sit within 1% when the slow supply passes 90%, so the settling time is floored at zero.
let bias_ua = min(tran1.bias_fast, bias_slow)
let settle_us = max(max(tran1.settle_fast, settle_slow), 0)
echo bias_ua = $&bias_ua
echo settle_us = $&settle_us

* both ramps again with vin at 0 V
* The bank then draws nothing from the rail, so an overshoot at start-up
* decays only through the regulator's own load.
alter vvin dc = 0
alter @vavdd[pwl] = [ 0 0 1u $&tran1.supply_final ]
tran 20n 40u uic
let rail_final = v(vrail)[length(v(vrail)) - 1]
let outside = time * (abs(v(vrail) - 1.40) gt 0.014)
let rail_out = vecmax(outside)
meas tran supply_up when v(avdd)=tran1.supply_final*0.9 rise=1
let bias_idle_fast = i(vibias)[length(i(vibias)) - 1]*1e6
let settle_idle_fast = (rail_out - supply_up)*1e6
echo fast ramp, vin at 0 V: bias $&bias_idle_fast uA, rail $&rail_final V, settled $&settle_idle_fast us after 90%

alter @vavdd[pwl] = [ 0 0 100u $&tran1.supply_final ]
tran 100n 140u uic
let rail_final = v(vrail)[length(v(vrail)) - 1]
let outside = time * (abs(v(vrail) - 1.40) gt 0.014)
let rail_out = vecmax(outside)
meas tran supply_up when v(avdd)=tran1.supply_final*0.9 rise=1
let bias_idle_slow = i(vibias)[length(i(vibias)) - 1]*1e6
let settle_idle_slow = (rail_out - supply_up)*1e6
echo slow ramp, vin at 0 V: bias $&bias_idle_slow uA, rail $&rail_final V, settled $&settle_idle_slow us after 90%

let bias_idle_ua = min(tran3.bias_idle_fast, bias_idle_slow)
let settle_idle_us = max(max(tran3.settle_idle_fast, settle_idle_slow), 0)
echo bias_idle_ua = $&bias_idle_ua
echo settle_idle_us = $&settle_idle_us
.endc

.end
