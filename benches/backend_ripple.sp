kirshunt back end under AVDD ripple with the sample held, codes against the quiet code
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/dac.sp
.include ../spice/comparator.sp
.include ../spice/logic.sp

.param vdd=1.2 vrail=3.3
.param start_code=169.3
* The whole-macro runs' tolerances (reltol 1e-3, 1 ns steps). At reltol 1e-4 an earlier version of
* this search gave the same codes at ss_cold in twice the time.
.options method=gear
.csparam vdd_c={vdd}
.csparam start_code_c={start_code}

* SUPPLIES AND REFERENCE
* The ripple, 50 mVpp at 1 MHz, starts at 1012 ns, after the five quiet conversions and before the
* track of the first rippled one.
vavdd AVDD_RAMP 0 PWL(0 0 5n {vdd})
vripple AVDD_SRC AVDD_RAMP SIN(0 25m 1meg 1012n 0 0)
ravdd AVDD_SRC AVDD 0.5
vref_src VREF_SRC 0 0.4
rref VREF_SRC VREF 50

* CLOCK AND RESET
* Reset lifts 9 ns in, while the clock is low, so conversion n tracks from 18.75 + 200n ns and its
* code is out at 206.25 + 200n ns.
vclk CLK_SRC 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
rclk CLK_SRC CLK 50
vrst RST_N 0 PWL(0 0 9n 0 9.1n {vdd})

* INPUT
* One input code is 0.78125 mV a side. The control block moves the sources between conversions.
vinp SRC_P 0 DC {0.6 + start_code*0.78125m}
vinn SRC_N 0 DC {0.6 - start_code*0.78125m}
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

.save v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0) v(avdd)

.control
set num_threads=1

* TRANSITION SEARCH
* A code read on a transition flips with the smallest disturbance, so the figure is the shift of
* one transition, near the 850 mA code. Conversion 0 gives the code at the start input, and
* conversions 1 to 4 bisect for the quiet transition above it within 2 input codes (1/16 code).
* Under ripple, conversions 5 to 19 bisect for the same transition once in each of the five ripple
* phases (a conversion is 72 degrees of ripple), from 1.125 codes below the quiet transition to
* 0.875 above it. The bracket is offset by 1/8 code so that an unmoved transition reads as zero,
* and shifts read in steps of 1/4 code. One input code is one LSB of top-plate differential.
* The sources move 6 ns after a code is out, before the next track, and hold through it.
let half = vdd_c/2
let conversions = 20
let codes = vector(20)
let place = vector(20)
let low_phase = vector(5)
let high_phase = vector(5)
let x = start_code_c
let low = start_code_c
let high = start_code_c + 2
let target = 0
let quiet = 0
let n = 0
stop when time > 212e-9
tran 50p 4015n 0 1n uic
while n < conversions
  let last = length(time) - 1
  let sgn = v(sign)[last] gt half
  let mag = 0
  let weight = 128
  foreach bit 7 6 5 4 3 2 1 0
    let mag = mag + weight*(v(mag$bit)[last] gt half)
    let weight = weight/2
  end
  let code = sgn*(256 + mag) + (1 - sgn)*(255 - mag)
  let codes[n] = code
  let place[n] = x
  if n eq 0
    let target = code
  end
  if n ge 1
    if n le 4
      if code le target
        let low = x
      else
        let high = x
      end
    end
  end
  if n eq 4
    let quiet = (low + high)/2
    let low_phase = vector(5)*0 + quiet - 1.125
    let high_phase = vector(5)*0 + quiet + 0.875
  end
  if n ge 5
    let phase = n - 5 - 5*floor((n - 5)/5)
    if code le target
      let low_phase[phase] = x
    else
      let high_phase[phase] = x
    end
  end
  if n lt 4
    let x = (low + high)/2
  else
    let phase = n - 4 - 5*floor((n - 4)/5)
    let x = (low_phase[phase] + high_phase[phase])/2
  end
  let vp = 0.6 + x*0.78125e-3
  let vn = 0.6 - x*0.78125e-3
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  delete all
  let n = n + 1
  if n lt conversions
    let t_next = 212e-9 + 200e-9*n
    stop when time > $&t_next
    resume
  end
end

* FIGURE
* rms shift of the transition over the ripple phases
let shift = (low_phase + high_phase)/2 - quiet
let rms = sqrt(mean(shift*shift))
echo codes $&codes
echo inputs $&place
echo quiet transition at input code $&quiet, shift in each ripple phase $&shift
echo code_lsb_rms = $&rms
.endc
.end
