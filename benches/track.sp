kirshunt top-plate tracking and sampling, with the logic, clock gate and comparator as in the macro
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
.include ../spice/logic.sp
.include ../spice/kirshunt.sp

.param vdd=1.2 vrail=3.3
.options reltol=1e-4 method=gear
.csparam vdd_c={vdd}

* SUPPLIES AND REFERENCES
vrail VRAIL 0 {vrail}
vavdd AVDD_SRC 0 {vdd}
ravdd AVDD_SRC AVDD 0.5
vvref VREF_SRC 0 0.4
rvref VREF_SRC VREF 50
* A 1 kOhm VCM source left ngspice no way to the operating point at ss_cold; 100 Ohm does.
vvcm VCM_SRC 0 0.6
rvcm VCM_SRC VCM 100
ibias AVDD IBIAS 10u

* CLOCK AND RESET
* Reset holds the arrays while the front end settles on each new input. It is released while
* the clock is low, so the next falling edge starts a track exactly as in continuous conversion,
* from the last sample, with the comparator resting since its last decision. The clock runs in
* bursts of 18 cycles around each conversion, on the grid of a free-running 80 MHz clock, and
* stops during the long holds to keep the run short.
vclk0 CLK_0 0 PULSE(0 {vdd} 0n 100p 100p 6.15n 12.5n 18)
vclk1 CLK_1 CLK_0 PULSE(0 {vdd} 2012.5n 100p 100p 6.15n 12.5n 18)
vclk2 CLK_2 CLK_1 PULSE(0 {vdd} 4025n 100p 100p 6.15n 12.5n 18)
vclk3 CLK_3 CLK_2 PULSE(0 {vdd} 6037.5n 100p 100p 6.15n 12.5n 18)
vclk4 CLK_4 CLK_3 PULSE(0 {vdd} 8050n 100p 100p 6.15n 12.5n 18)
vclk5 CLK_5 CLK_4 PULSE(0 {vdd} 10062.5n 100p 100p 6.15n 12.5n 18)
vclk6 CLK_6 CLK_5 PULSE(0 {vdd} 12075n 100p 100p 6.15n 12.5n 18)
vclk7 CLK_7 CLK_6 PULSE(0 {vdd} 14087.5n 100p 100p 6.15n 12.5n 18)
rclk CLK_7 CLK 50
vrst RST_N 0 PWL(0n 0 9n 0 9.1n {vdd} 213.75n {vdd} 213.85n 0 2021.5n 0 2021.6n {vdd} 2226.25n {vdd}
+ 2226.35n 0 4034n 0 4034.1n {vdd} 4238.75n {vdd} 4238.85n 0 6046.5n 0 6046.6n {vdd} 6251.25n {vdd}
+ 6251.35n 0 8059n 0 8059.1n {vdd} 8263.75n {vdd} 8263.85n 0 10071.5n 0 10071.6n {vdd}
+ 10276.25n {vdd} 10276.35n 0 12084n 0 12084.1n {vdd} 12288.75n {vdd} 12288.85n 0 14096.5n 0
+ 14096.6n {vdd})

* SHUNT
* Inputs 49.5 and 51.5 mV lie either side of the sign toggle, which the untrimmed offset moves
* to about 50.7 mV, so their sign decisions differ (the bench checks this). Each is converted
* once after an input on its own side (48.5, 52.5 mV) and once after the other. Then a 26 mV
* step (0.1 V a side at the amplifier output) up and back down. The arrays reconnect at 2031.25,
* 4043.75, 6056.25, 8068.75, 10081.25, 12093.75 and 14106.25 ns, each after 1.8 us of settling.
vshp VRAIL SHP 0
vshunt SHP SHN PWL(0n 0.0485 218.75n 0.0485 219.75n 0.0495 2231.25n 0.0495 2232.25n 0.0515
+ 4243.75n 0.0515 4244.75n 0.0525 6256.25n 0.0525 6257.25n 0.0515 8268.75n 0.0515 8269.75n 0.0495
+ 10281.25n 0.0495 10282.25n 0.0755 12293.75n 0.0755 12294.75n 0.0495)

