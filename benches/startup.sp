kirshunt front end start-up, both supply orders, at offset words 0, +127 and -127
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

* Gain word 16 in every copy. Each supply order runs at offset words 0, +127 and -127. The trim
* array's gate comes up with AVDD, with the array off, and only the 100 nA of xm_tr3 pulls it to
* its operating point, so a large word settles far later than word 0. The offset pins and the
* outputs carry what the macro gives them: 100 Ohm from each trim pin to its level, 20 fF of wire
* on each output.

* RAIL FIRST, WORD 0
vraila raila 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavdda avdda 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasa 0 ibiasa pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcma vcmsrca 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 0.6)
rcma vcmsrca vcma 1k
rshunta raila shna 0.1
iloada shna 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdiva raila shna sumpa sumna sinkga vcma 0 divider
xcmampa raila sumpa sumna vcma sinkga 0 cmamp
rt0a t0a 0 100
rt1a t1a 0 100
rt2a t2a 0 100
rt3a t3a 0 100
rt4a t4a 0 100
rt5a t5a 0 100
rt6a t6a 0 100
rt7a t7a 0 100
xampa sumpa sumna outpa outna vcma ibiasa t0a t1a t2a t3a t4a t5a t6a t7a avdda 0 amp
xgaina sumpa outna sumna outpa 0 0 0 0 avdda raila avdda 0 gainnet
xwire_outpa outpa 0 cparasitic c=20f
xwire_outna outna 0 cparasitic c=20f

* AVDD FIRST, WORD 0
vrailb railb 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddb avddb 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasb 0 ibiasb pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcmb vcmsrcb 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 0.6)
rcmb vcmsrcb vcmb 1k
rshuntb railb shnb 0.1
iloadb shnb 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivb railb shnb sumpb sumnb sinkgb vcmb 0 divider
xcmampb railb sumpb sumnb vcmb sinkgb 0 cmamp
rt0b t0b 0 100
rt1b t1b 0 100
rt2b t2b 0 100
rt3b t3b 0 100
rt4b t4b 0 100
rt5b t5b 0 100
rt6b t6b 0 100
rt7b t7b 0 100
xampb sumpb sumnb outpb outnb vcmb ibiasb t0b t1b t2b t3b t4b t5b t6b t7b avddb 0 amp
xgainb sumpb outnb sumnb outpb 0 0 0 0 avddb railb avddb 0 gainnet
xwire_outpb outpb 0 cparasitic c=20f
xwire_outnb outnb 0 cparasitic c=20f

* RAIL FIRST, WORD +127
vrailc railc 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavddc avddc 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasc 0 ibiasc pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcmc vcmsrcc 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 0.6)
rcmc vcmsrcc vcmc 1k
rshuntc railc shnc 0.1
iloadc shnc 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdivc railc shnc sumpc sumnc sinkgc vcmc 0 divider
xcmampc railc sumpc sumnc vcmc sinkgc 0 cmamp
rt0c t0c avddc 100
rt1c t1c avddc 100
rt2c t2c avddc 100
rt3c t3c avddc 100
rt4c t4c avddc 100
rt5c t5c avddc 100
rt6c t6c avddc 100
rt7c t7c avddc 100
xampc sumpc sumnc outpc outnc vcmc ibiasc t0c t1c t2c t3c t4c t5c t6c t7c avddc 0 amp
xgainc sumpc outnc sumnc outpc 0 0 0 0 avddc railc avddc 0 gainnet
xwire_outpc outpc 0 cparasitic c=20f
xwire_outnc outnc 0 cparasitic c=20f

* RAIL FIRST, WORD -127
vraild raild 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} {vrail})
vavddd avddd 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} {vdd})
ibiasd 0 ibiasd pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 10u)
vcmd vcmsrcd 0 pwl(0 0 {tsecond} 0 {tsecond+vdd/1e6} 0.6)
rcmd vcmsrcd vcmd 1k
rshuntd raild shnd 0.1
iloadd shnd 0 pwl(0 0 {tfirst} 0 {tfirst+vrail/slew} 0.5)
xdivd raild shnd sumpd sumnd sinkgd vcmd 0 divider
xcmampd raild sumpd sumnd vcmd sinkgd 0 cmamp
rt0d t0d avddd 100
rt1d t1d avddd 100
rt2d t2d avddd 100
rt3d t3d avddd 100
rt4d t4d avddd 100
rt5d t5d avddd 100
rt6d t6d avddd 100
rt7d t7d 0 100
xampd sumpd sumnd outpd outnd vcmd ibiasd t0d t1d t2d t3d t4d t5d t6d t7d avddd 0 amp
xgaind sumpd outnd sumnd outpd 0 0 0 0 avddd raild avddd 0 gainnet
xwire_outpd outpd 0 cparasitic c=20f
xwire_outnd outnd 0 cparasitic c=20f

