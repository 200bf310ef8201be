clotiq bank_transfer: DC transfer of the bank alone on a 1.40 V bench rail

* vin from 50 ohm, 0.50 to 0.98 V, which holds every corner's transitions.
* The outputs are left unloaded: a level shifter's gates draw no DC current.
vrail vrail 0 1.40
vsource source 0 dc 0.70
rsource source vin 50

xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

.control
set num_threads=1
dc vsource 0.50 0.98 0.0005

* transitions: where t crosses tb, the point that the level shifter resolves
meas dc trip01 when v(t01)=v(tb01) rise=1
meas dc trip02 when v(t02)=v(tb02) rise=1
meas dc trip03 when v(t03)=v(tb03) rise=1
meas dc trip04 when v(t04)=v(tb04) rise=1
meas dc trip05 when v(t05)=v(tb05) rise=1
meas dc trip06 when v(t06)=v(tb06) rise=1
meas dc trip07 when v(t07)=v(tb07) rise=1
meas dc trip08 when v(t08)=v(tb08) rise=1
meas dc trip09 when v(t09)=v(tb09) rise=1
meas dc trip10 when v(t10)=v(tb10) rise=1
meas dc trip11 when v(t11)=v(tb11) rise=1
meas dc trip12 when v(t12)=v(tb12) rise=1
meas dc trip13 when v(t13)=v(tb13) rise=1
meas dc trip14 when v(t14)=v(tb14) rise=1
meas dc trip15 when v(t15)=v(tb15) rise=1

* endpoint fit; a transition out of order gives a negative width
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
let first_v = trip01
let last_v = trip15
print lsb_mv dnl_lsb first_v last_v
.endc
.end
