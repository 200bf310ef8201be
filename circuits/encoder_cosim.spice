* clotiq_encoder in ngspice through d_cosim and Icarus

* d_cosim maps the first node of each list to the most significant bit of the
* Verilog vector, so both lists run from MSB to LSB.
* The image is built by make (build/rtl/clotiq_encoder_cosim.vvp), and $ROOT
* is filled in by signoff. It is the RTL with WAKE_CLOCKS at 4 in place of
* 8192, so that ready rises 4 clocks after reset and a converter bench
* converts from its first microsecond. The wake benches run the RTL's own
* count through encoder_bridges and their own clock.
.subckt encoder_cosim clk rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd vss

* clock, threshold at dvdd/2
cclk clk vss 2f
aclock [%vd(clk vss)] [clock] clock_bridge
.model clock_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

xbridges rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd vss
+ t15 t14 t13 t12 t11 t10 t09 t08 t07 t06 t05 t04 t03 t02 t01 power_down reset
+ bit3 bit2 bit1 bit0 ready_bit encoder_bridges

* encoder
aencoder [t15 t14 t13 t12 t11 t10 t09 t08 t07 t06 t05 t04 t03 t02 t01 power_down reset clock]
+ [ready_bit bit3 bit2 bit1 bit0] encoder_image
.model encoder_image d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/clotiq_encoder_cosim.vvp"]
.ends encoder_cosim

* Every pin of the encoder but the clock, between dvdd-swing nodes and the
* digital nodes of d_cosim
.subckt encoder_bridges rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd vss
+ t15 t14 t13 t12 t11 t10 t09 t08 t07 t06 t05 t04 t03 t02 t01 power_down reset
+ bit3 bit2 bit1 bit0 ready_bit

* input pin load, estimate for a small standard-cell input
crst rst_n vss 2f
cpd pd vss 2f
cd01 d01 vss 2f
cd02 d02 vss 2f
cd03 d03 vss 2f
cd04 d04 vss 2f
cd05 d05 vss 2f
cd06 d06 vss 2f
cd07 d07 vss 2f
cd08 d08 vss 2f
cd09 d09 vss 2f
cd10 d10 vss 2f
cd11 d11 vss 2f
cd12 d12 vss 2f
cd13 d13 vss 2f
cd14 d14 vss 2f
cd15 d15 vss 2f

* inputs, threshold at dvdd/2
ain [%vd(d15 vss) %vd(d14 vss) %vd(d13 vss) %vd(d12 vss) %vd(d11 vss)
+ %vd(d10 vss) %vd(d09 vss) %vd(d08 vss) %vd(d07 vss) %vd(d06 vss)
+ %vd(d05 vss) %vd(d04 vss) %vd(d03 vss) %vd(d02 vss) %vd(d01 vss)
+ %vd(pd vss) %vd(rst_n vss)]
+ [t15 t14 t13 t12 t11 t10 t09 t08 t07 t06 t05 t04 t03 t02 t01 power_down reset] input_bridge
.model input_bridge adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* outputs at dvdd swing
aout [bit0 bit1 bit2 bit3 ready_bit]
+ [%vd(code0 vss) %vd(code1 vss) %vd(code2 vss) %vd(code3 vss) %vd(ready vss)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=10p t_fall=10p
.ends encoder_bridges
