clotiq ldo dropout against the analog supply at the bank's peak current

vavdd avdd 0 {vdd}
vvref vref 0 0.7
vvin vin_mid 0 0
vramp vin_source vin_mid pwl(0 0 2u 0 142u 1.4)
rvin vin_source vin 50
iextra vrail 0 0

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail 0 avdd ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

.control
set noaskquit
save v(vin) v(vrail) v(xldo.xcore.drive) i(vavdd)

* peak-current input from a slow ramp at the corner supply
tran 100n 142u
let supply = -i(vavdd)
meas tran idle_current find supply at=1.9u
meas tran peak_current max supply
meas tran peak_rise find v(vin) when supply=peak_current*0.995 rise=1
meas tran peak_fall find v(vin) when supply=peak_current*0.995 fall=last
let vin_peak = (peak_rise + peak_fall)/2
let bank_peak = peak_current - idle_current
let bank_peak_ua = bank_peak*1e6
let extra = 0.25*bank_peak
echo bank_peak_ua = $&bank_peak_ua
echo peak_vin = $&vin_peak

* The knee is the supply at which the rail has sagged 2 mV below its value at 1.89 V.
* The sweep starts below 1.60 V so that the knee always lies inside it.
alter @vramp[pwl] = [ 0 0 1 0 ]
alter vvin dc = $&vin_peak
dc vavdd 1.4 1.9 0.005
meas dc rail_top find v(vrail) at=1.89
let sag = rail_top - v(vrail)
meas dc rail_169 find v(vrail) at=1.69
meas dc rail_171 find v(vrail) at=1.71
meas dc drive_169 find v(xldo.xcore.drive) at=1.69
meas dc knee find v-sweep when sag=0.002 fall=last
echo rail_169_v = $&rail_169
echo rail_171_v = $&rail_171
echo gate_169_v = $&drive_169
echo knee_v = $&knee

* again with a quarter more than the bank's peak current
alter iextra dc = $&tran1.extra
dc vavdd 1.4 1.9 0.005
meas dc rail_top find v(vrail) at=1.89
let sag = rail_top - v(vrail)
meas dc rail_169 find v(vrail) at=1.69
meas dc drive_169 find v(xldo.xcore.drive) at=1.69
meas dc knee find v-sweep when sag=0.002 fall=last
echo rail_169_125_v = $&rail_169
echo gate_169_125_v = $&drive_169
echo knee_125_v = $&knee
.endc

.end
