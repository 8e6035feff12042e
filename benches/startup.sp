kirshunt front end start-up, both supply orders
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/divider.sp
.include ../spice/cmamp.sp
.include ../spice/amp.sp
.include ../spice/gainnet.sp
.options reltol=1e-4 method=gear
.param vdd=1.2 vrail=3.3
.param slew=1e6 tlag=20u tfirst=1u
.param tsecond={tfirst+tlag}
.csparam vdd_c={vdd} vrail_c={vrail} slew_c={slew} tsecond_c={tsecond}

* Offset trim at zero and gain trim at its nominal word 16 in every copy.

* RAIL FIRST
vraila raila 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavdda avdda 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasa 0 ibiasa pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcma vcmsrca 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 0.6)
rcma vcmsrca vcma 1k
rshunta raila shna 0.1
iloada shna 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdiva raila shna sumpa sumna sinkga vcma 0 divider
xcmampa raila sumpa sumna vcma sinkga 0 cmamp
xampa sumpa sumna outpa outna vcma ibiasa 0 0 0 0 0 0 0 0 avdda 0 amp
xgaina sumpa outna sumna outpa 0 0 0 0 avdda raila avdda 0 gainnet

* AVDD FIRST
vrailb railb 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddb avddb 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasb 0 ibiasb pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcmb vcmsrcb 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 0.6)
rcmb vcmsrcb vcmb 1k
rshuntb railb shnb 0.1
iloadb shnb 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivb railb shnb sumpb sumnb sinkgb vcmb 0 divider
xcmampb railb sumpb sumnb vcmb sinkgb 0 cmamp
xampb sumpb sumnb outpb outnb vcmb ibiasb 0 0 0 0 0 0 0 0 avddb 0 amp
xgainb sumpb outnb sumnb outpb 0 0 0 0 avddb railb avddb 0 gainnet

.control
set num_threads=1
tran 10n 60u 0 20n

* settling from the later supply at 90 %
let t90a = tsecond_c + 0.9 * vdd_c / 1e6
let t90b = tsecond_c + 0.9 * vrail_c / slew_c
let last = length(time) - 1
let settle = 0
foreach node sumpa sumna
  let late = vecmax((abs(v($node) - v($node)[last]) gt 1e-3) * time) - t90a
  let settle = (late gt settle) * late + (late le settle) * settle
end
foreach node sumpb sumnb
  let late = vecmax((abs(v($node) - v($node)[last]) gt 1e-3) * time) - t90b
  let settle = (late gt settle) * late + (late le settle) * settle
end
let settle_us = (settle gt 0) * settle * 1e6

let peaks = vector(4)
let peaks[0] = vecmax(v(sumpa))
let peaks[1] = vecmax(v(sumna))
let peaks[2] = vecmax(v(sumpb))
let peaks[3] = vecmax(v(sumnb))
let peak_sum_v = vecmax(peaks)
let overa = vecmax(v(sumpa) - v(avdda))
let overb = vecmax(v(sumpb) - v(avddb))
let finala = v(sumpa)[last]
let finalb = v(sumpb)[last]
echo "final summing node (V): rail first $&finala, AVDD first $&finalb"
echo "highest summing node over AVDD (V): rail first $&overa, AVDD first $&overb"
print settle_us peak_sum_v
.endc
.end
