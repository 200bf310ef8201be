clotiq rail_impedance: vrail impedance with the bank as load
* bias, LDO, bank and level shifters; vin from 50 ohm, 1 mV either side of
* the eighth comparator's transition found at this corner; a 1 A AC test
* current into vrail reads as ohms

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 dc 0.700 pwl(0 0.60 400u 0.80)
rsource source vin 50
itest 0 vrail dc 0 ac 1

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
* The impedance is read 1 mV below and 1 mV above the transition, and the
* worse side counts. At the transition itself comparator 08 regenerates
* through the rail, and its admittance there swings between about -0.8 S and
* +2.4 S within 50 uV of vin, so a figure taken there describes where the
* ramp's interpolation landed and not the regulator.
tran 200n 400u 0 200n
meas tran mid find v(source) when v(t08)=0.7 rise=1
let below = mid - 1m
let above = mid + 1m
set below_v = $&below
set above_v = $&above

alter vsource dc = $below_v
op
ac dec 20 1k 250meg
let impedance = mag(v(vrail))
meas ac z_below_peak_ohm max impedance from=1k to=250meg
set below_peak = $&z_below_peak_ohm
set below_plot = $curplot

alter vsource dc = $above_v
op
ac dec 20 1k 250meg
let impedance = mag(v(vrail))
meas ac z_above_peak_ohm max impedance from=1k to=250meg
if $below_peak gt z_above_peak_ohm
  setplot $below_plot
end

meas ac z_100k_ohm find impedance at=100k
meas ac z_1meg_ohm find impedance at=1meg
meas ac z_10meg_ohm find impedance at=10meg
meas ac z_100meg_ohm find impedance at=100meg
meas ac z_peak_ohm max impedance from=1k to=250meg
meas ac z_peak_hz when impedance=z_peak_ohm*0.99 cross=1

* the curve, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata rail_impedance.txt impedance
.endc
.end
