clotiq transfer: static transfer of the bank on the regulated rail
* bias, LDO, bank and level shifters; vin from 50 ohm, 0.50 to 0.98 V,
* which covers every corner's transitions with 2 LSB to spare

* A 1 ms ramp stands in for a DC sweep, which needs gmin stepping at every
* point with the LDO in the loop and takes minutes. The ramp is slow enough
* for the LDO to hold the rail within 2 mV of its DC value, and it is sampled
* every 0.1 mV. The record takes the source's side of the 50 ohm, whose
* steps are exact, since the histogram needs only their uniform spacing.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 pwl(0 0.50 20u 0.50 980u 0.98 1m 0.98)
rsource source vin 50

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail 0 avdd ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15 dvdd 0 level_shifter_row

.control
save source out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
tran 200n 980u 20u 200n
linearize source out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
let vin = source
set wr_singlescale
set wr_vecnames
wrdata transfer.txt vin out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15
.endc
.end
