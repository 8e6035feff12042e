kirshunt front end for the model: offset, gain, trim steps, rail and AVDD rejection, band limit and noise
* python/kirshunt/model.py writes the corner header and the cells into the run folder.
.include header.sp
.include cells.sp

.csparam vdd_c={vdd}
.csparam vrail_c={vrail}
.options reltol=1e-4

* SUPPLIES AND REFERENCES
* Source resistances as in the whole-macro deck.
vavdd AVDD_SRC 0 DC {vdd} AC 0
ravdd AVDD_SRC AVDD 0.5
vrail VRAIL 0 {vrail}
vvcm VCM_SRC 0 0.6
rvcm VCM_SRC VCM 100
vvref VREF_SRC 0 0.4
rvref VREF_SRC VREF 50
ibias AVDD IBIAS 10u

* SHUNT AT 500 MA
vshp VRAIL SHP 0
vshunt SHP SHN DC 0.05 AC 1

* TRIM PINS
* Offset word 0 and gain word 16; the control section moves them.
vtofs0 TOFS0 0 0
vtofs1 TOFS1 0 0
vtofs2 TOFS2 0 0
vtofs3 TOFS3 0 0
vtofs4 TOFS4 0 0
vtofs5 TOFS5 0 0
vtofs6 TOFS6 0 0
vtofs7 TOFS7 0 0
vtgain0 TGAIN0 0 0
vtgain1 TGAIN1 0 0
vtgain2 TGAIN2 0 0
vtgain3 TGAIN3 0 0
vtgain4 TGAIN4 0 {vdd}

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM 0 divider
xcmamp VRAIL SUMP SUMN VCM SINKG 0 cmamp
xamp SUMP SUMN OUTP OUTN VCM IBIAS TOFS0 TOFS1 TOFS2 TOFS3 TOFS4 TOFS5 TOFS6 TOFS7 AVDD 0 amp
xgain SUMP OUTN SUMN OUTP TGAIN0 TGAIN1 TGAIN2 TGAIN3 TGAIN4 VRAIL AVDD 0 gainnet
xwire_outp OUTP 0 cparasitic c=20f
xwire_outn OUTN 0 cparasitic c=20f

* CONVERTER IN TRACKING
vsample SAMPLE 0 {vdd}
vclk CLK 0 0
vset BSET 0 {vdd}
xdac OUTP OUTN TOPP TOPN SAMPLE BSET 0 BSET 0 0 0 0 0 0 BSET 0 BSET 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator

* BOOTSTRAP GATES
* The bootstrap capacitors float in DC, so the switch gates are pinned through 1 kOhm to the
* tracking level (0.6 V plus 0.9 AVDD).
vgate BOOTG 0 {0.6 + 0.9*vdd}
rgate_p BOOTG xdac.xboot_p.gate 1k
rgate_n BOOTG xdac.xboot_n.gate 1k

.control
set num_threads=1
let on = vdd_c
set on = $&on

* Every op and ac run opens a new plot, so results are kept in variables.

* GAIN AND OFFSET
* A sweep from 150 to 850 mA, the two points that the trim reads, in 10 mA steps. Each point
* starts from the last, because a lone operating point at 850 mA needs the transient fallback.
dc vshunt 0.015 0.085 0.001
let common = (v(TOPP) + v(TOPN))/2
let middle = common[35]
if abs(middle - 0.6) > 0.05
  echo "Error: operating point failed, top-plate common mode $&middle V"
end
let out = v(TOPP) - v(TOPN)
let point = out[0]
set low = $&point
let point = out[35]
set centre = $&point
let point = out[70]
set high = $&point
let gain = ($high - $low)/0.07
set gain = $&gain
let offset_uv = 1e6*$centre/$gain
set offset_uv = $&offset_uv

* OFFSET STEPS
* Word +127 sources into the plus side, word -127 into the minus side.
foreach bit 0 1 2 3 4 5 6
  alter vtofs$bit dc = $on
end
op
let out = v(TOPP) - v(TOPN)
set minus = $&out
alter vtofs7 dc = $on
op
let out = v(TOPP) - v(TOPN)
set plus = $&out
foreach bit 0 1 2 3 4 5 6 7
  alter vtofs$bit dc = 0
end
let step = 1e6*($plus - $centre)/$gain/127
set step_plus_uv = $&step
let step = 1e6*($centre - $minus)/$gain/127
set step_minus_uv = $&step

* GAIN STEP
* Words 0 and 31 against word 16, on the same chord.
alter vtgain4 dc = 0
dc vshunt 0.015 0.085 0.001
let out = v(TOPP) - v(TOPN)
let span = out[70] - out[0]
set span0 = $&span
foreach bit 0 1 2 3 4
  alter vtgain$bit dc = $on
end
dc vshunt 0.015 0.085 0.001
let out = v(TOPP) - v(TOPN)
let span = out[70] - out[0]
set span31 = $&span
foreach bit 0 1 2 3
  alter vtgain$bit dc = 0
end
let step = 100*($span31 - $span0)/($high - $low)/31
set gain_step_pct = $&step

* RAIL
let rail_up = vrail_c + 0.1
set rail_up = $&rail_up
let rail = vrail_c
set rail = $&rail
alter vrail dc = $rail_up
op
let sensitivity = 1e6*(v(TOPP) - v(TOPN) - $centre)/$gain/0.1
set rail_uv_per_v = $&sensitivity
alter vrail dc = $rail

* BAND LIMIT
ac dec 40 1k 100Meg
let g = mag(v(TOPP) - v(TOPN))
let f = real(frequency)
let g0 = g[0]
let above = floor(mean(g gt g0/sqrt(2))*length(g) + 0.5)
let k = above - 1
let w = (g[k] - g0/sqrt(2))/(g[k] - g[k+1])
let f3 = f[k]*(f[k+1]/f[k])^w
let f3db_mhz = f3/1e6
set f3db_mhz = $&f3db_mhz
set gain0 = $&g0

* NOISE, 1 KHZ TO 20 MHZ
noise v(TOPP,TOPN) vshunt dec 40 1k 20Meg
let uv = onoise_total/$gain0*1e6
set noise_uv_rms = $&uv

* AVDD RIPPLE AT 1 MHZ
* Output for 1 V on AVDD over output for 1 V at the shunt, both at 1 MHz.
ac lin 1 1meg 1meg
let shunt = mag(v(TOPP) - v(TOPN))
set shunt_1mhz = $&shunt
alter vshunt acmag = 0
alter vavdd acmag = 1
ac lin 1 1meg 1meg
let sensitivity = 1e6*mag(v(TOPP) - v(TOPN))/$shunt_1mhz
set avdd_uv_per_v = $&sensitivity

echo "gain_vv = $gain"
echo "offset_uv = $offset_uv"
echo "step_plus_uv = $step_plus_uv"
echo "step_minus_uv = $step_minus_uv"
echo "gain_step_pct = $gain_step_pct"
echo "rail_uv_per_v = $rail_uv_per_v"
echo "f3db_mhz = $f3db_mhz"
echo "noise_uv_rms = $noise_uv_rms"
echo "avdd_uv_per_v = $avdd_uv_per_v"
.endc
.end
