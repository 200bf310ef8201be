clotiq powerdown: avdd current in power-down, from the powered operating point
* pd shifter, bias, LDO, bank and level shifters; vin at mid-scale from 50 ohm

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 0.700
rsource source vin 50
vpd pd 0 pwl(0 0 1u 0 1.01u {dvdd})

xpd pd pda pdab avdd dvdd 0 pd_shifter
xbias avdd 0 ibias pda pdab bias
xldo avdd 0 vref ibias vrail vrail pda pdab ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15 dvdd 0 level_shifter_row

* pd shifters alone with the supplies apart
* One runs with avdd above dvdd and one with it below, each on its own
* supplies, so that their current is read apart from the converter's.
vavdd_high avdd_high 0 1.89
vdvdd_low dvdd_low 0 1.71
vpd_low pd_low 0 pwl(0 0 1u 0 1.01u 1.71)
xpd_high pd_low pda_high pdab_high avdd_high dvdd_low 0 pd_shifter
vavdd_low avdd_low 0 1.71
vdvdd_high dvdd_high 0 1.89
vpd_high pd_high 0 pwl(0 0 1u 0 1.01u 1.89)
xpd_low pd_high pda_low pdab_low avdd_low dvdd_high 0 pd_shifter

* Gear integration, because the trapezoidal rule rings on the supply currents
* at the long steps taken once everything is off.
.option method=gear

.control
set num_threads=1
set noaskquit
save vrail pda pdab i(vavdd) i(vdvdd) pda_high pdab_high pda_low pdab_low
+ i(vavdd_high) i(vdvdd_low) i(vavdd_low) i(vdvdd_high)

* entry and settling
* pd rises at 1 us. At tt the bank and xoffrail take the rail to 0.5 V in
* 100 us, and the tail through xoffrail has a time constant of 50 to 70 us.
* The rail is the slowest node, and at every corner it is within 1 mV of its
* final value by 600 us. The avdd current is averaged from 600 to 700 us.
tran 100n 700u 0 5u
let avdd_ua = -i(vavdd)*1e6
let dvdd_ua = -i(vdvdd)*1e6
meas tran on_current_ua avg avdd_ua from=0.2u to=0.9u
meas tran pd_current_ua avg avdd_ua from=600u to=700u
meas tran pd_dvdd_current_ua avg dvdd_ua from=600u to=700u
meas tran pd_rail_v max v(vrail) from=600u to=700u

* pd shifters' own current in both states
let high_side = abs(i(vavdd_high)) + abs(i(vdvdd_low))
let low_side = abs(i(vavdd_low)) + abs(i(vdvdd_high))
meas tran high_on avg high_side from=0.2u to=0.9u
meas tran high_off avg high_side from=600u to=700u
meas tran low_on avg low_side from=0.2u to=0.9u
meas tran low_off avg low_side from=600u to=700u
let shifter_static_na = max(max(high_on, high_off), max(low_on, low_off))*1e9
echo shifter_static_na = $&shifter_static_na
meas tran pda_high_v find v(pda_high) at=700u
meas tran pdab_high_v find v(pdab_high) at=0.9u
meas tran pda_low_v find v(pda_low) at=700u
meas tran pdab_low_v find v(pdab_low) at=0.9u
meas tran pda_high_off find v(pda_high) at=0.9u
meas tran pdab_high_off find v(pdab_high) at=700u
meas tran pda_low_off find v(pda_low) at=0.9u
meas tran pdab_low_off find v(pdab_low) at=700u

* outputs' worst high level less their worst low level, as a fraction of avdd
let worst_high = min(min(pda_high_v/1.89, pdab_high_v/1.89), min(pda_low_v/1.71, pdab_low_v/1.71))
let worst_low = max(max(pda_high_off/1.89, pdab_high_off/1.89), max(pda_low_off/1.71, pdab_low_off/1.71))
let shifter_swing = worst_high - worst_low
echo shifter_swing = $&shifter_swing
.endc

.end
