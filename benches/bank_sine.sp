clotiq bank on a full-scale sine near fs/5

* bench rail, dvdd and input through 50 ohm
* 51/256 of fs (49.8 MHz). The source amplitude makes up for the drop across 50 ohm
* into the bank, so vin is 0.700 V +/- 128 mV (printed as vin_min and vin_max).
vrail vrail 0 1.40
vdvdd dvdd 0 {dvdd}
vsource source 0 dc 0.70 sin(0.70 0.1316 49.8meg 0 0 0)
rsource source vin 50

xbank vin vrail 0 t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15 tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15 tiq_bank
xshifters t01 t02 t03 t04 t05 t06 t07 t08 t09 t10 t11 t12 t13 t14 t15
+ tb01 tb02 tb03 tb04 tb05 tb06 tb07 tb08 tb09 tb10 tb11 tb12 tb13 tb14 tb15
+ d01 d02 d03 d04 d05 d06 d07 d08 d09 d10 d11 d12 d13 d14 d15 dvdd 0 level_shifter_row

.control
set num_threads=1

* DC thresholds first, kept as variables because the transient starts a new plot
dc vsource 0.50 0.98 0.0005
meas dc trip01 when v(t01)=0.7 rise=1
set threshold01 = $&trip01
meas dc trip02 when v(t02)=0.7 rise=1
set threshold02 = $&trip02
meas dc trip03 when v(t03)=0.7 rise=1
set threshold03 = $&trip03
meas dc trip04 when v(t04)=0.7 rise=1
set threshold04 = $&trip04
meas dc trip05 when v(t05)=0.7 rise=1
set threshold05 = $&trip05
meas dc trip06 when v(t06)=0.7 rise=1
set threshold06 = $&trip06
meas dc trip07 when v(t07)=0.7 rise=1
set threshold07 = $&trip07
meas dc trip08 when v(t08)=0.7 rise=1
set threshold08 = $&trip08
meas dc trip09 when v(t09)=0.7 rise=1
set threshold09 = $&trip09
meas dc trip10 when v(t10)=0.7 rise=1
set threshold10 = $&trip10
meas dc trip11 when v(t11)=0.7 rise=1
set threshold11 = $&trip11
meas dc trip12 when v(t12)=0.7 rise=1
set threshold12 = $&trip12
meas dc trip13 when v(t13)=0.7 rise=1
set threshold13 = $&trip13
meas dc trip14 when v(t14)=0.7 rise=1
set threshold14 = $&trip14
meas dc trip15 when v(t15)=0.7 rise=1
set threshold15 = $&trip15

* two periods after one to settle
tran 2p 60n 0 2p
meas tran vin_max max v(vin) from=20n to=60n
meas tran vin_min min v(vin) from=20n to=60n
print vin_min vin_max
meas tran rail_avg_ua avg i(vrail) from=20n to=60n
let rail_ua = -rail_avg_ua * 1e6
print rail_ua

* per comparator: toggled, then rising and falling delay
let toggled = 0
let delays = vector(30)

meas tran high01 max v(t01) from=20n to=60n
meas tran low01 min v(t01) from=20n to=60n
if high01 > 0.7 & low01 < 0.7
  meas tran vin_up01 when v(vin)=$threshold01 rise=1 td=20n
  meas tran t_up01 when v(t01)=0.7 rise=1 td=$&vin_up01
  meas tran vin_down01 when v(vin)=$threshold01 fall=1 td=20n
  meas tran t_down01 when v(t01)=0.7 fall=1 td=$&vin_down01
  let rise01_ps = 1e12 * (t_up01 - vin_up01)
  let fall01_ps = 1e12 * (t_down01 - vin_down01)
  print rise01_ps fall01_ps
  let delays[0] = rise01_ps
  let delays[1] = fall01_ps
  let toggled = toggled + 1
else
  echo "comparator 01 never toggled"
end

