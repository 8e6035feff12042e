kirshunt divider matching at 500 mA
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/divider.sp
.include ../spice/cmamp.sp
.options reltol=1e-4 method=gear
.param vdd=1.2 vrail=3.3

* SUPPLIES AND SHUNT
vrail vrail 0 {vrail}
vshp vrail shp 0
vshn shnfeed shn 0
rshunt vrail shnfeed 0.1
iload shnfeed 0 0.5
vcm vcmsrc 0 0.6
rcm vcmsrc vcm 1k

* SUMMING NODE LOAD
* The short stands in for the amplifier's virtual ground, so the sinks see equal drain voltages
* whatever the amplifier's own offset. It carries the differential current.
vvirtual sump sumn 0
vout out 0 0.6
xrfp1 sump rfp1 0 rsil w=0.5u l=2842u
xrfp2 rfp1 rfp2 0 rsil w=0.5u l=2842u
xrfp3 rfp2 rfp3 0 rsil w=0.5u l=2842u
xrfp4 rfp3 out 0 rsil w=0.5u l=2842u
xrfn1 sumn rfn1 0 rsil w=0.5u l=2842u
xrfn2 rfn1 rfn2 0 rsil w=0.5u l=2842u
xrfn3 rfn2 rfn3 0 rsil w=0.5u l=2842u
xrfn4 rfn3 out 0 rsil w=0.5u l=2842u

xdiv shp shn sump sumn sinkg vcm 0 divider
xcmamp vrail sump sumn vcm sinkg 0 cmamp

.control
set num_threads=1
op
set matchok = 0
if (v(sump) gt 0.5) & (v(sump) lt 0.7) & (v(sinkg) gt 0.5) & (v(sinkg) lt 2)
  set matchok = 1
end
let isinkp = @n.xdiv.xm_sink_p.nsg13_hv_nmos[ids]
let isinkn = @n.xdiv.xm_sink_n.nsg13_hv_nmos[ids]
let rbigp = (v(shp) - v(sump)) / (-i(vshp))
let rbign = (v(shn) - v(sumn)) / (-i(vshn))
echo "sink currents (A): $&isinkp $&isinkn, summing node $&v(sump) V, sink gate $&v(sinkg) V"

* a failed operating point reads as a 100 % mismatch
let sink_ratio_pct = 100 * (isinkp / isinkn - 1) * $matchok + 100 * (1 - $matchok)
let rbig_ratio_pct = 100 * (rbigp / rbign - 1) * $matchok + 100 * (1 - $matchok)
print sink_ratio_pct rbig_ratio_pct
.endc
.end
