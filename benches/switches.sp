gainnet switch on-resistance and trim steps
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/gainnet.sp

.param vdd=1.2 vrail=3.3
.options reltol=1e-4 method=gear vntol=1e-10 abstol=1e-15

* SUPPLIES
vavdd AVDD 0 {vdd}
vrail VRAIL 0 {vrail}

* SUMMING NODE AT 0.6 V, OUTPUT AT THE TOP OF ITS SWING
va A 0 0.6
vb B 0 0.8
van AN 0 0.6
vbn BN 0 0.8

* GAIN WORD
vtg0 TG0 0 0
vtg1 TG1 0 0
vtg2 TG2 0 0
vtg3 TG3 0 0
vtg4 TG4 0 0

xnet A B AN BN TG0 TG1 TG2 TG3 TG4 VRAIL AVDD 0 gainnet

.control
set num_threads=1
set r16 = 0
set ron_max = 0
set err_max = 0
foreach word 16 0 31
  op
  let b0 = $word - 2*floor($word/2)
  let b1 = floor($word/2) - 2*floor($word/4)
  let b2 = floor($word/4) - 2*floor($word/8)
  let b3 = floor($word/8) - 2*floor($word/16)
  let b4 = floor($word/16)
  let g0 = b0*v(AVDD)
  let g1 = b1*v(AVDD)
  let g2 = b2*v(AVDD)
  let g3 = b3*v(AVDD)
  let g4 = b4*v(AVDD)
  alter vtg0 dc = $&g0
  alter vtg1 dc = $&g1
  alter vtg2 dc = $&g2
  alter vtg3 dc = $&g3
  alter vtg4 dc = $&g4
  op
  let b = vector(5)
  let b[0] = $word - 2*floor($word/2)
  let b[1] = floor($word/2) - 2*floor($word/4)
  let b[2] = floor($word/4) - 2*floor($word/8)
  let b[3] = floor($word/8) - 2*floor($word/16)
  let b[4] = floor($word/16)
  let rf = 0.2/(-i(vb))
  if $word = 16
    set r16 = $&rf
  end
  let err = abs(rf/$r16 - 1 - ($word - 16)*0.0025)*100
  if err > $err_max
    set err_max = $&err
  end

  * closed switches only, taken as VDS over the switch current
  let ron = vector(10)
  let ron[0] = (1 - b[0])*(v(A) - v(xnet.SP1))/abs(@n.xnet.xseg_p0.xm_sw.nsg13_hv_nmos[ids])
  let ron[1] = (1 - b[1])*(v(xnet.SP1) - v(xnet.SP2))/abs(@n.xnet.xseg_p1.xm_sw.nsg13_hv_nmos[ids])
  let ron[2] = (1 - b[2])*(v(xnet.SP2) - v(xnet.SP3))/abs(@n.xnet.xseg_p2.xm_sw.nsg13_hv_nmos[ids])
  let ron[3] = (1 - b[3])*(v(xnet.SP3) - v(xnet.SP4))/abs(@n.xnet.xseg_p3.xm_sw.nsg13_hv_nmos[ids])
  let ron[4] = (1 - b[4])*(v(xnet.SP4) - v(xnet.FP0))/abs(@n.xnet.xseg_p4.xm_sw.nsg13_hv_nmos[ids])
  let ron[5] = (1 - b[0])*(v(AN) - v(xnet.SN1))/abs(@n.xnet.xseg_n0.xm_sw.nsg13_hv_nmos[ids])
  let ron[6] = (1 - b[1])*(v(xnet.SN1) - v(xnet.SN2))/abs(@n.xnet.xseg_n1.xm_sw.nsg13_hv_nmos[ids])
  let ron[7] = (1 - b[2])*(v(xnet.SN2) - v(xnet.SN3))/abs(@n.xnet.xseg_n2.xm_sw.nsg13_hv_nmos[ids])
  let ron[8] = (1 - b[3])*(v(xnet.SN3) - v(xnet.SN4))/abs(@n.xnet.xseg_n3.xm_sw.nsg13_hv_nmos[ids])
  let ron[9] = (1 - b[4])*(v(xnet.SN4) - v(xnet.FN0))/abs(@n.xnet.xseg_n4.xm_sw.nsg13_hv_nmos[ids])
  let ron = abs(ron)
  let rmax = vecmax(ron)
  if rmax > $ron_max
    set ron_max = $&rmax
  end
  echo "word $word: R_f $&rf Ohm, switch resistances $&ron"
end
echo "ron_max_ohm = $ron_max"
echo "rf_step_err_pct = $err_max"
.endc
.end
