kirshunt divider common-mode loop, Tian's method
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

* The loop is cut at the sink gates. Two identical copies take the voltage and the current
* injection in one AC run, so the result does not depend on plot names once decks are merged.
* Offset trim at zero and gain trim at its nominal word 16.

* VOLTAGE INJECTION
vdiv1rail div1rail 0 {vrail}
rdiv1shunt div1rail div1shn 0.1
idiv1load div1shn 0 0.5
vdiv1cm div1cmsrc 0 0.6
rdiv1cm div1cmsrc div1cm 1k
vdiv1avdd div1avdd 0 {vdd}
idiv1bias 0 div1ibias 10u
xdiv1amp div1sump div1sumn div1outp div1outn div1cm div1ibias 0 0 0 0 0 0 0 0 div1avdd 0 amp
xdiv1gainp div1sump div1outn 0 0 0 0 div1avdd div1rail div1avdd 0 gainnet
xdiv1gainn div1sumn div1outp 0 0 0 0 div1avdd div1rail div1avdd 0 gainnet
xdiv1divider div1rail div1shn div1sump div1sumn div1sinkg div1cm 0 divider
xdiv1cmamp div1rail div1sump div1sumn div1cm div1sinkgamp 0 cmamp
vdiv1break div1sinkgamp div1sinkg dc 0 ac 1
idiv1inject 0 div1sinkg dc 0 ac 0

* CURRENT INJECTION
vdiv2rail div2rail 0 {vrail}
rdiv2shunt div2rail div2shn 0.1
idiv2load div2shn 0 0.5
vdiv2cm div2cmsrc 0 0.6
rdiv2cm div2cmsrc div2cm 1k
vdiv2avdd div2avdd 0 {vdd}
idiv2bias 0 div2ibias 10u
xdiv2amp div2sump div2sumn div2outp div2outn div2cm div2ibias 0 0 0 0 0 0 0 0 div2avdd 0 amp
xdiv2gainp div2sump div2outn 0 0 0 0 div2avdd div2rail div2avdd 0 gainnet
xdiv2gainn div2sumn div2outp 0 0 0 0 div2avdd div2rail div2avdd 0 gainnet
xdiv2divider div2rail div2shn div2sump div2sumn div2sinkg div2cm 0 divider
xdiv2cmamp div2rail div2sump div2sumn div2cm div2sinkgamp 0 cmamp
vdiv2break div2sinkgamp div2sinkg dc 0 ac 0
idiv2inject 0 div2sinkg dc 0 ac 1

.control
set num_threads=1
op
set divok = 0
if (v(div1sump) gt 0.5) & (v(div1sump) lt 0.7) & (v(div1sinkg) gt 0.5) & (v(div1sinkg) lt 2)
  set divok = 1
end
echo "divider operating point (V): summing nodes $&v(div1sump) $&v(div1sumn), sink gate $&v(div1sinkg)"
ac dec 40 10 1g

* return ratio from the two injections
let divv1 = v(div1sinkgamp)
let divi1 = -vdiv1break#branch
let divv2 = v(div2sinkgamp)
let divi2 = -vdiv2break#branch
let divloop = 1 / (2 * (divi1 * divv2 - divv1 * divi2) + divv1 + divi2) - 1
let divgain = db(divloop)
let divphase = 180 + cph(divloop) * 180 / pi

* phase margin at the first 0 dB crossing, interpolated
let divpm = 0
let divfc = 0
let divn = length(divgain)
let divk = 1
while divk lt divn
  if divgain[divk - 1] gt 0
    if divgain[divk] le 0
      let divfrac = divgain[divk - 1] / (divgain[divk - 1] - divgain[divk])
      let divpm = divphase[divk - 1] + divfrac * (divphase[divk] - divphase[divk - 1])
      let divfc = frequency[divk - 1] + divfrac * (frequency[divk] - frequency[divk - 1])
      let divk = divn
    end
  end
  let divk = divk + 1
end
let divdc = divgain[0]
echo "divider loop: dc gain $&divdc dB, crossover $&divfc Hz"

* a failed operating point reads as zero margin
let pm_divider_deg = divpm * $divok
print pm_divider_deg
.endc
.end
