kirshunt amplifier and divider loop gains by Tian's method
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
.csparam vdd_c={vdd}
.options reltol=1e-4 method=gear

* The deck holds three independent front ends that share only ground. Two copies (nodes div1*,
* div2*) serve the divider loop and one with the converter load serves the amplifier loops.
* Offset trim at zero and gain trim at its nominal word 16 in every copy.

* DIVIDER LOOP, VOLTAGE INJECTION
* The loop is cut at the sink gates. Two identical copies take the voltage and the current
* injection in one AC run, so the result does not depend on plot names.
vdiv1rail div1rail 0 {vrail}
rdiv1shunt div1rail div1shn 0.1
idiv1load div1shn 0 0.5
vdiv1cm div1cmsrc 0 0.6
rdiv1cm div1cmsrc div1cm 1k
vdiv1avdd div1avdd 0 {vdd}
idiv1bias 0 div1ibias 10u
xdiv1amp div1sump div1sumn div1outp div1outn div1cm div1ibias 0 0 0 0 0 0 0 0 div1avdd 0 amp
xdiv1gain div1sump div1outn div1sumn div1outp 0 0 0 0 div1avdd div1rail div1avdd 0 gainnet
xdiv1divider div1rail div1shn div1sump div1sumn div1sinkg div1cm 0 divider
xdiv1cmamp div1rail div1sump div1sumn div1cm div1sinkgamp 0 cmamp
vdiv1break div1sinkgamp div1sinkg dc 0 ac 1
idiv1inject 0 div1sinkg dc 0 ac 0

* DIVIDER LOOP, CURRENT INJECTION
vdiv2rail div2rail 0 {vrail}
rdiv2shunt div2rail div2shn 0.1
idiv2load div2shn 0 0.5
vdiv2cm div2cmsrc 0 0.6
rdiv2cm div2cmsrc div2cm 1k
vdiv2avdd div2avdd 0 {vdd}
idiv2bias 0 div2ibias 10u
xdiv2amp div2sump div2sumn div2outp div2outn div2cm div2ibias 0 0 0 0 0 0 0 0 div2avdd 0 amp
xdiv2gain div2sump div2outn div2sumn div2outp 0 0 0 0 div2avdd div2rail div2avdd 0 gainnet
xdiv2divider div2rail div2shn div2sump div2sumn div2sinkg div2cm 0 divider
xdiv2cmamp div2rail div2sump div2sumn div2cm div2sinkgamp 0 cmamp
vdiv2break div2sinkgamp div2sinkg dc 0 ac 0
idiv2inject 0 div2sinkg dc 0 ac 1

* AMPLIFIER LOOPS, SUPPLIES AND REFERENCES
vavdd AVDD 0 {vdd}
vrailsrc RAILSRC 0 {vrail}
rrail RAILSRC VRAIL 10m
vvcm VCMSRC 0 0.6
rvcm VCMSRC VCM 1k
vvref VREFSRC 0 0.4
rvref VREFSRC VREF 50
ibias AVDD IBIAS 10u

* SHUNT
* The control section sets the shunt voltage for 0, 500 and 1000 mA.
vshp VRAIL SHP 0
vshunt SHP SHN 0.05

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM 0 divider
xcmamp VRAIL SUMP SUMN VCM SINKG 0 cmamp
xamp SUMP SUMN AOP AON VCM IBIAS 0 0 0 0 0 0 0 0 AVDD 0 amp
xgain SUMP OUTN SUMN OUTP 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xwire_outp OUTP 0 cparasitic c=20f
xwire_outn OUTN 0 cparasitic c=20f

* CONVERTER LOAD
* SAMPLE high tracks with the arrays on the outputs, SAMPLE low leaves them disconnected.
vsample SAMPLE 0 {vdd}
vclk CLK 0 0
vset BSET 0 {vdd}
xdac OUTP OUTN TOPP TOPN SAMPLE BSET 0 BSET 0 0 0 0 0 0 BSET 0 BSET 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator

