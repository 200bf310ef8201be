clotiq aperture: each code's transition on a 2.5 LSB/ns ramp against its static transition
* bias, LDO, bank and level shifters, vin from 50 ohm. A transition is where a
* level-shifted comparator output crosses dvdd/2. The encoder is left out
* because d_cosim runs once a session and this deck needs two transients. It
* has no analog load on these nodes.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 pwl(0 0.50 20u 0.50 980u 0.98 1m 0.98)
rsource source vin 50

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail 0 avdd ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

.control
set num_threads=1
let half = @vdvdd[dc] / 2

* static transitions, from a ramp of 0.48 mV/us as in the transfer bench
save d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 vin
tran 200n 980u 20u 200n
let static = vector(15)
let k = 1
while k le 15
  if k lt 10
    set name = d0$&k
  else
    set name = d$&k
  end
  meas tran crossing find v(vin) when v($name)=$&half rise=1
  let static[k - 1] = crossing
  unlet crossing
  let k = k + 1
end
let lsb = (static[14] - static[0]) / 14
let slope = 2.5 * lsb / 1n
let low = static[0] - 2 * lsb
let high = static[14] + 2 * lsb
let ramp = (high - low) / slope
let lsb_mv = lsb * 1e3
echo "lsb_mv = $&lsb_mv"
set static_plot = $curplot

* one ramp up and one down, 8 ns apart, after the rail has settled
let start = 300n
let top = start + ramp
let turn = top + 8n
let bottom = turn + ramp
let stop = bottom + 8n
let wave = vector(10)
let wave[0] = 0
let wave[1] = low
let wave[2] = start
let wave[3] = low
let wave[4] = top
let wave[5] = high
let wave[6] = turn
let wave[7] = high
let wave[8] = bottom
let wave[9] = low
alter @vsource[pwl] = wave
set stopv = $&stop
set startv = $&start
save vin source vrail d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
save t01 tb01 t02 tb02 t03 tb03 t04 tb04 t05 tb05 t06 tb06 t07 tb07 t08 tb08 t09 tb09 t10 tb10 t11 tb11 t12 tb12 t13 tb13 t14 tb14 t15 tb15
tran 10p $stopv 0 10p

* offsets: the vin at which each output switches, less its static transition,
* over the slope; a measure that fails leaves no vector and voids the run
let half = @vdvdd[dc] / 2
let slope = {$static_plot}.slope
let offsets = vector(30)
let bank_offsets = vector(30)
let k = 1
while k le 15
  if k lt 10
    set name = d0$&k
    set tname = t0$&k
    set tbname = tb0$&k
  else
    set name = d$&k
    set tname = t$&k
    set tbname = tb$&k
  end
  meas tran bank_up when v($tname)=v($tbname) rise=1 from=$startv
  meas tran bank_down when v($tname)=v($tbname) fall=1 from=$startv
  let level = {$static_plot}.static[k - 1]
  set levelv = $&level
  meas tran vin_up when v(vin)=$levelv rise=1 from=$startv
  meas tran out_up when v($name)=$&half rise=1 from=$startv
  meas tran vin_down when v(vin)=$levelv fall=1 from=$startv
  meas tran out_down when v($name)=$&half fall=1 from=$startv
  let offsets[k - 1] = out_up - vin_up
  let offsets[k + 14] = out_down - vin_down
  let bank_offsets[k - 1] = bank_up - vin_up
  let bank_offsets[k + 14] = bank_down - vin_down
  let up_ps = 1e12 * offsets[k - 1]
  let down_ps = 1e12 * offsets[k + 14]
  echo "rising_ps_$&k = $&up_ps"
  echo "falling_ps_$&k = $&down_ps"
  unlet vin_up out_up vin_down out_down bank_up bank_down
  let k = k + 1
end

* The mean offset is the converter's sampling instant; what the model takes as
* skew is each code's difference from it.
let mean_offset = mean(offsets)
let skew = offsets - mean_offset
let aperture_rms_ps = 1e12 * sqrt(mean(skew * skew))
let aperture_pp_ps = 1e12 * (vecmax(offsets) - vecmin(offsets))
let mean_ps = 1e12 * mean_offset
echo "mean_offset_ps = $&mean_ps"
echo "aperture_rms_ps = $&aperture_rms_ps"
echo "aperture_pp_ps = $&aperture_pp_ps"

* the same at the bank's outputs, t against tb, without the level shifters
let bank_skew = bank_offsets - mean(bank_offsets)
let bank_rms_ps = 1e12 * sqrt(mean(bank_skew * bank_skew))
let bank_mean_ps = 1e12 * mean(bank_offsets)
echo "bank_mean_offset_ps = $&bank_mean_ps"
echo "bank_aperture_rms_ps = $&bank_rms_ps"

* kick: vin's largest departure from the source while the bank settles after
* the rising ramp, from four RC time constants of the 50 ohm source on
let lag = v(vin) - v(source)
let top_end = {$static_plot}.top + 8n
set top_endv = $&top_end
let top_v = {$static_plot}.top + 2n
set topv = $&top_v
meas tran kick_high max lag from=$topv to=$top_endv
meas tran kick_low min lag from=$topv to=$top_endv
let kick_mv = 1e3 * max(abs(kick_high), abs(kick_low))
echo "kick_mv = $&kick_mv"

meas tran vrail_min min v(vrail) from=$startv to=$stopv
meas tran vrail_max max v(vrail) from=$startv to=$stopv
let vrail_pp_mv = 1e3 * (vrail_max - vrail_min)
echo "vrail_pp_mv = $&vrail_pp_mv"
.endc
.end