meas tran high02 max v(t02) from=20n to=60n
meas tran low02 min v(t02) from=20n to=60n
if high02 > 0.7 & low02 < 0.7
  meas tran vin_up02 when v(vin)=$threshold02 rise=1 td=20n
  meas tran t_up02 when v(t02)=0.7 rise=1 td=$&vin_up02
  meas tran vin_down02 when v(vin)=$threshold02 fall=1 td=20n
  meas tran t_down02 when v(t02)=0.7 fall=1 td=$&vin_down02
  let rise02_ps = 1e12 * (t_up02 - vin_up02)
  let fall02_ps = 1e12 * (t_down02 - vin_down02)
  print rise02_ps fall02_ps
  let delays[2] = rise02_ps
  let delays[3] = fall02_ps
  let toggled = toggled + 1
else
  echo "comparator 02 never toggled"
end

meas tran high03 max v(t03) from=20n to=60n
meas tran low03 min v(t03) from=20n to=60n
if high03 > 0.7 & low03 < 0.7
  meas tran vin_up03 when v(vin)=$threshold03 rise=1 td=20n
  meas tran t_up03 when v(t03)=0.7 rise=1 td=$&vin_up03
  meas tran vin_down03 when v(vin)=$threshold03 fall=1 td=20n
  meas tran t_down03 when v(t03)=0.7 fall=1 td=$&vin_down03
  let rise03_ps = 1e12 * (t_up03 - vin_up03)
  let fall03_ps = 1e12 * (t_down03 - vin_down03)
  print rise03_ps fall03_ps
  let delays[4] = rise03_ps
  let delays[5] = fall03_ps
  let toggled = toggled + 1
else
  echo "comparator 03 never toggled"
end

meas tran high04 max v(t04) from=20n to=60n
meas tran low04 min v(t04) from=20n to=60n
if high04 > 0.7 & low04 < 0.7
  meas tran vin_up04 when v(vin)=$threshold04 rise=1 td=20n
  meas tran t_up04 when v(t04)=0.7 rise=1 td=$&vin_up04
  meas tran vin_down04 when v(vin)=$threshold04 fall=1 td=20n
  meas tran t_down04 when v(t04)=0.7 fall=1 td=$&vin_down04
  let rise04_ps = 1e12 * (t_up04 - vin_up04)
  let fall04_ps = 1e12 * (t_down04 - vin_down04)
  print rise04_ps fall04_ps
  let delays[6] = rise04_ps
  let delays[7] = fall04_ps
  let toggled = toggled + 1
else
  echo "comparator 04 never toggled"
end

meas tran high05 max v(t05) from=20n to=60n
meas tran low05 min v(t05) from=20n to=60n
if high05 > 0.7 & low05 < 0.7
  meas tran vin_up05 when v(vin)=$threshold05 rise=1 td=20n
  meas tran t_up05 when v(t05)=0.7 rise=1 td=$&vin_up05
  meas tran vin_down05 when v(vin)=$threshold05 fall=1 td=20n
  meas tran t_down05 when v(t05)=0.7 fall=1 td=$&vin_down05
  let rise05_ps = 1e12 * (t_up05 - vin_up05)
  let fall05_ps = 1e12 * (t_down05 - vin_down05)
  print rise05_ps fall05_ps
  let delays[8] = rise05_ps
  let delays[9] = fall05_ps
  let toggled = toggled + 1
else
  echo "comparator 05 never toggled"
end

meas tran high06 max v(t06) from=20n to=60n
meas tran low06 min v(t06) from=20n to=60n
if high06 > 0.7 & low06 < 0.7
  meas tran vin_up06 when v(vin)=$threshold06 rise=1 td=20n
  meas tran t_up06 when v(t06)=0.7 rise=1 td=$&vin_up06
  meas tran vin_down06 when v(vin)=$threshold06 fall=1 td=20n
  meas tran t_down06 when v(t06)=0.7 fall=1 td=$&vin_down06
  let rise06_ps = 1e12 * (t_up06 - vin_up06)
  let fall06_ps = 1e12 * (t_down06 - vin_down06)
  print rise06_ps fall06_ps
  let delays[10] = rise06_ps
  let delays[11] = fall06_ps
  let toggled = toggled + 1
else
  echo "comparator 06 never toggled"