* BOOTSTRAP CHARGE
* The bootstrap capacitors float in DC, so a source across each holds the charge that a track
* leaves, 0.89 AVDD (0.88 to 0.90 AVDD over the corners in a transient of the DAC). The switch
* gate then follows its input in AC, as it does in track. In hold the charge devices set the
* capacitor and the series resistor is opened. It is 1 Ohm in track, since a milliohm stalled
* the first operating point.
vboot_p xdac.xboot_p.ctop boot_p {0.89*vdd}
rboot_p boot_p xdac.xboot_p.cbot 1
vboot_n xdac.xboot_n.ctop boot_n {0.89*vdd}
rboot_n boot_n xdac.xboot_n.cbot 1

* DM PROBES
* The DM loop is broken at the amplifier outputs, the two sides driven in antiphase. The control
* section switches the AC magnitudes of the probes between runs.
vprobe_p OUTP AOP DC 0 AC 0
iprobe_p 0 OUTP DC 0 AC 0
vprobe_n OUTN AON DC 0 AC 0 180
iprobe_n 0 OUTN DC 0 AC 0 180

* CM PROBES
* The CM loop closes inside the amplifier, through the short feeds from its outputs to the CMFB
* sense gates (xamp.sensep, xamp.sensen). A current across a feed acts as a series voltage of
* current times feed resistance, and the feed resistance is read back from the shunt injection
* at the lowest frequency, where the gates draw no current. Run-one figures are scaled to 1 V.
icross_p AOP xamp.sensep DC 0 AC 0
icross_n AON xamp.sensen DC 0 AC 0
ishunt_p 0 xamp.sensep DC 0 AC 0
ishunt_n 0 xamp.sensen DC 0 AC 0

.control
set num_threads=1

* OPERATING POINT
op
set divok = 0
if (v(div1sump) gt 0.5) & (v(div1sump) lt 0.7) & (v(div1sinkg) gt 0.5) & (v(div1sinkg) lt 2)
  set divok = 1
end
echo "divider operating point (V): summing nodes $&v(div1sump) $&v(div1sumn), sink gate $&v(div1sinkg)"
set ampok = 1
let vcm_out = (v(AOP) + v(AON))/2
if abs(vcm_out - 0.6) > 0.05
  echo "operating point failed, output common mode $&vcm_out V"
  set ampok = 0
end

