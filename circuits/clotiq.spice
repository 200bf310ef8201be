* clotiq top level
.include encoder_cosim.spice

.subckt clotiq avdd dvdd vss vin vref clk rst_n pd code0 code1 code2 code3 ready vrail
xpd pd pda pdab avdd dvdd vss pd_shifter
xbias avdd vss ibias pda pdab bias
xldo avdd vss vref ibias vrail pda pdab ldo
xbank vin vrail vss t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* one shifter a comparator
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd vss level_shifter_row

xencoder clk rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd vss encoder_cosim
.ends clotiq
