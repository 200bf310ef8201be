clotiq sine: whole converter on a full-scale sine near fs/5 with a supply tone
.include circuits/clotiq.spice
.include benches/clock_buffer.spice

.param period=4n
.param cycles=51
.param frequency={cycles/(256*period)}
.param sweep=1m
.param approach=100u
.param start={sweep + approach}
.param cycle={256*period/cycles}
.param settle={max(512n, 8*cycle)}
.param input_capacitance=12p

* full-scale sweep, unclocked
* vin rises from 0.50 to 0.98 V in 1 ms, which holds every corner's
* transitions with 2 LSB to spare and keeps the rail near its DC value. Two
* switches track vin until the first and the fifteenth comparator trip, and
* then hold those transitions for the sine.
bfirst_gate first_gate 0 v = (time < {sweep}) && (v(xdut.t01) < v(xdut.tb01)) ? 1 : 0
blast_gate last_gate 0 v = (time < {sweep}) && (v(xdut.t15) < v(xdut.tb15)) ? 1 : 0
sfirst vin first_held first_gate 0 hold
slast vin last_held last_gate 0 hold
cfirst first_held 0 10p
clast last_held 0 10p
.model hold sw vt=0.5 vh=0.25 ron=100 roff=1e14

* full scale from one LSB below the first transition to one LSB above the last
bcentre centre 0 v = (v(first_held) + v(last_held))/2
blsb lsb 0 v = (v(last_held) - v(first_held))/14

* vin's extremes over one input period in each of two passes, held after it
* The source's amplitude and centre are set again after each pass so that
* vin, not the source, spans the full scale. The 50 ohm into the bank's
* input capacitance, which changes with vin, makes the two ends differ.
bhigh1 0 high1 i = time < {start + 2*cycle} ? 50m*(v(vin) - v(high1))
+ : time < {start + 3*cycle} ? 50m*max(v(vin) - v(high1), 0) : 0
blow1 0 low1 i = time < {start + 2*cycle} ? 50m*(v(vin) - v(low1))
+ : time < {start + 3*cycle} ? 50m*min(v(vin) - v(low1), 0) : 0
bhigh2 0 high2 i = time < {start + 5*cycle} ? 50m*(v(vin) - v(high2))
+ : time < {start + 6*cycle} ? 50m*max(v(vin) - v(high2), 0) : 0
blow2 0 low2 i = time < {start + 5*cycle} ? 50m*(v(vin) - v(low2))
+ : time < {start + 6*cycle} ? 50m*min(v(vin) - v(low2), 0) : 0
chigh1 high1 0 1p
clow1 low1 0 1p
chigh2 high2 0 1p
clow2 low2 0 1p

* amplitude and centre of the source before, between and after the passes
* The first guess makes up for the drop across 50 ohm into the input
* capacitance at the sine's frequency.
btop top 0 v = v(last_held) + v(lsb)
bbottom bottom 0 v = v(first_held) - v(lsb)
bamplitude0 amplitude0 0 v = 8*v(lsb)*sqrt(1 + (2*pi*{frequency}*50*{input_capacitance})^2)
bamplitude1 amplitude1 0 v = v(amplitude0)*(v(top) - v(bottom))/max(v(high1) - v(low1), 1m)
bamplitude2 amplitude2 0 v = v(amplitude1)*(v(top) - v(bottom))/max(v(high2) - v(low2), 1m)
bcentre1 centre1 0 v = v(centre) + (v(top) + v(bottom))/2 - (v(high1) + v(low1))/2
bcentre2 centre2 0 v = v(centre1) + (v(top) + v(bottom))/2 - (v(high2) + v(low2))/2

* source: the sweep, a slow return to the centre, then the sine
bsource source 0 v = time < {sweep} ? 0.50 + 0.48*time/{sweep}
+ : time < {start - 20u} ? 0.98 + (v(centre) - 0.98)*(time - {sweep})/{approach - 20u}
+ : time < {start} ? v(centre)
+ : time < {start + 3*cycle} ? v(centre) + v(amplitude0)*sin(2*pi*{frequency}*(time - {start}))
+ : time < {start + 6*cycle} ? v(centre1) + v(amplitude1)*sin(2*pi*{frequency}*(time - {start}))
+ : v(centre2) + v(amplitude2)*sin(2*pi*{frequency}*(time - {start}))
rsource source vin 50

* supply tone, 20 mV at 1/256 of fs, with the sine
vavdd avdd tone {vdd}
vtone tone 0 sin(0 20m {1/(256*period)} {start} 0 0)
vdvdd dvdd 0 {dvdd}
vref vref 0 0.700