* FIRST-STAGE HEADROOM
* VDS - VDSsat of every device of the folded cascode, in mV. The amplifier is the reduced
* extraction, whose merged devices are named after their gate and then their source and drain
* nets in alphabetical order (scripts/reduce_extracted.py). The model reports VDS and VDSsat
* with source and drain in conducting order, so the order on the instance line does not matter.
let h_tail = 1000*(abs(@n.xamp.xm_ibias_avss_tail.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_ibias_avss_tail.nsg13_lv_nmos[vdss]))
let h_in_p = 1000*(abs(@n.xamp.xm_sump_foldp_tail.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_sump_foldp_tail.nsg13_lv_nmos[vdss]))
let h_in_n = 1000*(abs(@n.xamp.xm_sumn_foldn_tail.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_sumn_foldn_tail.nsg13_lv_nmos[vdss]))
let h_fold_p = 1000*(abs(@n.xamp.xm_cmx_avdd_foldp.nsg13_lv_pmos[vds]) - abs(@n.xamp.xm_cmx_avdd_foldp.nsg13_lv_pmos[vdss]))
let h_fold_n = 1000*(abs(@n.xamp.xm_cmx_avdd_foldn.nsg13_lv_pmos[vds]) - abs(@n.xamp.xm_cmx_avdd_foldn.nsg13_lv_pmos[vdss]))
let h_pcas_p = 1000*(abs(@n.xamp.xm_cascode_p_foldp_gp.nsg13_lv_pmos[vds]) - abs(@n.xamp.xm_cascode_p_foldp_gp.nsg13_lv_pmos[vdss]))
let h_pcas_n = 1000*(abs(@n.xamp.xm_cascode_p_foldn_gn.nsg13_lv_pmos[vds]) - abs(@n.xamp.xm_cascode_p_foldn_gn.nsg13_lv_pmos[vdss]))
let h_ncas_p = 1000*(abs(@n.xamp.xm_cascode_n_branchp_gp.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_cascode_n_branchp_gp.nsg13_lv_nmos[vdss]))
let h_ncas_n = 1000*(abs(@n.xamp.xm_cascode_n_branchn_gn.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_cascode_n_branchn_gn.nsg13_lv_nmos[vdss]))
let h_branch_p = 1000*(abs(@n.xamp.xm_ibias_avss_branchp.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_ibias_avss_branchp.nsg13_lv_nmos[vdss]))
let h_branch_n = 1000*(abs(@n.xamp.xm_ibias_avss_branchn.nsg13_lv_nmos[vds]) - abs(@n.xamp.xm_ibias_avss_branchn.nsg13_lv_nmos[vdss]))
echo "headroom (mV): tail $&h_tail, input $&h_in_p $&h_in_n, fold source $&h_fold_p $&h_fold_n"
echo "headroom (mV): PMOS cascode $&h_pcas_p $&h_pcas_n, NMOS cascode $&h_ncas_p $&h_ncas_n, branch sink $&h_branch_p $&h_branch_n"
let margins = vector(11)
let margins[0] = h_tail
let margins[1] = h_in_p
let margins[2] = h_in_n
let margins[3] = h_fold_p
let margins[4] = h_fold_n
let margins[5] = h_pcas_p
let margins[6] = h_pcas_n
let margins[7] = h_ncas_p
let margins[8] = h_ncas_n
let margins[9] = h_branch_p
let margins[10] = h_branch_n
let headroom = vecmin(margins)
if $ampok = 0
  let headroom = -999
end
set headroom_mv = $&headroom

* LOOP RUNS
* Every crossing is the last 0 dB crossing of the loop gain found by meas, and its margin is the
* phase there against the low-frequency phase. A measure that fails leaves its sentinel in place,
* and its own printout is discarded so that only the figures below carry a name. The amplifier's
* figures are the worst over 500, 0 and 1000 mA. The headroom, the divider loop and the curves
* written to file are taken at 500 mA, the first.
set pm_diff = 999
set pm_cmfb = 999
set pm_track = 999
set loopgain = 999
set ugf_track = 0
set pm_divider = -999
set sample_on = $&vdd_c

