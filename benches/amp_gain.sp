kirshunt amplifier alone, open-loop gain and input offset
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../spice/amp.sp

.param vdd=1.2
.options reltol=1e-4 method=gear

* SUPPLIES
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.5
vvcm vcm_src 0 0.6
rvcm vcm_src vcm 1k
ibias avdd ibias 10u

* AMPLIFIER
* Offset word 0. The outputs carry the feedback network and the sampling array they see in the
* macro: R_f to the summing-node level and 1.28 pF of top plates.
xamp sump sumn outp outn vcm ibias 0 0 0 0 0 0 0 0 avdd 0 amp
rload_p outp vcm 151k
rload_n outn vcm 151k
cload_p outp 0 1.28p
cload_n outn 0 1.28p

* DC LOOP
* A 10 MOhm path from each output back to the opposite input holds the operating point, and
* 10 uF from each input to its source opens the loop above 2 mHz.
rloop_p outn sump 10meg
rloop_n outp sumn 10meg
cin_p sump drive_p 10u
cin_n sumn drive_n 10u
.nodeset v(sump)=0.6 v(sumn)=0.6 v(outp)=0.6 v(outn)=0.6
vdrive_p drive_p vcm dc 0 ac 0.5
vdrive_n drive_n vcm dc 0 ac 0.5 180

.control
set num_threads=1
op
let offset_uv = 1e6 * (v(sump) - v(sumn))
let cm_out = (v(outp) + v(outn)) / 2
echo "output common mode (V): $&cm_out"
print offset_uv
ac dec 10 10 1k
let gain = db(v(outp) - v(outn)) - db(v(sump) - v(sumn))
meas ac gain_db find gain at=100
.endc
.end
