kirshunt first code after power-up against the codes that follow
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/logic.sp

.param vdd=1.2 vrail=3.3
.param input_code=100.5
.options reltol=1e-4 method=gear
.csparam vdd_c={vdd}
.csparam input_code_c={input_code}

* SUPPLIES AND REFERENCE
* Every node starts at 0 V (uic), so the bootstrap capacitors start empty and only the reset
* phase charges them.
vavdd AVDD 0 PWL(0 0 5n {vdd})
vref_src VREF_SRC 0 0.4
rref VREF_SRC VREF 50

* CLOCK AND RESET
* Reset lifts 9 ns in, while the clock is low, so the first track starts at 18.75 ns.
vclk CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk CLK_SRC CLK 50
vrst RST_N 0 PWL(0 0 9n 0 9.1n {vdd})

* INPUT
* One code is 0.78125 mV a side. The input stays fixed through four conversions.
vinp SRC_P 0 {0.6 + input_code*0.78125m}
vinn SRC_N 0 {0.6 - input_code*0.78125m}
rsp SRC_P INP 1k
rsn SRC_N INN 1k

* BACK END
xclock CLKI CLK AVDD 0 sg13g2_buf_4
xclock_gate GATED_CLK CLKI COMP_ENABLE AVDD 0 sg13g2_lgcp_1
xclock_drive COMP_CLK GATED_CLK AVDD 0 sg13g2_buf_4
xdac INP INN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF AVDD 0 dac
xcomparator TOPP TOPN COMP_CLK COMP AVDD 0 comparator
xlogic CLKI RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD 0 logic

.save v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0) v(valid)
+ v(xdac.xboot_p.ctop) v(xdac.xboot_p.cbot)

.control
set num_threads=1
tran 50p 860n uic

* CODES
* VALID rises at 206.25 ns and every 200 ns after. Each code is read 40 ns later.
let half = vdd_c/2
let codes = vector(4)
let j = 0
while j < 4
  let t_read = 246.25e-9 + 200e-9*j
  let idx = length(time)*(1 - mean(time ge t_read))
  let sgn = v(sign)[idx] gt half
  let mag = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    let mag = mag + weight*(v(mag$bit)[idx] gt half)
    let weight = weight/2
  end
  let codes[j] = sgn*(256 + mag) + (1 - sgn)*(255 - mag)
  let j = j + 1
end
let level = v(valid)
let n = length(level)
let pulses = mean(level[1, n - 1] gt half & level[0, n - 2] lt half)*(n - 1)

* FIGURE
* The later codes must agree with the input, or the run reads as a failure. The back end alone
* reads up to 4 % high, since the top-plate parasitics shrink the DAC steps, and the front-end
* gain takes that up in the macro.
let expected = 256 + floor(input_code_c)
let tolerance = 1 + 0.05*abs(input_code_c)
let error = 0
let j = 1
while j < 4
  let step = abs(codes[j] - codes[0])
  if step > error
    let error = step
  end
  if abs(codes[j] - expected) > tolerance
    let error = 999
  end
  let j = j + 1
end
* The count is a mean times a length, which can come out a hair under 4.
if pulses < 3.5
  let error = 999
end
let vboot = v(xdac.xboot_p.ctop)[idx] - v(xdac.xboot_p.cbot)[idx]
echo "input $&input_code_c codes, codes $&codes, expected $&expected, VALID pulses $&pulses"
echo "bootstrap capacitor at the end: $&vboot V"
echo "first_code_error_lsb = $&error"
.endc
.end
