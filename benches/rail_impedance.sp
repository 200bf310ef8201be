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
xldo avdd 0 vref ibias vrail vrail 0 avdd ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

* level shifters as the bank's load
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ out01 out02 out03 out04 out05 out06 out07 out08 out09 out10 out11 out12 out13 out14 out15 dvdd 0 level_shifter_row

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