end

meas tran high07 max v(t07) from=20n to=60n
meas tran low07 min v(t07) from=20n to=60n
if high07 > 0.7 & low07 < 0.7
  meas tran vin_up07 when v(vin)=$threshold07 rise=1 td=20n
  meas tran t_up07 when v(t07)=0.7 rise=1 td=$&vin_up07
  meas tran vin_down07 when v(vin)=$threshold07 fall=1 td=20n
  meas tran t_down07 when v(t07)=0.7 fall=1 td=$&vin_down07
  let rise07_ps = 1e12 * (t_up07 - vin_up07)
  let fall07_ps = 1e12 * (t_down07 - vin_down07)
  print rise07_ps fall07_ps
  let delays[12] = rise07_ps
  let delays[13] = fall07_ps
  let toggled = toggled + 1
else
  echo "comparator 07 never toggled"
end

meas tran high08 max v(t08) from=20n to=60n
meas tran low08 min v(t08) from=20n to=60n
if high08 > 0.7 & low08 < 0.7
  meas tran vin_up08 when v(vin)=$threshold08 rise=1 td=20n
  meas tran t_up08 when v(t08)=0.7 rise=1 td=$&vin_up08
  meas tran vin_down08 when v(vin)=$threshold08 fall=1 td=20n
  meas tran t_down08 when v(t08)=0.7 fall=1 td=$&vin_down08
  let rise08_ps = 1e12 * (t_up08 - vin_up08)
  let fall08_ps = 1e12 * (t_down08 - vin_down08)
  print rise08_ps fall08_ps
  let delays[14] = rise08_ps
  let delays[15] = fall08_ps
  let toggled = toggled + 1
else
  echo "comparator 08 never toggled"
end

meas tran high09 max v(t09) from=20n to=60n
meas tran low09 min v(t09) from=20n to=60n
if high09 > 0.7 & low09 < 0.7
  meas tran vin_up09 when v(vin)=$threshold09 rise=1 td=20n
  meas tran t_up09 when v(t09)=0.7 rise=1 td=$&vin_up09
  meas tran vin_down09 when v(vin)=$threshold09 fall=1 td=20n
  meas tran t_down09 when v(t09)=0.7 fall=1 td=$&vin_down09
  let rise09_ps = 1e12 * (t_up09 - vin_up09)
  let fall09_ps = 1e12 * (t_down09 - vin_down09)
  print rise09_ps fall09_ps
  let delays[16] = rise09_ps
  let delays[17] = fall09_ps
  let toggled = toggled + 1
else
  echo "comparator 09 never toggled"
end

meas tran high10 max v(t10) from=20n to=60n
meas tran low10 min v(t10) from=20n to=60n
if high10 > 0.7 & low10 < 0.7
  meas tran vin_up10 when v(vin)=$threshold10 rise=1 td=20n
  meas tran t_up10 when v(t10)=0.7 rise=1 td=$&vin_up10
  meas tran vin_down10 when v(vin)=$threshold10 fall=1 td=20n
  meas tran t_down10 when v(t10)=0.7 fall=1 td=$&vin_down10
  let rise10_ps = 1e12 * (t_up10 - vin_up10)
  let fall10_ps = 1e12 * (t_down10 - vin_down10)
  print rise10_ps fall10_ps
  let delays[18] = rise10_ps
  let delays[19] = fall10_ps
  let toggled = toggled + 1
else
  echo "comparator 10 never toggled"
end

meas tran high11 max v(t11) from=20n to=60n
meas tran low11 min v(t11) from=20n to=60n
if high11 > 0.7 & low11 < 0.7
  meas tran vin_up11 when v(vin)=$threshold11 rise=1 td=20n
  meas tran t_up11 when v(t11)=0.7 rise=1 td=$&vin_up11
  meas tran vin_down11 when v(vin)=$threshold11 fall=1 td=20n
  meas tran t_down11 when v(t11)=0.7 fall=1 td=$&vin_down11
  let rise11_ps = 1e12 * (t_up11 - vin_up11)
  let fall11_ps = 1e12 * (t_down11 - vin_down11)
  print rise11_ps fall11_ps
  let delays[20] = rise11_ps
  let delays[21] = fall11_ps
  let toggled = toggled + 1
