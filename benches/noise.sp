front-end noise, band limit and gain in tracking
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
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
vvref VREF 0 0.4
ibias AVDD IBIAS 10u

* SHUNT AT 500 MA
vshp VRAIL SHP 0
vshunt SHP SHN DC 0.05 AC 1

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM 0 divider
xcmamp VRAIL SUMP SUMN VCM SINKG 0 cmamp
xamp SUMP SUMN OUTP OUTN VCM IBIAS 0 0 0 0 0 0 0 0 AVDD 0 amp
xgain SUMP OUTN SUMN OUTP 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xwire_outp OUTP 0 cparasitic c=20f
xwire_outn OUTN 0 cparasitic c=20f

* CONVERTER IN TRACKING
vsample SAMPLE 0 {vdd}
vclk CLK 0 0
vset BSET 0 {vdd}
xdac OUTP OUTN TOPP TOPN SAMPLE BSET 0 BSET 0 0 0 0 0 0 BSET 0 BSET 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator

* BOOTSTRAP GATES
* The bootstrap capacitors float in DC, so the operating point leaves the sampling switches half on.
* The switch gates are pinned through 1 kOhm to the tracking level (0.6 V plus 0.9 AVDD).
vgate BOOTG 0 {0.6 + 0.9*vdd}
rgate_p BOOTG xdac.xboot_p.gate 1k
rgate_n BOOTG xdac.xboot_n.gate 1k

.control
set num_threads=1
op
let vcm_out = (v(OUTP) + v(OUTN))/2
if abs(vcm_out - 0.6) > 0.05
  echo "operating point failed, output common mode $&vcm_out V"
end

* GAIN AND BAND LIMIT
ac dec 40 1k 100Meg
let g = mag(v(OUTP) - v(OUTN))
let f = real(frequency)
let g0 = g[0]
let above = floor(mean(g gt g0/sqrt(2))*length(g) + 0.5)
let k = above - 1
let w = (g[k] - g0/sqrt(2))/(g[k] - g[k+1])
let f3 = f[k]*(f[k+1]/f[k])^w
let f3_mhz = f3/1e6
set gain0 = $&g0
set f3db = $&f3_mhz

* NOISE, 1 KHZ TO 20 MHZ
noise v(OUTP,OUTN) vshunt dec 40 1k 20Meg
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let uv = onoise_total/$gain0*1e6

echo "uv_rms = $&uv"
echo "f3db_mhz = $f3db"
echo "gain_vv = $gain0"
.endc
.end
