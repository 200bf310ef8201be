clotiq ldo at the ends of its load range: loop margins and rail impedance
* Bias, LDO and bank with vin at 0 V, so the bank draws only leakage, and an
* extra load of 0 or 1.5 mA at the rail. The loop is broken at the rail cut as
* in ldo_loop, and the rail impedance is read with the loop closed. Last, the
* pass device's vds and vdsat with avdd at 1.69 V and 1.875 mA more.
.include circuits/ldo.spice

vavdd avdd 0 {vdd}
vvref vref 0 0.7
vvin vin_source 0 0
rvin vin_source vin 50
iextra vrail 0 0
itest 0 vrail dc 0 ac 0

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
save v(vrail) v(avdd) i(vprobe) v(xldo.drive) v(xldo.gain)
let index = 0
foreach extra 0 1.5e-3
  set load = idle
  if index gt 0
    set load = full
  end
  alter iextra dc = $extra
  op
  let pass_ua = @m.xldo.xpass.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
  let pass_ms = @m.xldo.xpass.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
  echo "pass_{$load}_ua = $&pass_ua"
  echo "pass_gm_{$load}_ms = $&pass_ms"

  * output stage headroom
  let gate_v = v(xldo.drive)
  let gain_v = v(xldo.gain)
  let cascode_vds = @m.xldo.xcascode.msky130_fd_pr__pfet_01v8_lvt[vds]
  let cascode_vdsat = @m.xldo.xcascode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let sink_vds = @m.xldo.xsink.msky130_fd_pr__nfet_01v8[vds]
  let sink_vdsat = @m.xldo.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  echo "pass_gate_{$load}_v = $&gate_v"
  echo "gain_node_{$load}_v = $&gain_v"
  echo "cascode_vds_{$load}_v = $&cascode_vds"
  echo "cascode_vdsat_{$load}_v = $&cascode_vdsat"
  echo "sink_vds_{$load}_v = $&sink_vds"
  echo "sink_vdsat_{$load}_v = $&sink_vdsat"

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
  alter iprobe acmag = 0

  * T is positive at dc for negative feedback, as in ldo_loop.
  let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac raw_phase find loop_phase when loop_db=0 fall=1
  let turns = ceil(raw_phase/360)
  let loop_phase = loop_phase - 360*turns
  let phase_margin = 180 + raw_phase - 360*turns
  meas ac cross_hz when loop_phase=-180 fall=1 from=unity_hz
  meas ac gain_at_cross find loop_db when loop_phase=-180 fall=1 from=unity_hz
  let gain_margin = -gain_at_cross
  echo "unity_{$load}_hz = $&unity_hz"
  echo "phase_margin_{$load}_deg = $&phase_margin"
  echo "gain_margin_{$load}_db = $&gain_margin"

  * rail impedance, loop closed
  alter itest acmag = 1
  ac dec 20 1k 250meg
  let impedance = mag(v(vrail))
  meas ac z_peak max impedance from=1k to=250meg
  meas ac z_peak_hz when impedance=z_peak*0.99 cross=1
  echo "z_peak_{$load}_ohm = $&z_peak"
  echo "z_peak_{$load}_hz = $&z_peak_hz"
  alter itest acmag = 0
  setplot const
  let index = index + 1
end

* saturation at the lowest supply with 1.25 times 1.5 mA
alter vavdd dc = 1.69
alter iextra dc = 1.875m
op
let rail_low = v(vrail)
let pass_vds = v(avdd) - v(vrail)
let pass_vdsat = @m.xldo.xpass.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "rail_169_v = $&rail_low"
echo "pass_vds_169_v = $&pass_vds"
echo "pass_vdsat_169_v = $&pass_vdsat"
.endc

.end
