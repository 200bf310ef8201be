* The fifteen level shifters, one under each comparator of the bank
.include level_shifter.spice

.subckt level_shifter_row t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd vss
xshift01 t01 tb01 d01 dvdd vss level_shifter
xshift02 t02 tb02 d02 dvdd vss level_shifter
xshift03 t03 tb03 d03 dvdd vss level_shifter
xshift04 t04 tb04 d04 dvdd vss level_shifter
xshift05 t05 tb05 d05 dvdd vss level_shifter
xshift06 t06 tb06 d06 dvdd vss level_shifter
xshift07 t07 tb07 d07 dvdd vss level_shifter
xshift08 t08 tb08 d08 dvdd vss level_shifter
xshift09 t09 tb09 d09 dvdd vss level_shifter
xshift10 t10 tb10 d10 dvdd vss level_shifter
xshift11 t11 tb11 d11 dvdd vss level_shifter
xshift12 t12 tb12 d12 dvdd vss level_shifter
xshift13 t13 tb13 d13 dvdd vss level_shifter
xshift14 t14 tb14 d14 dvdd vss level_shifter
xshift15 t15 tb15 d15 dvdd vss level_shifter
.ends level_shifter_row
