clotiq psrr: avdd to the input-referred mid-scale transition
* bias, LDO, bank and level shifters; vin from 50 ohm, biased at the
* eighth comparator's transition found at this corner by a slow ramp and
* then a ramp of 1 mV over 100 us around it (a DC sweep needs gmin stepping
* at every point with the LDO in the loop)

vavdd avdd 0 dc {vdd} ac 0
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 dc 0.700 ac 0 pwl(0 0.60 400u 0.80)
rsource source vin 50

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail vrail 0 avdd ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15 dvdd 0 level_shifter_row

* The ratio of the two AC runs at the second inverter's output is the
* supply gain referred to vin. Both inverters ahead of it are in their
* linear range at this bias, so the ratio holds the rail's effect on both.
.control
tran 200n 400u 0 200n
meas tran coarse find v(source) when v(t08)=0.7 rise=1
let low = coarse - 0.5m
let high = coarse + 0.5m
alter @vsource[pwl] = [ 0 $&low 100u $&high ]
tran 200n 100u 0 200n
meas tran mid find v(source) when v(t08)=0.7 rise=1
echo "transition_v = $&mid"
alter vsource dc = $&mid
op
let rail = v(vrail)
echo "vrail_v = $&rail"

alter vavdd ac = 1
ac dec 20 10k 1G
let supply_gain = v(xbank.xcomp08.second)
set supply_plot = $curplot
alter vavdd ac = 0
alter vsource ac = 1
ac dec 20 10k 1G
let input_gain = v(xbank.xcomp08.second)
let rejection = -db({$supply_plot}.supply_gain/input_gain)
meas ac rejection_100k_db find rejection at=100k
meas ac rejection_1meg_db find rejection at=1meg
meas ac rejection_250meg_db find rejection at=250meg
.endc
.end
