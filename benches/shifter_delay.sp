clotiq shifter_delay: t to d of every level shifter in the row, rising and falling
* t and tb come from two inverters on a 1.40 V rail, lvt 0.84/0.35 as the
* bank's last two gain stages, so they have the bank's edges and tb leads t
* as it does there. second, the node before them, ramps about as slowly as
* in a comparator, rising more slowly than it falls.
vrail vrail 0 1.40
vdvdd dvdd 0 {dvdd}
vsecond second 0 pwl(0 0 2n 0 2.45n 1.40 12n 1.40 12.3n 0)

xpb01 tb01 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb01 tb01 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt01 t01 tb01 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt01 t01 tb01 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb02 tb02 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb02 tb02 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt02 t02 tb02 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt02 t02 tb02 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb03 tb03 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb03 tb03 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt03 t03 tb03 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt03 t03 tb03 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb04 tb04 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb04 tb04 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt04 t04 tb04 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt04 t04 tb04 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb05 tb05 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb05 tb05 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt05 t05 tb05 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt05 t05 tb05 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb06 tb06 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb06 tb06 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt06 t06 tb06 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt06 t06 tb06 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb07 tb07 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb07 tb07 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt07 t07 tb07 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt07 t07 tb07 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb08 tb08 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb08 tb08 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt08 t08 tb08 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt08 t08 tb08 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb09 tb09 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb09 tb09 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt09 t09 tb09 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt09 t09 tb09 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb10 tb10 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb10 tb10 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt10 t10 tb10 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt10 t10 tb10 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb11 tb11 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb11 tb11 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt11 t11 tb11 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt11 t11 tb11 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb12 tb12 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb12 tb12 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt12 t12 tb12 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt12 t12 tb12 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb13 tb13 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb13 tb13 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt13 t13 tb13 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt13 t13 tb13 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb14 tb14 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb14 tb14 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt14 t14 tb14 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt14 t14 tb14 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb15 tb15 second vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb15 tb15 second 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt15 t15 tb15 vrail vrail sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnt15 t15 tb15 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

xrow t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

* d is loaded as the encoder's input bridge loads it
cd01 d01 0 2f
cd02 d02 0 2f
cd03 d03 0 2f
cd04 d04 0 2f
cd05 d05 0 2f
cd06 d06 0 2f
cd07 d07 0 2f
cd08 d08 0 2f
cd09 d09 0 2f
cd10 d10 0 2f
cd11 d11 0 2f
cd12 d12 0 2f
cd13 d13 0 2f
cd14 d14 0 2f
cd15 d15 0 2f

.control
set num_threads=1
let half = @vdvdd[dc] / 2
tran 1p 22n

* t rises about 2 ns and falls about 12 ns
let rising = vector(15)
let falling = vector(15)
let k = 1
while k le 15
  if k lt 10
    set input = t0$&k
    set output = d0$&k
  else
    set input = t$&k
    set output = d$&k
  end
  meas tran up trig v($input) val=0.70 rise=1 targ v($output) val=$&half rise=1
  meas tran down trig v($input) val=0.70 fall=1 targ v($output) val=$&half fall=1
  let rising[k - 1] = up
  let falling[k - 1] = down
  unlet up
  unlet down
  let k = k + 1
end
let delay_rise_ps = 1e12 * vecmax(rising)
let delay_fall_ps = 1e12 * vecmax(falling)
let delay_ps = max(delay_rise_ps, delay_fall_ps)
let spread_ps = 1e12 * max(vecmax(rising) - vecmin(rising), vecmax(falling) - vecmin(falling))
print delay_rise_ps delay_fall_ps delay_ps spread_ps
.endc
.end
