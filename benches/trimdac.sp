kirshunt offset trim DAC, every word with the summing nodes held at the common mode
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
* Held at 0.6 V, so the trim current flows into these sources. The amplifier runs open loop,
* and the output loads keep its outputs off the rails.
vsump SUMP 0 0.6
vsumn SUMN 0 0.6
xamp SUMP SUMN OUTP OUTN VCM IBIAS T0 T1 T2 T3 T4 T5 T6 T7 AVDD 0 amp
routp OUTP VCM 20k
routn OUTN VCM 20k

* OFFSET WORD
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 0
vt5 T5 0 0
vt6 T6 0 0
vt7 T7 0 0

.control
set num_threads=1

* WORD SWEEP
* Level of each word is (current into SUMP - current into SUMN)/2, indexed by the signed word
* plus 127. The two zero words keep their own entries.
let level = vector(255)
let zero_minus = 0
let zero_plus = 0
let word = 0
while word < 256
  let sign = floor(word/128)
  let magnitude = word - 128*sign
  let bits = magnitude
  let k = 0
  while k < 7
    let bit = bits - 2*floor(bits/2)
    let bits = floor(bits/2)
    let drive = bit*vdd_c
    alter vt$&k dc = $&drive
    let k = k + 1
  end
  let drive = sign*vdd_c
  alter vt7 dc = $&drive
  op
  let current = (i(vsump) - i(vsumn))/2
  set oplot = $curplot
  setplot const
  let current = {$oplot}.current
  destroy $oplot
  let index = 127 + (2*sign - 1)*magnitude
  if magnitude = 0
    if sign = 1
      let zero_plus = current
    else
      let zero_minus = current
    end
  else
    let level[index] = current
  end
  let word = word + 1
end

* LINEARITY
* The step is the endpoint slope over 254 steps. Both zero words are checked against their
* neighbours, so every word enters the DNL and INL.
let step = (level[254] - level[0])/254
let steps = vector(256)
let k = 0
while k < 254
  if (k ne 126) & (k ne 127)
    let steps[k] = (level[k+1] - level[k])/step - 1
  end
  let k = k + 1
end
let steps[126] = (zero_minus - level[126])/step - 1
let steps[127] = (level[128] - zero_minus)/step - 1
let steps[254] = (zero_plus - level[126])/step - 1
let steps[255] = (level[128] - zero_plus)/step - 1
let dnl_min = vecmin(steps)
let dnl_max = vecmax(steps)
let line = level[0] + step*vector(255)
let errors = abs(level - line)/step
let errors[127] = 0
let e_minus = abs(zero_minus - level[0] - 127*step)/step
let e_plus = abs(zero_plus - level[0] - 127*step)/step
let inl_max = vecmax(errors)
if e_minus > inl_max
  let inl_max = e_minus
end
if e_plus > inl_max
  let inl_max = e_plus
end
let step_na = step*1e9
let zero_na = (zero_plus - zero_minus)*1e9
let top_na = level[254]*1e9
let bottom_na = level[0]*1e9
echo "word +127 $&top_na nA, word -127 $&bottom_na nA, zero words differ by $&zero_na nA"
echo "largest DNL $&dnl_max steps"
echo "dnl_min_steps = $&dnl_min"
echo "inl_max_steps = $&inl_max"
echo "step_na = $&step_na"
.endc
.end
