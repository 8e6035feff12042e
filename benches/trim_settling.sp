kirshunt offset trim path: settling after the worst word changes, inside one transient
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/amp.sp

.param vdd=1.2
.csparam vdd_c={vdd}
.options reltol=1e-4 method=gear

* SUPPLIES AND REFERENCES
vavdd AVDD 0 {vdd}
vvcm VCM 0 0.6
ibias AVDD IBIAS 10u

* SUMMING NODES
* Held at 0.6 V, so the trim current flows into these sources, as in the trim DAC bench.
vsump SUMP 0 0.6
vsumn SUMN 0 0.6
xamp SUMP SUMN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5 T6 T7 AVDD 0 amp
routp OUTP VCM 20k
routn OUTN VCM 20k

* OFFSET WORD
* Words 0, 1, 0, -1, 63, 64, 127, 0, -127, 0, each held 10 us from its 10 ns edge, the first from the
* operating point. Each change is one of the slow cases: a mirror starting from word 0, a carry
* through the array, full scale to zero and a sign flip through zero.
vt7 T7 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {1*vdd} 20u {1*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {1*vdd} 60u {1*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {0*vdd} 90u {0*vdd} 90.01u {0*vdd})
vt6 T6 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {0*vdd} 50u {0*vdd} 50.01u {1*vdd} 60u {1*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt5 T5 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt4 T4 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt3 T3 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt2 T2 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt1 T1 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {0*vdd} 20u {0*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {0*vdd}
+ 40u {0*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})
vt0 T0 0 pwl(0 {0*vdd} 10u {0*vdd} 10.01u {1*vdd} 20u {1*vdd} 20.01u {0*vdd} 30u {0*vdd} 30.01u {1*vdd}
+ 40u {1*vdd} 40.01u {1*vdd} 50u {1*vdd} 50.01u {0*vdd} 60u {0*vdd} 60.01u {1*vdd} 70u {1*vdd} 70.01u {0*vdd} 80u {0*vdd} 80.01u {1*vdd} 90u {1*vdd} 90.01u {0*vdd})

.control
set num_threads=1
tran 5n 100u 0 20n
linearize
let level = 1e9*(i(vsump) - i(vsumn))/2

* SETTLING
* Each change is settled once the level stays within 0.25 nA (0.05 code) of its value at the end
* of the word. The last 2 us must also hold within 0.05 nA, or the word was too short to tell.
let points = length(time)
let per_word = points/10
let settle_worst = 0
let drift_worst = 0
let change = 1
while change < 10
  let first = change*per_word
  let last = first + per_word - 1
  let final = level[last]
  let tail = last - floor(per_word/5)
  let drift = abs(level[tail] - final)
  if drift > drift_worst
    let drift_worst = drift
  end
  let index = last
  while (index > first) & (abs(level[index] - final) <= 0.25)
    let index = index - 1
  end
  let settle = (time[index] - time[first])*1e6
  if drift > 0.05
    let settle = 10
  end
  echo change $&change: final $&final nA, settled in $&settle us
  if settle > settle_worst
    let settle_worst = settle
  end
  let change = change + 1
end
echo settle_us = $&settle_worst
echo flat_na = $&drift_worst
.endc
.end
