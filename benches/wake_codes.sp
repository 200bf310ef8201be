clotiq wake_codes: codes after a power-down, clock running and clock stopped
* The whole converter as circuits/clotiq.spice wires it, with the encoder at
* the RTL's own 8192-clock wake count. Its clock is a digital source, because
* 16384 edges of an analog clock would hold every step of the 80 us run to a
* fraction of a nanosecond; only the encoder sees the clock.
* First the clock runs through a power-down, then it stops before the second
* and restarts 2 us after pd falls. Each time, once ready rises, vin ramps
* over the full scale of every corner in 128 clocks (0.50 to 0.98 V).
.include circuits/encoder_cosim.spice

.param period=4n
.param low=0.50
.param high=0.98

* first power-down, clock running
.param down_a=0.2u
.param up_a=4.2u
.param ramp_a={up_a + 8192*period + 40n}

* second power-down, clock stopped from before pd rises to 2 us after it falls
.param stop_b={ramp_a + 128*period + 200n}
.param down_b={stop_b + 100n}
.param up_b={down_b + 4u}
.param start_b={up_b + 2u}
.param ramp_b={start_b + 8192*period + 40n}
.param end_b={ramp_b + 128*period + 100n}

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700
vsource source 0 pwl(0 {low} {ramp_a} {low} {ramp_a + 128*period} {high} {ramp_a + 128*period + 40n} {low}
+ {ramp_b} {low} {ramp_b + 128*period} {high})
rsource source vin 50
vreset rst_n 0 pwl(0 0 20n 0 20.03n {dvdd})
vpd pd 0 pwl(0 0 {down_a} 0 {down_a + 30p} {dvdd} {up_a} {dvdd} {up_a + 30p} 0
+ {down_b} 0 {down_b + 30p} {dvdd} {up_b} {dvdd} {up_b + 30p} 0)
vclock_on clock_on 0 pwl(0 {dvdd} {stop_b} {dvdd} {stop_b + 30p} 0 {start_b} 0 {start_b + 30p} {dvdd})

* clock
* Rising edges fall 1 ns after each multiple of 4 ns, away from vin's corners.
vcontrol control 0 0
aoscillator control free_clock oscillator
.model oscillator d_osc cntl_array=[-1 1] freq_array=[250e6 250e6] duty_cycle=0.5 init_phase=0.25
+ rise_delay=10p fall_delay=10p
aenable [%vd(clock_on 0)] [enable] enable_bridge
.model enable_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2}
aclock [free_clock enable] clock clock_gate
.model clock_gate d_and

* step grid
* d_cosim cannot go back in time, so a step that ngspice rejects after the
* encoder has seen a comparator change is an error. Each of these sources puts
* a breakpoint every 0.1 ns through one ramp, as the ramp bench's step limit
* does, and leaves the long waits to the step control.
vgrid_a grid_a 0 pulse(0 1 {ramp_a - 20n} 0.5n 0.5n 0.5n 2n 300)
vgrid_b grid_b 0 pulse(0 1 {ramp_b - 20n} 0.5n 0.5n 0.5n 2n 300)
rgrid_a grid_a 0 1k
rgrid_b grid_b 0 1k

* the converter
xpd pd pda pdab avdd dvdd 0 pd_shifter
xbias avdd 0 ibias pda pdab bias
xldo avdd 0 vref ibias vrail pda pdab ldo
xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

* encoder at its own wake count
xbridges rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd 0
+ b15 b14 b13 b12 b11 b10 b09 b08 b07 b06 b05 b04 b03 b02 b01 power_down reset
+ bit3 bit2 bit1 bit0 ready_bit encoder_bridges
aencoder [b15 b14 b13 b12 b11 b10 b09 b08 b07 b06 b05 b04 b03 b02 b01 power_down reset clock]
+ [ready_bit bit3 bit2 bit1 bit0] wake_image
.model wake_image d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/clotiq_encoder_wake.vvp"]

.csparam end_b={end_b}

.csparam down_a={down_a}
.csparam up_a={up_a}

.control
save vin vrail pd ready code0 code1 code2 code3 i(vavdd)
tran 10n $&end_b

* avdd current over the last microsecond of the first power-down, clock running
let window_start = up_a - 1u
meas tran pd_clocked_current avg i(vavdd) from=$&window_start to=$&up_a
let pd_clocked_current_ua = -pd_clocked_current*1e6
echo "pd_clocked_current_ua = $&pd_clocked_current_ua"
set wr_singlescale
set wr_vecnames
wrdata wake_codes.txt pd ready code0 code1 code2 code3 vin vrail
.endc
.end