else
  echo "comparator 11 never toggled"
end

meas tran high12 max v(t12) from=20n to=60n
meas tran low12 min v(t12) from=20n to=60n
if high12 > 0.7 & low12 < 0.7
  meas tran vin_up12 when v(vin)=$threshold12 rise=1 td=20n
  meas tran t_up12 when v(t12)=0.7 rise=1 td=$&vin_up12
  meas tran vin_down12 when v(vin)=$threshold12 fall=1 td=20n
  meas tran t_down12 when v(t12)=0.7 fall=1 td=$&vin_down12
  let rise12_ps = 1e12 * (t_up12 - vin_up12)
  let fall12_ps = 1e12 * (t_down12 - vin_down12)
  print rise12_ps fall12_ps
  let delays[22] = rise12_ps
  let delays[23] = fall12_ps
  let toggled = toggled + 1
else
  echo "comparator 12 never toggled"
end

meas tran high13 max v(t13) from=20n to=60n
meas tran low13 min v(t13) from=20n to=60n
if high13 > 0.7 & low13 < 0.7
  meas tran vin_up13 when v(vin)=$threshold13 rise=1 td=20n
  meas tran t_up13 when v(t13)=0.7 rise=1 td=$&vin_up13
  meas tran vin_down13 when v(vin)=$threshold13 fall=1 td=20n
  meas tran t_down13 when v(t13)=0.7 fall=1 td=$&vin_down13
  let rise13_ps = 1e12 * (t_up13 - vin_up13)
  let fall13_ps = 1e12 * (t_down13 - vin_down13)
  print rise13_ps fall13_ps
  let delays[24] = rise13_ps
  let delays[25] = fall13_ps
  let toggled = toggled + 1
else
  echo "comparator 13 never toggled"
end

meas tran high14 max v(t14) from=20n to=60n
meas tran low14 min v(t14) from=20n to=60n
if high14 > 0.7 & low14 < 0.7
  meas tran vin_up14 when v(vin)=$threshold14 rise=1 td=20n
  meas tran t_up14 when v(t14)=0.7 rise=1 td=$&vin_up14
  meas tran vin_down14 when v(vin)=$threshold14 fall=1 td=20n
  meas tran t_down14 when v(t14)=0.7 fall=1 td=$&vin_down14
  let rise14_ps = 1e12 * (t_up14 - vin_up14)
  let fall14_ps = 1e12 * (t_down14 - vin_down14)
  print rise14_ps fall14_ps
  let delays[26] = rise14_ps
  let delays[27] = fall14_ps
  let toggled = toggled + 1
else
  echo "comparator 14 never toggled"
end

meas tran high15 max v(t15) from=20n to=60n
meas tran low15 min v(t15) from=20n to=60n
if high15 > 0.7 & low15 < 0.7
  meas tran vin_up15 when v(vin)=$threshold15 rise=1 td=20n
  meas tran t_up15 when v(t15)=0.7 rise=1 td=$&vin_up15
  meas tran vin_down15 when v(vin)=$threshold15 fall=1 td=20n
  meas tran t_down15 when v(t15)=0.7 fall=1 td=$&vin_down15
  let rise15_ps = 1e12 * (t_up15 - vin_up15)
  let fall15_ps = 1e12 * (t_down15 - vin_down15)
  print rise15_ps fall15_ps
  let delays[28] = rise15_ps
  let delays[29] = fall15_ps
  let toggled = toggled + 1
else
  echo "comparator 15 never toggled"
end

let untoggled = 15 - toggled
print untoggled

* spread over every rising and falling delay, when all toggled
if toggled = 15
  let delay_mean_ps = mean(delays)
  let delay_rms_ps = sqrt(mean((delays - delay_mean_ps)^2))
  let delay_pp_ps = vecmax(delays) - vecmin(delays)
  print delay_mean_ps delay_rms_ps delay_pp_ps
end
.endc
.end
