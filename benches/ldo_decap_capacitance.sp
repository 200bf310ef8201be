clotiq ldo decap: small-signal capacitance from vrail to vss at the rail's 1.40 V
vvrail vrail 0 dc 1.4 ac 1
xdecap vrail 0 ldo_decap

.control
set noaskquit
ac lin 1 1meg 1meg
let capacitance = -imag(i(vvrail))/(2*pi*1e6)*1e12
echo capacitance_pf = $&capacitance
ac lin 1 100meg 100meg
let series = real(-1/i(vvrail))
echo series_resistance_ohm = $&series
.endc

.end
