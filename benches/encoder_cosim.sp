clotiq encoder_cosim: thermometer sequence through d_cosim at 250 MHz
* Each d input is one pulse a pass, so the 34-sample pass reads
* 0, 1, ..., 15, 14, ..., 0, 0, 0, 0 and is run twice. Inputs change on the
* falling clock edge, and sample i is taken by the rising edge at
* 22n + 4n*(wake + i), after the wake count that holds the code at 0.
.include circuits/encoder_cosim.spice

.param period=4n
* the SPICE view's wake count
.param wake=4
.param start={20n + wake*period}
.csparam wake={wake}

vdvdd dvdd 0 {dvdd}
vclock clk 0 pulse(0 {dvdd} 2n 30p 30p {period/2 - 30p} {period})
vreset rst_n 0 pwl(0 0 9n 0 9.03n {dvdd})
vpd pd 0 0

* d_k is high from sample k to sample 30 - k of each pass
vd01 d01 0 pulse(0 {dvdd} {start + 1*period} 30p 30p {29*period - 30p} {34*period})
vd02 d02 0 pulse(0 {dvdd} {start + 2*period} 30p 30p {27*period - 30p} {34*period})
vd03 d03 0 pulse(0 {dvdd} {start + 3*period} 30p 30p {25*period - 30p} {34*period})
vd04 d04 0 pulse(0 {dvdd} {start + 4*period} 30p 30p {23*period - 30p} {34*period})
vd05 d05 0 pulse(0 {dvdd} {start + 5*period} 30p 30p {21*period - 30p} {34*period})
vd06 d06 0 pulse(0 {dvdd} {start + 6*period} 30p 30p {19*period - 30p} {34*period})
vd07 d07 0 pulse(0 {dvdd} {start + 7*period} 30p 30p {17*period - 30p} {34*period})
vd08 d08 0 pulse(0 {dvdd} {start + 8*period} 30p 30p {15*period - 30p} {34*period})
vd09 d09 0 pulse(0 {dvdd} {start + 9*period} 30p 30p {13*period - 30p} {34*period})
vd10 d10 0 pulse(0 {dvdd} {start + 10*period} 30p 30p {11*period - 30p} {34*period})
vd11 d11 0 pulse(0 {dvdd} {start + 11*period} 30p 30p {9*period - 30p} {34*period})
vd12 d12 0 pulse(0 {dvdd} {start + 12*period} 30p 30p {7*period - 30p} {34*period})
vd13 d13 0 pulse(0 {dvdd} {start + 13*period} 30p 30p {5*period - 30p} {34*period})
vd14 d14 0 pulse(0 {dvdd} {start + 14*period} 30p 30p {3*period - 30p} {34*period})
vd15 d15 0 pulse(0 {dvdd} {start + 15*period} 30p 30p {1*period - 30p} {34*period})

xdut clk rst_n pd d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 ready dvdd 0 encoder_cosim

* Linearized on the 4 ns grid, point m falls on a falling clock edge, so the
* code of sample i is read at point wake + i + 7, one clock after the rising
* edge that loads it into the output register.
.control
save code0 code1 code2 code3 ready dvdd
let stop = 300n + wake*4n
tran 4n $&stop 0 50p

* wake count
* Clock edge j rises at 2n + 4n*j and rst_n is released before edge 2, so the
* edges from the release to ready are counted from edge 2. The code must stay
* at 0 and ready low up to point wake + 1, and ready must be high from there on.
let half = v(dvdd)[0] / 2
meas tran ready_at when v(ready)=$&half rise=1
let ready_clocks = floor((ready_at - 2n) / 4n) - 1
set ready_clocks = $&ready_clocks
linearize code0 code1 code2 code3 ready dvdd
let value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)) / v(dvdd)
let flag = v(ready) / v(dvdd)
let wake_errors = 0
let last = length(flag) - 1
if vecmax(abs(value[0,wake + 1])) > 0.25
  let wake_errors = wake_errors + 1
end
if vecmax(flag[0,wake + 1]) > 0.5
  let wake_errors = wake_errors + 1
end
if vecmin(flag[wake + 2,$&last]) < 0.5
  let wake_errors = wake_errors + 1
end

* thermometer sequence
let errors = 0
let checked = 0
let pass = 0
while pass < 2
  let p = 0
  while p < 34
    let expected = 0
    if p <= 15
      let expected = p
    else
      if p <= 30
        let expected = 30 - p
      end
    end
    let sample = 34*pass + p
    let got = value[wake + sample + 7]
    if abs(got - expected) > 0.25
      let errors = errors + 1
      echo "sample $&sample: code $&got, expected $&expected"
    end
    let checked = checked + 1
    let p = p + 1
  end
  let pass = pass + 1
end

echo "cosim_errors = $&errors"
echo "cosim_checked = $&checked"
echo "cosim_ready_clocks = $ready_clocks"
echo "cosim_wake_errors = $&wake_errors"
.endc
.end
