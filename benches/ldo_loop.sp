clotiq ldo loop gain over the bank's load range, double injection at the rail
* The loop is broken between the side that drives the rail (pass device, shunt,
* decap, bank) and the side that senses it (sense device, divider), which every
* loop of the regulator crosses. Tian's method injects a voltage (vprobe) and
* then a current (iprobe) there and gives the return ratio with both sides'
* loading, whatever the amplifiers inside.
.include circuits/ldo.spice

* supply, reference and input
vavdd avdd 0 {vdd}
vvref vref 0 0.7
vvin vin_mid 0 dc 0
vramp vin_source vin_mid pwl(0 0 2u 0 142u 1.4)
rvin vin_source vin 50

* probe at the cut, 0 V and 0 A at dc
vprobe vrail rail_sense dc 0 ac 0
iprobe 0 vrail dc 0 ac 0

xbias avdd 0 ibias 0 avdd bias
xldo avdd 0 vref ibias vrail rail_sense 0 avdd ldo_open
xdecap vrail 0 ldo_decap
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank

.control
set noaskquit

* load points from a slow input ramp
* A ramp finds the peak far faster than a dc sweep, which needs gmin stepping at
* every point here. The threshold is then refined on a second ramp twenty times
* slower, over 14 mV around it.
save v(vin) v(vrail) v(t01) v(t02) v(t03) v(t04) v(t05) v(t06) v(t07) v(t08) v(t09) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) i(vavdd)
tran 100n 142u
let supply = -i(vavdd)
let half_rail = v(vrail)/2
meas tran peak_current max supply
let peak_ua = peak_current*1e6
meas tran peak_rise find v(vin) when supply=peak_current*0.995 rise=1
meas tran peak_fall find v(vin) when supply=peak_current*0.995 fall=last
meas tran coarse_threshold find v(vin) when v(t01)=half_rail cross=1
let vin_peak = (peak_rise + peak_fall)/2

* The peak point is kept 2 mV clear of every transition. The bank's current
* peaks where a comparator balances, and there the comparator's own
* regeneration sets the rail's small-signal response, as at the lowest
* threshold below.
foreach output t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
  meas tran transition find v(vin) when v($output)=half_rail cross=1
  if abs(vin_peak - transition) lt 2m
    if vin_peak ge transition
      let vin_peak = transition + 2m
    else
      let vin_peak = transition - 2m
    end
  end
end
let low_start = coarse_threshold - 0.004
echo load_peak_ua = $&peak_ua
echo load_peak_vin = $&vin_peak

* refine the lowest threshold at 0.5 mV/us
alter vvin dc = $&low_start
alter @vramp[pwl] = [ 0 0 1u 0 29u 0.014 ]
tran 50n 29u
let half_rail = v(vrail)/2
meas tran lowest_threshold find v(vin) when v(t01)=half_rail cross=1
let vin_low = lowest_threshold
alter @vramp[pwl] = [ 0 0 1 0 ]
echo lowest_threshold_vin = $&vin_low

save v(vrail) i(vprobe)
setplot const

* Points 1 to 6 straddle the lowest threshold, where comparator 01 loads the rail hardest.
* The balance point itself is left out: there the comparator is metastable, and its
* regeneration through the rail, not the regulator, sets the small-signal response.
let points = vector(9)
let points[0] = 0
let points[1] = tran2.vin_low - 2m
let points[2] = tran2.vin_low - 1m
let points[3] = tran2.vin_low - 0.5m
let points[4] = tran2.vin_low + 0.5m
let points[5] = tran2.vin_low + 1m
let points[6] = tran2.vin_low + 2m
let points[7] = tran1.vin_peak
let points[8] = 1.4
let pm = vector(9)
let gm = vector(9)
let index = 0
while index < 9
  alter vvin dc = points[index]

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 12 10k 3g
  let v_voltage = v(vrail)
  let i_voltage = i(vprobe)
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 12 10k 3g
  let v_current = v(vrail)
  let i_current = i(vprobe)
  let v_voltage = {$voltage_plot}.v_voltage
  let i_voltage = {$voltage_plot}.i_voltage

  * T is positive at dc for negative feedback, and the closed loop goes as 1/(1 + T).
  let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac raw_phase find loop_phase when loop_db=0 fall=1

  * The unwrapped phase may start a turn away, so it is shifted to put the
  * unity-gain phase in (-360, 0].
  let turns = ceil(raw_phase/360)
  let loop_phase = loop_phase - 360*turns
  let phase_at_unity = raw_phase - 360*turns
  meas ac cross_hz when loop_phase=-180 fall=1 from=unity_hz
  meas ac gain_at_cross find loop_db when loop_phase=-180 fall=1 from=unity_hz
  let pm[index] = 180 + phase_at_unity
  let gm[index] = -gain_at_cross
  let vin_now = points[index]
  let pm_now = pm[index]
  let gm_now = gm[index]
  echo point $&index at vin $&vin_now: unity $&unity_hz Hz, pm $&pm_now deg, gm $&gm_now dB at $&cross_hz Hz
  let index = index + 1
end

setplot const
let pm_vin0 = pm[0]
let pm_lowest = vecmin(pm[1,6])
let pm_peak = pm[7]
let pm_rail = pm[8]
let gm_vin0 = gm[0]
let gm_lowest = vecmin(gm[1,6])
let gm_peak = gm[7]
let gm_rail = gm[8]
let worst_pm = vecmin(pm)
let worst_gm = vecmin(gm)
echo phase_margin_vin0_deg = $&pm_vin0
echo phase_margin_lowest_deg = $&pm_lowest
echo phase_margin_peak_deg = $&pm_peak
echo phase_margin_rail_deg = $&pm_rail
echo gain_margin_vin0_db = $&gm_vin0
echo gain_margin_lowest_db = $&gm_lowest
echo gain_margin_peak_db = $&gm_peak
echo gain_margin_rail_db = $&gm_rail
echo phase_margin_deg = $&worst_pm
echo gain_margin_db = $&worst_gm
.endc

.end
