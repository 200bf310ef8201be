clotiq supply: transitions at avdd of 1.71 and 1.89 V
* bias, LDO, bank and level shifters; the bench sets avdd itself at every
* corner; vin from 50 ohm, 0.50 to 0.98 V in a 1 ms ramp sampled every
* 0.1 mV, slow enough for the LDO to hold its DC rail

vavdd avdd 0 1.71
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 pwl(0 0.50 20u 0.50 980u 0.98 1m 0.98)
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

.control
save source out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
tran 200n 980u 20u 200n
linearize source out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
let vin = source
set wr_singlescale
set wr_vecnames
wrdata supply_low.txt vin out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15

alter vavdd dc = 1.89
tran 200n 980u 20u 200n
linearize source out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
let vin = source
wrdata supply_high.txt vin out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
.endc
.end
