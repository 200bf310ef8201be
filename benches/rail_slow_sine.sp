clotiq rail_slow_sine: vrail on a full-scale sine at 5/256 of fs with the supply tone
* bias, LDO, bank and level shifters, no encoder; vin from 50 ohm

vavdd avdd tone {vdd}
vtone tone 0 sin(0 0 976.5625k 0 0 0)
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vlevel level 0 dc 0.50 pwl(0 0.50 20u 0.98)
vsine source level sin(0 0 4.8828125meg 0 0 0)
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

.control
set num_threads=1
set noaskquit

* full scale from a ramp of 24 mV/us
* Each transition is where t crosses tb, as on the sine bench. At this slope
* a comparator's delay of some 10 ns shifts it by well under 1 mV.
save vin vrail t01 tb01 t15 tb15
tran 50n 20u
let first_difference = v(t01) - v(tb01)
let last_difference = v(t15) - v(tb15)
meas tran first_v find v(vin) when first_difference=0 rise=1
meas tran last_v find v(vin) when last_difference=0 rise=1
let lsb = (last_v - first_v)/14
let middle = (last_v + first_v)/2
let fs_low = first_v - lsb
let fs_high = last_v + lsb
let lsb_mv = lsb*1e3
echo first_transition_v = $&first_v
echo last_transition_v = $&last_v
echo lsb_mv = $&lsb_mv

* sine and tone from mid-scale
* The source is 1% above the half span to cover the drop across 50 ohm into
* the bank's input. The record is the sine bench's, 257 clocks of 4 ns after
* eight input periods, and holds one period of the 20 mV tone on avdd.
let amplitude = 1.01*8*lsb
alter @vlevel[pwl] = [ 0 $&middle 1 $&middle ]
alter @vsine[sin] = [ 0 $&amplitude 4.8828125e6 0 0 0 ]
alter @vtone[sin] = [ 0 20m 976.5625e3 0 0 0 ]
save vin vrail
tran 1n 2.6664u
meas tran rail_max max v(vrail) from=1.6384u to=2.6664u
meas tran rail_min min v(vrail) from=1.6384u to=2.6664u
meas tran vin_max max v(vin) from=1.6384u to=2.6664u
meas tran vin_min min v(vin) from=1.6384u to=2.6664u
let overdrive_low = (tran1.first_v - vin_min)/tran1.lsb
let overdrive_high = (vin_max - tran1.last_v)/tran1.lsb
echo overdrive_low_lsb = $&overdrive_low
echo overdrive_high_lsb = $&overdrive_high

* A sine that falls short of either end of the full scale prints no figure,
* so the row fails rather than flatters the rail.
if overdrive_low lt 1 | overdrive_high lt 1
  echo "error: vin does not cover the full scale"
else
  let vrail_pp_mv = (rail_max - rail_min)*1e3
  echo vrail_pp_mv = $&vrail_pp_mv
end
.endc

.end