foreach current 500 0 1000
  let shunt_v = $current*1e-4
  alter vshunt dc = $&shunt_v
  alter vsample dc = $sample_on
  alter rboot_p = 1
  alter rboot_n = 1
  op
  let vcm_here = (v(AOP) + v(AON))/2
  let vdm_here = v(AOP) - v(AON)
  echo "$current mA: output common mode $&vcm_here V, differential $&vdm_here V"
  * At the ends of the range the output common mode sits up to 80 mV high (0.62 to 0.68 V over
  * the corners), so the check there is wider. A NaN fails it.
  let cm_window = 0.05
  if $current <> 500
    let cm_window = 0.1
  end
  set cm_ok = 0
  if abs(vcm_here - 0.6) <= cm_window
    set cm_ok = 1
  end
  if $cm_ok = 0
    echo "operating point failed at $current mA"
    set ampok = 0
  end

  foreach track 1 0
    if $track = 1
      alter vsample dc = $sample_on
      alter rboot_p = 1
      alter rboot_n = 1
    else
      alter vsample dc = 0
      alter rboot_p = 1e12
      alter rboot_n = 1e12
    end
    foreach dm 1 0
      foreach inject 0 1
        let vmag = (1 - $inject)*$dm
        let imag = $inject*$dm
        let cmag = (1 - $inject)*(1 - $dm)
        let smag = $inject*(1 - $dm)
        alter vprobe_p acmag = $&vmag
        alter vprobe_n acmag = $&vmag
        alter iprobe_p acmag = $&imag
        alter iprobe_n acmag = $&imag
        alter icross_p acmag = $&cmag
        alter icross_n acmag = $&cmag
        alter ishunt_p acmag = $&smag
        alter ishunt_n acmag = $&smag
        ac dec 40 10 2G
        if $inject = 0
          set vplot = $curplot
        end
      end

      * DIVIDER LOOP
      * The divider copies carry their own 500 mA and answer in every run, so the first run gives
      * their loop.
      if ($current = 500) & ($track = 1) & ($dm = 1)
        let divv1 = {$vplot}.v(div1sinkgamp)
        let divi1 = -{$vplot}.vdiv1break#branch
        let divv2 = {$vplot}.v(div2sinkgamp)
        let divi2 = -{$vplot}.vdiv2break#branch
        let divloop = 1/(2*(divi1*divv2 - divv1*divi2) + divv1 + divi2) - 1
        let divdb = db(divloop)
        let divph = 180/pi*cph(divloop)
        let divfc = 0
        let divphc = 0
        meas ac divfc when divdb=0 cross=last > /dev/null
        meas ac divphc find divph when divdb=0 cross=last > /dev/null
        let divdc = divdb[0]
        let divpm = 180 + divphc - 360*floor((divph[0] + 180)/360)
        echo "divider loop: dc gain $&divdc dB, crossing $&divfc Hz"
        if (divfc > 0) & ($divok = 1)
          set pm_divider = $&divpm
        end
      end

      * AMPLIFIER LOOP
      if $dm = 1
        let vx1 = ({$vplot}.v(OUTP) - {$vplot}.v(OUTN))/2
        let ip1 = ({$vplot}.i(vprobe_p) - {$vplot}.i(vprobe_n))/2
        let vx2 = (v(OUTP) - v(OUTN))/2
        let ip2 = (i(vprobe_p) - i(vprobe_n))/2
      else
        let vb1 = ({$vplot}.v(xamp.sensep) + {$vplot}.v(xamp.sensen))/2
        let va1 = ({$vplot}.v(AOP) + {$vplot}.v(AON))/2
        let vb2 = (v(xamp.sensep) + v(xamp.sensen))/2
        let va2 = (v(AOP) + v(AON))/2
        let rfeed = real(vb2[0] - va2[0])
        let vx1 = vb1/rfeed
        let ip1 = -((va1 - vb1)/rfeed + 1)/rfeed
        let vx2 = vb2
        let ip2 = (vb2 - va2)/rfeed
      end
      let t = -1/(1 - 1/(2*(ip1*vx2 - vx1*ip2) + vx1 + ip2))
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      if $current = 500
        wrdata loop_track{$track}_dm{$dm}.txt tdb tph
      end
      let ugf = 0
      let phu = 0
      let t100 = -999
      meas ac ugf when tdb=0 cross=last > /dev/null
      meas ac phu find tph when tdb=0 cross=last > /dev/null
      meas ac t100 find tdb at=100 > /dev/null
      let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
      if (ugf = 0) | ($ampok = 0)
        let pm = -999
      end
      echo "case $current mA track $track dm $dm: crossing $&ugf Hz, margin $&pm deg, loop gain at 100 Hz $&t100 dB"
      if $dm = 1
        if pm < $pm_diff
          set pm_diff = $&pm
        end
        if t100 < $loopgain
          set loopgain = $&t100
        end
        if ($track = 1) & (pm < $pm_track)
          set pm_track = $&pm
          set ugf_track = $&ugf
        end
      else
        if pm < $pm_cmfb
          set pm_cmfb = $&pm
        end
      end
    end
  end
end

* FIGURES
if $ampok = 0
  set loopgain = -999
end
let ugf_mhz = $ugf_track/1e6
echo "pm_diff_deg = $pm_diff"
echo "pm_cmfb_deg = $pm_cmfb"
echo "pm_divider_deg = $pm_divider"
echo "ugf_diff_mhz = $&ugf_mhz"
echo "loopgain_db = $loopgain"
echo "headroom_mv = $headroom_mv"
.endc
.end
