kirshunt DAC matching of the split MSB
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/dac.sp
.options reltol=1e-4 method=gear
.param vdd=1.2 vrail=3.3
.csparam vdd_c={vdd}

* SUPPLIES
* VREF is an ideal source here, so its AC current is the current through the bits switched to it.
vavdd AVDD 0 {vdd}
vvref VREF 0 0.4
vinp INP 0 0.6
vinn INN 0 0.6

* TOP PLATES
* The arrays hold (SAMPLE low) and TOPP carries the AC drive.
vtopp TOPP 0 dc 0.6 ac 1
vtopn TOPN 0 0.6
vsample SAMPLE 0 0

* BIT CONTROLS
vdp8 DP8 0 0
vdp7 DP7 0 0
vdp6 DP6 0 0
vdp5 DP5 0 0
vdp4 DP4 0 0
vdp3 DP3 0 0
vdp2 DP2 0 0
vdp1 DP1 0 0
vdp0 DP0 0 0

xdac INP INN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 0 0 0 0 0 0 0 0 0 VREF AVDD 0 dac

* The bootstrap nodes float while the switches hold.
.option rshunt=1e12

.control
set num_threads=1

* SPLIT MSB ON VREF
alter vdp8 dc = $&vdd_c
alter vdp7 dc = $&vdd_c
ac lin 1 100k 100k

* LOWER BITS ON VREF
alter vdp8 dc = 0
alter vdp7 dc = 0
foreach bit 6 5 4 3 2 1 0
  alter vdp$bit dc = $&vdd_c
end
ac lin 1 100k 100k
let c_msb = abs(imag(ac1.i(vvref)))/(2*pi*100e3)
let c_rest = abs(imag(ac2.i(vvref)))/(2*pi*100e3)

* The dummy unit has its bottom plate on AVSS, out of reach of VREF, so it is counted at the mean
* unit of the lower bits. Its own draw would add only 0.004 % to the sigma of the ratio.
let c_unit = c_rest/127
let error = (c_msb/(c_rest + c_unit) - 1)*100
echo "MSB $&c_msb F, lower bits $&c_rest F, unit $&c_unit F"
echo "hand sigma of the ratio error: 1 % times sqrt((1/128 + 1/127)/3.1684), 0.070 %"
if c_unit > 4.5e-15 & c_unit < 5.6e-15
  echo "msb_ratio_error_pct = $&error"
else
  echo "unit capacitance out of range"
end
.endc
.end
