kirshunt power while converting at 500 mA, gate-level logic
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
.include ../spice/kirshunt.sp
.include ../build/logic_gates.sp
* Keep reltol at the ngspice default. At 1e-4 the gate-level logic leaves no way to the operating point.
.options method=gear
.param vdd=1.2 vrail=3.3
.csparam vdd_c={vdd}

* LOGIC AS KIT CELLS
.subckt logic CLK RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD AVSS
xgates CLK RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD AVSS logic_gates
.ends logic

* RAIL, SHUNT AND LOAD
vrail shp 0 {vrail}
rshunt shp shn 0.1
ipa shn 0 0.5
rrailpin shp vrail 1

* SUPPLIES AND REFERENCES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvref vref_src 0 0.4
rvref vref_src vref 50
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
ibias avdd ibias 10u

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 3n 0 3.1n {vdd})

* TRIM WORDS
* Offset word 0 leaves every TRIM_OFS pin low, and gain word 16 sets only TRIM_GAIN4.
vtgain4 tgain4 0 {vdd}

* PIN CURRENTS
vmshp shp pin_shp 0
vmshn shn pin_shn 0
vmvrail vrail pin_vrail 0
vmavdd avdd pin_avdd 0
vmibias ibias pin_ibias 0
vmvref vref pin_vref 0
vmvcm vcm pin_vcm 0

xdut pin_shp pin_shn pin_vrail pin_avdd 0 pin_ibias pin_vref pin_vcm clk rst_n
+ 0 0 0 0 0 0 0 0 tgain4 0 0 0 0
+ sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 valid kirshunt

* OPERATING POINT
* The bootstrap capacitors and the top plates float in DC, so every node gets a 1 TOhm shunt
* and the bootstrapped gates start lifted. The front-end loops get a guess from the tt
* operating point.
.option rshunt=1e12
.ic v(xdut.xdac.xboot_p.gate)={0.6+vdd} v(xdut.xdac.xboot_p.ctop)={0.6+vdd}
.ic v(xdut.xdac.xboot_n.gate)={0.6+vdd} v(xdut.xdac.xboot_n.ctop)={0.6+vdd}
.nodeset v(xdut.sump)=0.598 v(xdut.sumn)=0.598 v(xdut.sinkg)=1.115 v(xdut.outp)=0.6 v(xdut.outn)=0.6
.nodeset v(xdut.xamp.tail)=0.285 v(xdut.xamp.gp)=0.726 v(xdut.xamp.gn)=0.726 v(xdut.xamp.cmx)=0.693 v(xdut.xamp.cmy)=0.695
.nodeset v(xdut.xcmamp.ns)=1.748 v(xdut.xcmamp.nr)=1.748 v(xdut.xcmamp.na)=1.08 v(xdut.xcmamp.nb)=0.78
.nodeset v(xdut.xcmamp.nx)=0.235 v(xdut.xcmamp.ny)=0.237
* The comparator's output latch starts holding a low decision rather than balanced.
.nodeset v(xdut.xcomparator.hold)=0 v(xdut.xcomparator.holdb)={vdd}

* SOLVER
* With some 1,500 kit-cell devices of the logic, SPARSE spent two thirds of the run factoring
* the matrix (197 of 292 s for 60 ns); KLU factors it in under 1 % of the run.
.option klu

.save v(valid) v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0)
.save v(pin_shp) v(pin_shn) v(pin_vrail) v(pin_avdd) v(pin_ibias) v(pin_vref) v(pin_vcm)
.save i(vmshp) i(vmshn) i(vmvrail) i(vmavdd) i(vmibias) i(vmvref) i(vmvcm)

.control
set num_threads=1
tran 50p 406.5n

* WINDOW WEIGHTS
* Conversions run from one falling clock edge to the one 16 cycles later. The window holds
* the second, one whole conversion period, so the start-up and the first conversion are left out.
let t0 = 206.25n
let t1 = 406.25n
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]
let lo = ta * (ta ge t0) + t0 * (ta lt t0)
let hi = tb * (tb le t1) + t1 * (tb gt t1)
let weight = (hi - lo) * (hi gt lo) / (t1 - t0)

* MEAN POWER BY PIN
let mw = 0
foreach pin shp shn vrail avdd ibias vref vcm
  let p = v(pin_$pin) * i(vm$pin)
  let part = mean((p[0,n-2] + p[1,n-1]) / 2 * weight) * (n - 1) * 1e3
  let mw = mw + part
  echo "power into $pin (mW): $&part"
end

* CODES
let high = v(valid) gt vdd_c / 2
let pulses = mean(high[1,n-1] gt high[0,n-2]) * (n - 1)
echo "VALID pulses: $&pulses"
foreach start 200n 400n
  let near = (time ge $start - 1n) * (time le $start + 1n)
  let upper = vecmax(near * (v(sign) gt vdd_c / 2))
  let mag = 0
  foreach bit 7 6 5 4 3 2 1 0
    let mag = 2 * mag + vecmax(near * (v(mag$bit) gt vdd_c / 2))
  end
  let code = upper * (256 + mag) + (1 - upper) * (255 - mag)
  echo "code at $start: $&code"
end

print mw
.endc
.end
