clotiq ldo rail at a fixed load: the bank's typical current, the bias and the reference ideal
vavdd avdd 0 {vdd}
vvref vref 0 0.7
iibias 0 ibias {ibias_ua*1u}
iload vrail 0 706u
xldo avdd 0 vref ibias vrail 0 avdd ldo

.control
set noaskquit
op
let rail = v(vrail)
echo vrail_v = $&rail
.endc

.end
