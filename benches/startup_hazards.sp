kirshunt front end start-up hazards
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

* Offset trim at zero and gain trim at its nominal word 16 in every copy.

* RAIL FIRST, VCM DRIVEN
vrailrd railrd 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavddrd avddrd 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasrd 0 ibiasrd pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcmrd vcmsrcrd 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 0.6)
rcmrd vcmsrcrd vcmrd 1k
rshuntrd railrd shnrd 0.1
iloadrd shnrd 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdivrd railrd shnrd sumprd sumnrd sinkgrd vcmrd 0 divider
xcmamprd railrd sumprd sumnrd vcmrd sinkgrd 0 cmamp
xamprd sumprd sumnrd outprd outnrd vcmrd ibiasrd 0 0 0 0 0 0 0 0 avddrd 0 amp
xgainrd sumprd outnrd sumnrd outprd 0 0 0 0 avddrd railrd avddrd 0 gainnet

* RAIL FIRST, VCM OPEN
vrailro railro 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavddro avddro 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasro 0 ibiasro pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
rshuntro railro shnro 0.1
iloadro shnro 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdivro railro shnro sumpro sumnro sinkgro vcmro 0 divider
xcmampro railro sumpro sumnro vcmro sinkgro 0 cmamp
xampro sumpro sumnro outpro outnro vcmro ibiasro 0 0 0 0 0 0 0 0 avddro 0 amp
xgainro sumpro outnro sumnro outpro 0 0 0 0 avddro railro avddro 0 gainnet

* RAIL FIRST, VCM AT 0 V
vrailrz railrz 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavddrz avddrz 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasrz 0 ibiasrz pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcmrz vcmrz 0 0
rshuntrz railrz shnrz 0.1
iloadrz shnrz 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdivrz railrz shnrz sumprz sumnrz sinkgrz vcmrz 0 divider
xcmamprz railrz sumprz sumnrz vcmrz sinkgrz 0 cmamp
xamprz sumprz sumnrz outprz outnrz vcmrz ibiasrz 0 0 0 0 0 0 0 0 avddrz 0 amp
xgainrz sumprz outnrz sumnrz outprz 0 0 0 0 avddrz railrz avddrz 0 gainnet

* AVDD FIRST, VCM DRIVEN
vrailad railad 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddad avddad 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasad 0 ibiasad pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcmad vcmsrcad 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 0.6)
rcmad vcmsrcad vcmad 1k
rshuntad railad shnad 0.1
iloadad shnad 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivad railad shnad sumpad sumnad sinkgad vcmad 0 divider
xcmampad railad sumpad sumnad vcmad sinkgad 0 cmamp
xampad sumpad sumnad outpad outnad vcmad ibiasad 0 0 0 0 0 0 0 0 avddad 0 amp
xgainad sumpad outnad sumnad outpad 0 0 0 0 avddad railad avddad 0 gainnet

* AVDD FIRST, VCM OPEN
vrailao railao 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddao avddao 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasao 0 ibiasao pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
rshuntao railao shnao 0.1
iloadao shnao 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivao railao shnao sumpao sumnao sinkgao vcmao 0 divider
xcmampao railao sumpao sumnao vcmao sinkgao 0 cmamp
xampao sumpao sumnao outpao outnao vcmao ibiasao 0 0 0 0 0 0 0 0 avddao 0 amp
xgainao sumpao outnao sumnao outpao 0 0 0 0 avddao railao avddao 0 gainnet

* AVDD FIRST, VCM AT 0 V
vrailaz railaz 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddaz avddaz 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasaz 0 ibiasaz pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcmaz vcmaz 0 0
rshuntaz railaz shnaz 0.1
iloadaz shnaz 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivaz railaz shnaz sumpaz sumnaz sinkgaz vcmaz 0 divider
xcmampaz railaz sumpaz sumnaz vcmaz sinkgaz 0 cmamp
xampaz sumpaz sumnaz outpaz outnaz vcmaz ibiasaz 0 0 0 0 0 0 0 0 avddaz 0 amp
xgainaz sumpaz outnaz sumnaz outpaz 0 0 0 0 avddaz railaz avddaz 0 gainnet

.control
set num_threads=1
let peaks = vector(3)
let index = 0
foreach rate 1e5 1e6 1e7
  alterparam slew=$rate
  reset
  tran 10n 60u 0 10n
  let peak = 0
  let over = -10
  let high = vecmax(v(sumprd))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumprd) - v(avddrd))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnrd))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnrd) - v(avddrd))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumpro))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumpro) - v(avddro))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnro))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnro) - v(avddro))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumprz))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumprz) - v(avddrz))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnrz))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnrz) - v(avddrz))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumpad))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumpad) - v(avddad))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnad))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnad) - v(avddad))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumpao))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumpao) - v(avddao))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnao))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnao) - v(avddao))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumpaz))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumpaz) - v(avddaz))
  let over = (high gt over) * high + (high le over) * over
  let high = vecmax(v(sumnaz))
  let peak = (high gt peak) * high + (high le peak) * peak
  let high = vecmax(v(sumnaz) - v(avddaz))
  let over = (high gt over) * high + (high le over) * over
  let peaks[index] = peak
  echo "rail ramp $rate V/s: highest summing node $&peak V, highest over AVDD $&over V"
  let index = index + 1
  destroy all
end
let peak_sum_v = vecmax(peaks)
print peak_sum_v
.endc
.end
