amp differential and common-mode loop gains by Tian's method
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
.param inject=0 dm=1 track=1
.options reltol=1e-4 method=gear

* SUPPLIES AND REFERENCES
vavdd AVDD 0 {vdd}
vrail VRAIL 0 {vrail}
vvcm VCM 0 0.6
vvref VREF 0 0.4
ibias AVDD IBIAS 10u

* SHUNT AT 500 MA
vshp VRAIL SHP 0
vshunt SHP SHN 0.05

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM 0 divider
xcmamp VRAIL SUMP SUMN VCM SINKG 0 cmamp
xamp SUMP SUMN AOP AON VCM IBIAS 0 0 0 0 0 0 0 0 AVDD 0 amp
xgain_p SUMP OUTN 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xgain_n SUMN OUTP 0 0 0 0 AVDD VRAIL AVDD 0 gainnet
xwire_outp OUTP 0 cparasitic c=20f
xwire_outn OUTN 0 cparasitic c=20f

* CONVERTER LOAD
* SAMPLE high tracks with the arrays on the outputs, SAMPLE low leaves them disconnected.
vsample SAMPLE 0 {track*vdd}
vclk CLK 0 0
vset BSET 0 {vdd}
xdac OUTP OUTN TOPP TOPN SAMPLE BSET 0 BSET 0 0 0 0 0 0 BSET 0 BSET 0 0 0 0 0 0 VREF AVDD 0 dac
xcomparator TOPP TOPN CLK COMP AVDD 0 comparator

* BOOTSTRAP GATES
* The bootstrap capacitors float in DC, so the operating point leaves the sampling switches half on.
* The switch gates are pinned through 1 kOhm to the tracking level (0.6 V plus 0.9 AVDD) or to 0 V.
vgate BOOTG 0 {track*(0.6 + 0.9*vdd)}
rgate_p BOOTG xdac.xboot_p.gate 1k
rgate_n BOOTG xdac.xboot_n.gate 1k

* DM PROBES
* The DM loop is broken at the amplifier outputs, the two sides driven in antiphase.
vprobe_p OUTP AOP DC 0 AC {(1-inject)*dm}
iprobe_p 0 OUTP DC 0 AC {inject*dm}
vprobe_n OUTN AON DC 0 AC {-(1-inject)*dm}
iprobe_n 0 OUTN DC 0 AC {-inject*dm}

* CM PROBES
* The CM loop closes inside the amplifier, through the short feeds from its outputs to the CMFB
* sense gates (xamp.sensep, xamp.sensen). A current across a feed acts as a series voltage of
* current times feed resistance, and the feed resistance is read back from the shunt injection
* at the lowest frequency, where the gates draw no current. Run-one figures are scaled to 1 V.
icross_p AOP xamp.sensep DC 0 AC {(1-inject)*(1-dm)}
icross_n AON xamp.sensen DC 0 AC {(1-inject)*(1-dm)}
ishunt_p 0 xamp.sensep DC 0 AC {inject*(1-dm)}
ishunt_n 0 xamp.sensen DC 0 AC {inject*(1-dm)}

.control
set num_threads=1
set pm_diff = 999
set pm_cmfb = 999
set ugf_track = 0

op
let vcm_out = (v(AOP) + v(AON))/2
if abs(vcm_out - 0.6) > 0.05
  echo "operating point failed, output common mode $&vcm_out V"
  set pm_diff = -999
end

foreach track 1 0
  foreach dm 1 0
    alterparam track = $track
    alterparam dm = $dm
    alterparam inject = 0
    reset
    ac dec 40 100 2G
    set vplot = $curplot
    alterparam inject = 1
    reset
    ac dec 40 100 2G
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

    * unity crossing, taken as the last point above 0 dB
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let f = real(frequency)
    let above = floor(mean(tdb gt 0)*length(tdb) + 0.5)
    let pm = -999
    let ugf = 0
    let t0 = tdb[0]
    if above > 0
      let k = above - 1
      let w = tdb[k]/(tdb[k] - tdb[k+1])
      let ugf = f[k]*(f[k+1]/f[k])^w
      let phu = tph[k] + w*(tph[k+1] - tph[k])
      let pm = 180 + phu - 360*floor((tph[0] + 180)/360)
    end
    echo "case track $track dm $dm: crossing $&ugf Hz, margin $&pm deg, low-frequency loop gain $&t0 dB"
    if $dm = 1
      if pm < $pm_diff
        set pm_diff = $&pm
      end
      if $track = 1
        set ugf_track = $&ugf
      end
    else
      if pm < $pm_cmfb
        set pm_cmfb = $&pm
      end
    end
  end
end

let ugf_mhz = $ugf_track/1e6
echo "pm_diff_deg = $pm_diff"
echo "pm_cmfb_deg = $pm_cmfb"
echo "ugf_diff_mhz = $&ugf_mhz"
.endc
.end
