clotiq bank DC transfer on a 1.40 V bench rail

* bench rail, dvdd and input through 50 ohm
vrail vrail 0 1.40
vdvdd dvdd 0 {dvdd}
vsource source 0 dc 0.70 ac 1
rsource source vin 50

xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

.control
set num_threads=1

* transitions: vin where t crosses vrail/2
dc vsource 0.50 0.98 0.0005
meas dc trip01 when v(t01)=0.7 rise=1
meas dc trip02 when v(t02)=0.7 rise=1
meas dc trip03 when v(t03)=0.7 rise=1
meas dc trip04 when v(t04)=0.7 rise=1
meas dc trip05 when v(t05)=0.7 rise=1
meas dc trip06 when v(t06)=0.7 rise=1
meas dc trip07 when v(t07)=0.7 rise=1
meas dc trip08 when v(t08)=0.7 rise=1
meas dc trip09 when v(t09)=0.7 rise=1
meas dc trip10 when v(t10)=0.7 rise=1
meas dc trip11 when v(t11)=0.7 rise=1
meas dc trip12 when v(t12)=0.7 rise=1
meas dc trip13 when v(t13)=0.7 rise=1
meas dc trip14 when v(t14)=0.7 rise=1
meas dc trip15 when v(t15)=0.7 rise=1

* endpoint fit and worst systematic DNL
let trips = vector(15)
let trips[0] = trip01
let trips[1] = trip02
let trips[2] = trip03
let trips[3] = trip04
let trips[4] = trip05
let trips[5] = trip06
let trips[6] = trip07
let trips[7] = trip08
let trips[8] = trip09
let trips[9] = trip10
let trips[10] = trip11
let trips[11] = trip12
let trips[12] = trip13
let trips[13] = trip14
let trips[14] = trip15
let lsb_mv = 1000 * (trip15 - trip01) / 14
let widths = 1000 * (trips[1,14] - trips[0,13])
let dnl = widths / lsb_mv - 1
let dnl_lsb = vecmax(abs(dnl))
print lsb_mv dnl_lsb

* peak rail current and where it is
let rail_ua = -1e6 * i(vrail)
let peak_ua = vecmax(rail_ua)
let at_peak = rail_ua ge peak_ua
let peak_vin = vecmax(at_peak * v(vin))
print peak_ua peak_vin

* input capacitance at mid-scale, from the source current at 1 MHz
alter vsource dc = 0.70
ac lin 1 1meg 1meg
let cin_pf = 1e12 * imag(-i(vsource)) / (2 * pi * 1e6)
print cin_pf
.endc
.end
