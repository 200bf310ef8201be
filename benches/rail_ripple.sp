clotiq rail ripple: vrail while vin sweeps the full scale
* bias, LDO, bank and level shifters, no encoder; vin from 50 ohm. The full
* scale is found at this corner from the first and last transitions, as
* 8 LSB either side of their midpoint, with LSB = (last - first)/14.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vlevel level 0 dc 0.50 pwl(0 0.50 100u 0.98)
vsine source level sin(0 0 49.8meg 0 0 0)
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
set noaskquit

* full scale from a slow ramp, 4.8 mV/us
save vin vrail t01 t15
tran 200n 100u
let half_rail = v(vrail)/2
meas tran first_time when v(t01)=half_rail rise=1
meas tran last_time when v(t15)=half_rail rise=1
meas tran first_v find v(vin) at=first_time
meas tran last_v find v(vin) at=last_time
let lsb = (last_v - first_v)/14
let middle = (last_v + first_v)/2
let fs_low = middle - 8*lsb
let fs_high = middle + 8*lsb
let lsb_mv = lsb*1e3
echo fs_low_v = $&fs_low
echo fs_high_v = $&fs_high
echo lsb_mv = $&lsb_mv
set fs_low = $&fs_low
set fs_high = $&fs_high
set middle_v = $&middle
let half_span = fs_high - middle

* The source amplitude is 5% above the half span at 49.8 MHz and 1% above
* at 4.88 MHz, to cover the drop across 50 ohm into the bank's input.
* Each sine prints its vin extremes and a flag that is 1 only if they cover
* the full scale.
let amplitude = 1.05*half_span
alter @vlevel[pwl] = [ 0 $&middle 1 $&middle ]
alter @vsine[sin] = [ 0 $&amplitude 49.8e6 0 0 0 ]
save vin vrail
tran 0.5n 1.6u
meas tran rail_max max v(vrail) from=1.0u to=1.6u
meas tran rail_min min v(vrail) from=1.0u to=1.6u
meas tran vin_max max v(vin) from=1.0u to=1.6u
meas tran vin_min min v(vin) from=1.0u to=1.6u
let sine50_pp_mv = (rail_max - rail_min)*1e3
let sine50_vin_low = vin_min
let sine50_vin_high = vin_max
echo sine50_vin_low_v = $&sine50_vin_low
echo sine50_vin_high_v = $&sine50_vin_high
let sine50_covered = (vin_min le tran1.fs_low) and (vin_max ge tran1.fs_high)
echo sine50_covered = $&sine50_covered
echo sine50_vrail_pp_mv = $&sine50_pp_mv

let amplitude = 1.01*tran1.half_span
alter @vsine[sin] = [ 0 $&amplitude 4.8828125e6 0 0 0 ]
tran 1n 2.66u
meas tran rail_max max v(vrail) from=1.43u to=2.66u
meas tran rail_min min v(vrail) from=1.43u to=2.66u
meas tran vin_max max v(vin) from=1.43u to=2.66u
meas tran vin_min min v(vin) from=1.43u to=2.66u
let sine5_pp_mv = (rail_max - rail_min)*1e3
let sine5_vin_low = vin_min
let sine5_vin_high = vin_max
echo sine5_vin_low_v = $&sine5_vin_low
echo sine5_vin_high_v = $&sine5_vin_high
let sine5_covered = (vin_min le tran1.fs_low) and (vin_max ge tran1.fs_high)
echo sine5_covered = $&sine5_covered
echo sine5_vrail_pp_mv = $&sine5_pp_mv

* 1 us ramp over 0.50 to 0.98 V after 0.1 us at 0.50 V; the rail counts
* while vin is inside the full scale
alter @vsine[sin] = [ 0 0 49.8e6 0 0 0 ]
alter @vlevel[pwl] = [ 0 0.50 100n 0.50 1100n 0.98 ]
tran 1n 1.15u
meas tran enter when v(vin)=$fs_low rise=1
meas tran leave when v(vin)=$fs_high rise=1
meas tran rail_max max v(vrail) from=$&enter to=$&leave
meas tran rail_min min v(vrail) from=$&enter to=$&leave
let ramp_pp_mv = (rail_max - rail_min)*1e3
echo ramp_vrail_pp_mv = $&ramp_pp_mv

* recovery from over-range: vin held 1 us at 0.98 V (above every corner's
* full scale), then back to mid-scale in 100 ps; the time until vrail stays
* within 2.5 mV of its settled value, that is inside a 5 mV band. The same
* from 0.50 V, below every full scale.
alter @vlevel[pwl] = [ 0 0.98 1u 0.98 1.0001u $middle_v 3u $middle_v ]
tran 0.5n 3u
meas tran settled avg v(vrail) from=2.5u to=3u
let outside = abs(v(vrail) - settled) gt 2.5m
let recovery_ns = (vecmax(outside * time) - 1u)*1e9
if recovery_ns lt 0
  let recovery_ns = 0
end
echo recovery_from_above_ns = $&recovery_ns

alter @vlevel[pwl] = [ 0 0.50 1u 0.50 1.0001u $middle_v 3u $middle_v ]
tran 0.5n 3u
meas tran settled avg v(vrail) from=2.5u to=3u
let outside = abs(v(vrail) - settled) gt 2.5m
let recovery_ns = (vecmax(outside * time) - 1u)*1e9
if recovery_ns lt 0
  let recovery_ns = 0
end
echo recovery_from_below_ns = $&recovery_ns
.endc

.end