* TRIM WORDS
* Offset word 0 and gain word 16
vtgain4 TGAIN4 0 {vdd}

xdut SHP SHN VRAIL AVDD 0 IBIAS VREF VCM CLK RST_N
+ 0 0 0 0 0 0 0 0 TGAIN4 0 0 0 0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID kirshunt

* OPERATING POINT
* Reset holds the sampling switches open, so the top plates float in DC. The 1 TOhm shunt gives
* them a path, and the first conversion, which is not read, brings them onto the amplifier.
.option rshunt=1e12
.nodeset v(xdut.sump)=0.598 v(xdut.sumn)=0.598 v(xdut.sinkg)=1.115 v(xdut.outp)=0.6 v(xdut.outn)=0.6

.save v(xdut.topp) v(xdut.topn) v(xdut.outp) v(xdut.outn) v(xdut.sample) v(xdut.dp8) v(valid)

.control
set num_threads=1
tran 50p 14190n 0 0.5n

let vtop = v(xdut.topp) - v(xdut.topn)
let vout = v(xdut.outp) - v(xdut.outn)
let t = time

* READINGS
* Settled: the amplifier output 1 ns before the falling edge that starts the track. Sampled: the
* top plates 6 ns after the sampling edge, when the switches are open and the comparator has not
* yet been clocked. Sign: DP8 falls after the first decision when TOPP is above TOPN.
set errors = ( )
set signs = ( )
foreach edge 2031.25e-9 4043.75e-9 6056.25e-9 8068.75e-9 10081.25e-9 12093.75e-9 14106.25e-9
  let ts = $edge - 1e-9
  let tq = $edge + 68.5e-9
  let ns = floor(mean(t lt ts)*length(t) + 0.5)
  let ms = ns - 1
  let ws = (ts - t[ms])/(t[ns] - t[ms])
  let settled = vout[ms] + ws*(vout[ns] - vout[ms])
  let nq = floor(mean(t lt tq)*length(t) + 0.5)
  let mq = nq - 1
  let wq = (tq - t[mq])/(t[nq] - t[mq])
  let sampled = vtop[mq] + wq*(vtop[nq] - vtop[mq])
  let error = (sampled - settled)*1e6
  let nd = floor(mean(t lt $edge + 78e-9)*length(t) + 0.5)
  let sign = v(xdut.dp8)[nd] lt vdd_c/2
  echo "track from $edge s: settled $&settled V, sampled $&sampled V, error $&error uV, sign $&sign"
  set errors = ( $errors $&error )
  set signs = ( $signs $&sign )
end

* FIGURES
* The third reading (52.5 mV) only sets the approach from above.
let kick = 0
foreach k 1 2 4 5
  let e = abs($errors[$k])
  if e > kick
    let kick = e
  end
end
let track = abs($errors[6])
let down = abs($errors[7])
if down > track
  let track = down
end
let track = track*1e-3

* A run that stops early, or one whose arrays never sampled, reads as a failure.
let tend = t[length(t) - 1]
let level = v(xdut.sample)
let n = length(level)
let samples = mean(level[1, n - 1] lt vdd_c/2 & level[0, n - 2] gt vdd_c/2)*(n - 1)
echo "sampling edges: $&samples"
let below = $signs[1] + $signs[5]
let above = $signs[2] + $signs[4]
if below > 0 | above < 2
  echo "49.5 and 51.5 mV did not fall on either side of the sign toggle"
  let kick = 999999
end
if tend < 14.189e-6 | samples < 7
  echo "transient stopped at $&tend s or the arrays did not sample"
  let track = 999
  let kick = 999999
end
echo "track_error_mv = $&track"
echo "kick_error_uv = $&kick"
.endc
.end
