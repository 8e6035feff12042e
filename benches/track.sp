amp settling into the DAC arrays after a 0.1 V step per side
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/divider.sp
.include ../spice/cmamp.sp
.include ../spice/amp.sp
.include ../spice/gainnet.sp
.include ../spice/dac.sp
.include ../spice/comparator.sp

.param vdd=1.2 vrail=3.3
.options reltol=1e-4 method=gear

* SUPPLIES AND REFERENCES
vavdd AVDD 0 {vdd}
vrail VRAIL 0 {vrail}
vvcm VCM 0 0.6
vref_src VREF_SRC 0 0.4
rref VREF_SRC VREF 50
ibias AVDD IBIAS 10u

* SHUNT
* 500 mA, then 26 mV more (0.2 V differential at the output, 0.1 V a side) right after the second
* sample, and back right after the third. Every step has 1.8 us to settle before the arrays reconnect.
vshp VRAIL SHP 0
vshunt SHP SHN PWL(0 0.05 2.6u 0.05 2.601u 0.076 4.6u 0.076 4.601u 0.05)

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM 0 divider
xcmamp VRAIL SUMP SUMN VCM SINKG 0 cmamp
xamp SUMP SUMN OUTP OUTN VCM IBIAS 0 0 0 0 0 0 0 0 AVDD 0 amp
xgain_p SUMP OUTN 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xgain_n SUMN OUTP 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xwire_outp OUTP 0 cparasitic c=20f
xwire_outn OUTN 0 cparasitic c=20f

* SAMPLING
* 56.25 ns of tracking every 2 us, the arrays reconnecting at 2.44375 us, 4.44375 us and 6.44375 us.
* The run starts in tracking because the top plates float in hold and leave no operating point.
* The first hold charges the bootstrap capacitors.
* SAMPLE is written out as a PWL. The same edges as a periodic PULSE stopped the run with a too
* small timestep at the second reconnect (4.44375 us).
vsample SAMPLE_SRC 0 PWL(0 {vdd} 0.5u {vdd} 0.5001u 0 2.44375u 0 2.44385u {vdd} 2.5u {vdd} 2.5001u 0
+ 4.44375u 0 4.44385u {vdd} 4.5u {vdd} 4.5001u 0 6.44375u 0 6.44385u {vdd})
xbuf SAMPLE SAMPLE_SRC AVDD 0 sg13g2_buf_1

* CONVERTER
vclk CLK 0 0
vset BSET 0 {vdd}
xdac OUTP OUTN TOPP TOPN SAMPLE BSET 0 BSET 0 0 0 0 0 0 BSET 0 BSET 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator

.control
set num_threads=1
tran 50p 6.6u 0 0.5n

* settled value: output just before the arrays reconnect; sample: top plates at the falling edge
let vtop = v(TOPP) - v(TOPN)
let vout = v(OUTP) - v(OUTN)
let t = time

* linear interpolation at four instants: reconnect and falling edge, step up then step down
set values = ( )
foreach tj 4.4437e-6 4.50008e-6 6.4437e-6 6.50008e-6
  let n = floor(mean(t lt $tj)*length(t) + 0.5)
  let m = n - 1
  let dt = t[$&n] - t[$&m]
  let w = 0
  if dt > 0
    let w = ($tj - t[$&m])/dt
  end
  let vo = vout[$&m] + w*(vout[$&n] - vout[$&m])
  let vt = vtop[$&m] + w*(vtop[$&n] - vtop[$&m])
  set values = ( $values $&vo $&vt )
end
* values: out, top at the reconnect; out, top at the edge; likewise for the step down
let settled_up = $values[1]
let sampled_up = $values[4]
let settled_down = $values[5]
let sampled_down = $values[8]
let error_up = abs(sampled_up - settled_up)*1e3
let error_down = abs(sampled_down - settled_down)*1e3
let error_mv = error_up
if error_down > error_up
  let error_mv = error_down
end
let tend = t[length(t) - 1]
if tend < 6.59u
  echo "transient stopped at $&tend s"
  let error_mv = 999
end
echo "step up: settled $&settled_up V, sampled $&sampled_up V"
echo "step down: settled $&settled_down V, sampled $&sampled_down V"
echo "track_error_mv = $&error_mv"
.endc
.end
