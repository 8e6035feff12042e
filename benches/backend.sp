kirshunt back end: DAC, comparator and SAR logic converting known inputs

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/logic.sp

.param vdd=1.2 vrail=3.3
.options reltol=1e-4 method=gear

* SUPPLIES AND REFERENCE
* The run starts unpowered (uic) and AVDD ramps up, because the floating top plates and bootstrap
* nodes have no well-defined operating point.
vavdd AVDD 0 PWL(0 0 5n {vdd})
vref_src VREF_SRC 0 0.4
rref VREF_SRC VREF 50

* CLOCK AND RESET
* Reset is released while the clock is low, so the first track starts on the falling edge at
* 25 ns and every conversion samples 62.5 ns after its track starts.
vclk CLK_SRC 0 PULSE(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
xclk CLK CLK_SRC AVDD 0 sg13g2_buf_2
vrst RST_N 0 PWL(0 0 14n 0 14.1n {vdd})

* INPUT
* One conversion for each of the codes 50.5 0.3 100.5 -200.5 255.5 -255.5 -0.3, changed in the
* middle of each hold. The first conversion follows power-up and is scored like the others.
vinp SRC_P 0 PWL(0 0.6394531 100n 0.6394531 101n 0.6002344 300n 0.6002344 301n 0.6785156 500n 0.6785156 501n 0.4433594 700n 0.4433594 701n 0.7996094 900n 0.7996094 901n 0.4003906 1100n 0.4003906 1101n 0.5997656)
vinn SRC_N 0 PWL(0 0.5605469 100n 0.5605469 101n 0.5997656 300n 0.5997656 301n 0.5214844 500n 0.5214844 501n 0.7566406 700n 0.7566406 701n 0.4003906 900n 0.4003906 901n 0.7996094 1100n 0.7996094 1101n 0.6002344)
rsp SRC_P INP 1k
rsn SRC_N INN 1k

* BACK END
xdac INP INN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF AVDD 0 dac
xclock_gate GATED_CLK CLK COMP_ENABLE AVDD 0 sg13g2_lgcp_1
xclock_drive COMP_CLK GATED_CLK AVDD 0 sg13g2_buf_4
xcmp TOPP TOPN COMP_CLK COMP AVDD 0 comparator
xlogic CLK RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD 0 logic

.control
set num_threads=1
tran 50p 1480n uic
let expected = vector(7)
compose expected values 306 256 356 55 511 0 255
let half = v(avdd)[length(time) - 1]/2
let err_max = 0
let j = 0
while j < 7
  let t_read = 256.25e-9 + 200e-9*j
  let idx = length(time)*(1 - mean(time ge t_read))
  let sgn = v(sign)[idx] gt half
  let mag = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    let mag = mag + weight*(v(mag$bit)[idx] gt half)
    let weight = weight/2
  end
  let code = sgn*(256 + mag) + (1 - sgn)*(255 - mag)
  let want = expected[j]
  let err = abs(code - want)
  echo conversion $&j: code $&code, expected $&want
  if err gt err_max
    let err_max = err
  end
  let j = j + 1
end

* LSB FROM THE SPLIT-MSB STEP
* The step of the 100.5-code conversion is 128 codes, taken in the comparator reset phases
* after its sampling edge (487.5 ns) and after its sign decision (500 ns).
let diff = v(topp) - v(topn)
let before = length(time)*(1 - mean(time ge 492e-9))
let after = length(time)*(1 - mean(time ge 505e-9))
let lsb = (diff[before] - diff[after])/128*1e3

* STROBE PERIOD
let high = v(valid) gt half
let first = vecmin(time + 1 - high*(time gt 500e-9)*(time lt 700e-9))
let second = vecmin(time + 1 - high*(time gt 700e-9)*(time lt 900e-9))
let strobe = (second - first)*1e9

echo code_err_max = $&err_max
echo strobe_ns = $&strobe
echo lsb_mv = $&lsb
.endc

.end