* clock with 30 ps edges through a dvdd buffer, with the sine
vclock clock_in 0 pulse(0 {dvdd} {start + period/2} 30p 30p {period/2 - 30p} {period})
xclock clock_in clk dvdd 0 clock_buffer
vreset reset_in 0 pwl(0 0 {start + 20n} 0 {start + 20.03n} {dvdd})
xreset reset_in rst_n dvdd 0 clock_buffer

* record window, 256 clocks and one more after the settling time, at a
* height that gives the deck's number of input periods to the control section
vrecord record 0 pulse(0 {cycles} {start + settle} 1p 1p {257*period} 1)

vpd pd 0 0
xdut avdd dvdd 0 vin vref clk rst_n pd code0 code1 code2 code3 ready vrail clotiq

* The run is one transient with no stop. Resuming a stopped transient leaves
* d_cosim's outputs late and can reverse its time in the Icarus shim.
.control
save vin vrail clk code0 code1 code2 code3 first_held last_held
+ xdut.t01 xdut.t02 xdut.t03 xdut.t04 xdut.t05 xdut.t06 xdut.t07 xdut.t08
+ xdut.t09 xdut.t10 xdut.t11 xdut.t12 xdut.t13 xdut.t14 xdut.t15
+ xdut.tb01 xdut.tb02 xdut.tb03 xdut.tb04 xdut.tb05 xdut.tb06 xdut.tb07 xdut.tb08
+ xdut.tb09 xdut.tb10 xdut.tb11 xdut.tb12 xdut.tb13 xdut.tb14 xdut.tb15
+ xdut.d01 xdut.d02 xdut.d03 xdut.d04 xdut.d05 xdut.d06 xdut.d07 xdut.d08
+ xdut.d09 xdut.d10 xdut.d11 xdut.d12 xdut.d13 xdut.d14 xdut.d15

* timing, read from the sources
let periods = @vrecord[pulse][1]
let record_start = @vrecord[pulse][2]
let record_end = record_start + @vrecord[pulse][5]
let sine_start = @vclock[pulse][2] - @vclock[pulse][6]/2

* At most 100 ns a step: on the 0.48 mV/us sweep the hold switches open one
* step after the crossing, so a step holds them within 0.05 mV of it.
tran 400n $&record_end 0 100n

* fifteen transitions on the sweep, each held to a first rise before the sine
let transitions = vector(15)
let found = 0
foreach index 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let transition_v = -1
  let transition_s = 2*sine_start
  let difference = v(xdut.t$index) - v(xdut.tb$index)
  meas tran transition_v find v(vin) when difference=0 rise=1
  meas tran transition_s when difference=0 rise=1
  if transition_v > 0 & transition_s < sine_start
    let transitions[found] = transition_v
    let found = found + 1
  else
    echo "error: comparator $index does not trip on the sweep"
  end
end

* the held full scale must be the one measured
let lsb = (transitions[14] - transitions[0])/14
let centre = (transitions[0] + transitions[14])/2
let last = length(time) - 1
let held_error = max(abs(v(first_held)[last] - transitions[0]), abs(v(last_held)[last] - transitions[14]))
if found < 15 | lsb <= 0 | held_error > 0.1m
  echo "error: full scale not found ($&found transitions, held values off by $&held_error V), no record written"
else
  meas tran vin_min min v(vin) from=$&record_start to=$&record_end
  meas tran vin_max max v(vin) from=$&record_start to=$&record_end
  meas tran vrail_min min v(vrail) from=$&record_start to=$&record_end
  meas tran vrail_max max v(vrail) from=$&record_start to=$&record_end
  let vrail_pp_mv = 1e3*(vrail_max - vrail_min)
  let lsb_mv = 1e3*lsb
  let first_transition_v = transitions[0]
  let last_transition_v = transitions[14]
  echo "first_transition_v = $&first_transition_v"
  echo "last_transition_v = $&last_transition_v"
  echo "lsb_mv = $&lsb_mv"
  echo "centre_v = $&centre"
  echo "vrail_pp_mv = $&vrail_pp_mv"
  echo "vin_min = $&vin_min"
  echo "vin_max = $&vin_max"

  let cycles = 0*time + periods
  set wr_singlescale
  set wr_vecnames
  wrdata sine.txt clk code0 code1 code2 code3 vin vrail cycles
  + xdut.d01 xdut.d02 xdut.d03 xdut.d04 xdut.d05 xdut.d06 xdut.d07 xdut.d08
  + xdut.d09 xdut.d10 xdut.d11 xdut.d12 xdut.d13 xdut.d14 xdut.d15
end
.endc
.end
