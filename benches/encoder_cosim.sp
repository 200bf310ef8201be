clotiq encoder_cosim: thermometer sequence through d_cosim at 250 MHz
* Each d input is one pulse a pass, so the 34-sample pass reads
* 0, 1, ..., 15, 14, ..., 0, 0, 0, 0 and is run twice. Inputs change on the
* falling clock edge, and sample i is taken by the rising edge at 22n + 4n*i.
.include circuits/encoder_cosim.spice

.param period=4n
.param start=20n

vdvdd dvdd 0 {dvdd}
vclock clk 0 pulse(0 {dvdd} 2n 30p 30p {period/2 - 30p} {period})
vreset rst_n 0 pwl(0 0 9n 0 9.03n {dvdd})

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

xdut clk rst_n d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15
+ code0 code1 code2 code3 dvdd 0 encoder_cosim

* Linearized on the 4 ns grid, point m falls on a falling clock edge, so the
* code of sample i is read at point i + 7, one clock after the rising edge
* that loads it into the output register.
.control
save code0 code1 code2 code3 dvdd
tran 4n 300n 0 50p
linearize code0 code1 code2 code3 dvdd
let value = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3)) / v(dvdd)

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
    let got = value[sample + 7]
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
.endc
.end
