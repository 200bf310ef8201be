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
xldo avdd 0 vref ibias vrail 0 avdd ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshift01 t01 tb01 out01 dvdd 0 level_shifter
xshift02 t02 tb02 out02 dvdd 0 level_shifter
xshift03 t03 tb03 out03 dvdd 0 level_shifter
xshift04 t04 tb04 out04 dvdd 0 level_shifter
xshift05 t05 tb05 out05 dvdd 0 level_shifter
xshift06 t06 tb06 out06 dvdd 0 level_shifter
xshift07 t07 tb07 out07 dvdd 0 level_shifter
xshift08 t08 tb08 out08 dvdd 0 level_shifter
xshift09 t09 tb09 out09 dvdd 0 level_shifter
xshift10 t10 tb10 out10 dvdd 0 level_shifter
xshift11 t11 tb11 out11 dvdd 0 level_shifter
xshift12 t12 tb12 out12 dvdd 0 level_shifter
xshift13 t13 tb13 out13 dvdd 0 level_shifter
xshift14 t14 tb14 out14 dvdd 0 level_shifter
xshift15 t15 tb15 out15 dvdd 0 level_shifter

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
