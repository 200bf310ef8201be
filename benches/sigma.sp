clotiq bank transitions for mismatch samples

vrail vrail 0 1.40
vdvdd dvdd 0 {dvdd}
vsource source 0 dc 0.70
rsource source vin 50

xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

.control
set num_threads=1

* span covers about 10 sigma beyond the end thresholds at tt
dc vsource 0.56 0.84 0.0002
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
.endc
.end