* AVDD FIRST, WORD +127
vraile raile 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavdde avdde 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiase 0 ibiase pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcme vcmsrce 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 0.6)
rcme vcmsrce vcme 1k
rshunte raile shne 0.1
iloade shne 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdive raile shne sumpe sumne sinkge vcme 0 divider
xcmampe raile sumpe sumne vcme sinkge 0 cmamp
rt0e t0e avdde 100
rt1e t1e avdde 100
rt2e t2e avdde 100
rt3e t3e avdde 100
rt4e t4e avdde 100
rt5e t5e avdde 100
rt6e t6e avdde 100
rt7e t7e avdde 100
xampe sumpe sumne outpe outne vcme ibiase t0e t1e t2e t3e t4e t5e t6e t7e avdde 0 amp
xgaine sumpe outne sumne outpe 0 0 0 0 avdde raile avdde 0 gainnet
xwire_outpe outpe 0 cparasitic c=20f
xwire_outne outne 0 cparasitic c=20f

* AVDD FIRST, WORD -127
vrailf railf 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} {vrail})
vavddf avddf 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} {vdd})
ibiasf 0 ibiasf pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 10u)
vcmf vcmsrcf 0 pwl(0 0 {tfirst} 0 {tfirst+vdd/1e6} 0.6)
rcmf vcmsrcf vcmf 1k
rshuntf railf shnf 0.1
iloadf shnf 0 pwl(0 0 {tsecond} 0 {tsecond+vrail/slew} 0.5)
xdivf railf shnf sumpf sumnf sinkgf vcmf 0 divider
xcmampf railf sumpf sumnf vcmf sinkgf 0 cmamp
rt0f t0f avddf 100
rt1f t1f avddf 100
rt2f t2f avddf 100
rt3f t3f avddf 100
rt4f t4f avddf 100
rt5f t5f avddf 100
rt6f t6f avddf 100
rt7f t7f 0 100
xampf sumpf sumnf outpf outnf vcmf ibiasf t0f t1f t2f t3f t4f t5f t6f t7f avddf 0 amp
xgainf sumpf outnf sumnf outpf 0 0 0 0 avddf railf avddf 0 gainnet
xwire_outpf outpf 0 cparasitic c=20f
xwire_outnf outnf 0 cparasitic c=20f

* ONE CODE AT THE OUTPUT
* A copy at word 0 on steady supplies, swept at DC over 100 mA (50 codes) of load, gives the output
* differential of one code at these words and this corner.
vrailr railr 0 {vrail}
vavddr avddr 0 {vdd}
ibiasr 0 ibiasr 10u
vcmr vcmsrcr 0 0.6
rcmr vcmsrcr vcmr 1k
rshuntr railr shnr 0.1
iloadr shnr 0 0.5
xdivr railr shnr sumpr sumnr sinkgr vcmr 0 divider
xcmampr railr sumpr sumnr vcmr sinkgr 0 cmamp
xampr sumpr sumnr outpr outnr vcmr ibiasr 0 0 0 0 0 0 0 0 avddr 0 amp
xgainr sumpr outnr sumnr outpr 0 0 0 0 avddr railr avddr 0 gainnet
xwire_outpr outpr 0 cparasitic c=20f
xwire_outnr outnr 0 cparasitic c=20f

.control
set num_threads=1
dc iloadr 0.45 0.55 0.1
let code_mv = abs((v(outpr)[1] - v(outnr)[1]) - (v(outpr)[0] - v(outnr)[0])) / 50 * 1e3
tran 10n 70u 0 20n
let lsb_mv = dc1.code_mv

* SETTLED FRONT END
* From the later supply at 90 % until each summing node at word 0 stays within 1 mV of its final
* value.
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

* VALID CODE
* From the later supply at 90 % until the differential output stays within one code of its final
* value, the rail-step row's measure of settled. The output must also hold within a tenth of a
* code over the last 10 us, or the record was too short to tell and the copy reads its whole
* length after the later supply.
let tail = vecmax((time le time[last] - 10u) * vector(length(time)))
let later_a = t90a
let later_c = t90a
let later_d = t90a
let later_b = t90b
let later_e = t90b
let later_f = t90b
let valid_us = 0
let flat_code = 0
foreach copy a b c d e f
  let vd = v(outp$copy) - v(outn$copy)
  let flat = abs(vd[last] - vd[tail]) / (lsb_mv * 1e-3)
  let late = vecmax((abs(vd - vd[last]) gt lsb_mv * 1e-3) * time) - later_$copy
  let late = (flat le 0.1) * late + (flat gt 0.1) * (time[last] - later_$copy)
  let late = (late gt 0) * late * 1e6
  let final = vd[last] * 1e3
  echo "copy $copy: final output $&final mV, within one code from $&late us"
  let flat_code = (flat gt flat_code) * flat + (flat le flat_code) * flat_code
  let valid_us = (late gt valid_us) * late + (late le valid_us) * valid_us
  let valid_$copy = late
end
let valid_word0_us = (valid_a gt valid_b) * valid_a + (valid_a le valid_b) * valid_b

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
print settle_us peak_sum_v lsb_mv flat_code valid_word0_us valid_us
.endc
.end
