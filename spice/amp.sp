* One bit of the offset trim. The unit source and sink always run and are steered either to
* the shared buses or to VCM, so the off state leaves no conducting path into a summing node.
.subckt amp_trim_bit T TB SRC SNK PG NG VCM AVDD AVSS units=1
xm_src DS PG AVDD AVDD sg13_lv_pmos w=0.5u l=2u m={units} $ 2.5 nA unit, same as the reference diode
xm_src_on SRC TB DS AVDD sg13_lv_pmos w=0.3u l=0.13u $ nA only, so minimum size
xm_src_off VCM T DS AVDD sg13_lv_pmos w=0.3u l=0.13u $ same, dumps to VCM to keep DS near 0.6 V
xm_snk DN NG AVSS AVSS sg13_hv_nmos w=0.5u l=2u m={units} $ hv unit; an lv NMOS leaks nanoamps at ff and 85 C
xm_snk_on SNK T DN AVSS sg13_lv_nmos w=0.3u l=0.13u $ off with VGS near -0.5 V, so no leakage
xm_snk_off VCM TB DN AVSS sg13_lv_nmos w=0.3u l=0.13u $ same
.ends amp_trim_bit

.subckt amp_inv A Y AVDD AVSS
xm_p Y A AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u $ static logic, minimum size
xm_n Y A AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ same
.ends amp_inv

.subckt amp SUMP SUMN OUTP OUTN VCM IBIAS TOFS0 TOFS1 TOFS2 TOFS3 TOFS4 TOFS5 TOFS6 TOFS7 AVDD AVSS

* BIAS
* Every NMOS bias unit is w=1u l=2u and carries 2.5 uA.
xm_bias IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=4 $ 10 uA with the pin at 0.40 V (tt) and 0.46 V (ss, -40 C)
xm_tail TAIL IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=8 $ 20 uA, 10 uA a side

* INPUT PAIR
* Long channel because the lv NMOS threshold falls with length, keeping the tail out of triode at ss.
xm_in_p GP SUMP TAIL AVSS sg13_lv_nmos w=16u l=2u ng=4 $ weak inversion for gm and noise, long for gain
xm_in_n GN SUMN TAIL AVSS sg13_lv_nmos w=16u l=2u ng=4 $ same

* FIRST STAGE LOADS
* The whole load follows the CMFB. A fixed share would turn its mirror error into an output CM error.
xm_ld_p GP CMX AVDD AVDD sg13_lv_pmos w=2u l=1u m=4 $ 10 uA, twice the CMFB diode
xm_ld_n GN CMX AVDD AVDD sg13_lv_pmos w=2u l=1u m=4 $ same

* OUTPUT STAGE
xm_out_p OUTP GP AVDD AVDD sg13_lv_pmos w=4u l=0.4u ng=2 m=10 $ 0.85 mS puts the second pole past 2.2 times the crossing with the 1.3 pF array
xm_out_n OUTN GN AVDD AVDD sg13_lv_pmos w=4u l=0.4u ng=2 m=10 $ same
xm_sink_p OUTP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=24 $ 60 uA, slews 1.3 pF by 0.1 V in about 2 ns
xm_sink_n OUTN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=24 $ same

* MILLER COMPENSATION
xr_z_p GP ZP AVSS rsil w=0.5u l=200u $ 2.7 kOhm, above 1/gm of the output device so the zero moves to the left half-plane
xc_c_p ZP OUTP cap_cmim w=13u l=13u $ 0.26 pF sets the crossing near 25 MHz with the arrays on
xr_z_n GN ZN AVSS rsil w=0.5u l=200u $ same
xc_c_n ZN OUTN cap_cmim w=13u l=13u $ same

* COMMON-MODE FEEDBACK
* Each sense pair has split tails joined by a triode device of 60 to 90 kOhm. The degeneration
* slows the CM loop and keeps the pairs linear over the 0.2 V swing of each output.
xm_ct_sp CTSP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ 2.5 uA a tail
xm_ct_rp CTRP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ same
xm_ct_sn CTSN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ same
xm_ct_rn CTRN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ same
xm_dg_p CTSP AVDD CTRP AVSS sg13_lv_nmos w=0.5u l=10u $ long and narrow for the resistance
xm_dg_n CTSN AVDD CTRN AVSS sg13_lv_nmos w=0.5u l=10u $ same

* The sense gates hang on their own short rsil feeds, where the loops bench breaks the CM loop.
xr_sense_p OUTP SENSEP AVSS rsil w=0.5u l=2u $ 45 Ohm, a wire
xr_sense_n OUTN SENSEN AVSS rsil w=0.5u l=2u $ same
xm_cs_p CMX SENSEP CTSP AVSS sg13_lv_nmos w=2u l=1u ng=2 $ weak inversion, source near 0.25 V leaves the tail its headroom
xm_cr_p CMY VCM CTRP AVSS sg13_lv_nmos w=2u l=1u ng=2 $ same
xm_cs_n CMX SENSEN CTSN AVSS sg13_lv_nmos w=2u l=1u ng=2 $ same
xm_cr_n CMY VCM CTRN AVSS sg13_lv_nmos w=2u l=1u ng=2 $ same
xm_cmx CMX CMX AVDD AVDD sg13_lv_pmos w=2u l=1u m=2 $ 5 uA at balance
xm_cmy CMY CMY AVDD AVDD sg13_lv_pmos w=2u l=1u m=2 $ matches xm_cmx

* TRIM REFERENCE
* 2.5 nA = 10 uA x 1/4 x 1/10 x 1/10 x 1/10: one bias unit (2.5 uA) into a ten-unit PMOS diode,
* one PMOS unit into a ten-unit NMOS diode, one NMOS unit into the ten-unit source diode and
* ten source units into the ten-unit sink diode. A step therefore scales with IBIAS.
* The first diode has eleven units because xm_tr1 runs 0.3 V more VDS than the bias diode,
* which adds about 9 % through DIBL.
xm_tr1 TR1 IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ 2.5 uA, 2.7 uA with DIBL
xm_tr1_d TR1 TR1 AVDD AVDD sg13_lv_pmos w=0.5u l=2u m=11 $ 250 nA a unit
xm_tr2 TR2 TR1 AVDD AVDD sg13_lv_pmos w=0.5u l=2u $ 250 nA
xm_tr2_d TR2 TR2 AVSS AVSS sg13_hv_nmos w=0.5u l=2u m=10 $ 25 nA a unit
xm_tr3 TPG TR2 AVSS AVSS sg13_hv_nmos w=0.5u l=2u $ 25 nA
xm_tr3_d TPG TPG AVDD AVDD sg13_lv_pmos w=0.5u l=2u m=10 $ 2.5 nA a unit, source array gate
xm_tr4 TNG TPG AVDD AVDD sg13_lv_pmos w=0.5u l=2u m=10 $ 25 nA
xm_tr4_d TNG TNG AVSS AVSS sg13_hv_nmos w=0.5u l=2u m=10 $ 2.5 nA a unit, sink array gate

* TRIM LOGIC
xinv0 TOFS0 TB0 AVDD AVSS amp_inv
xinv1 TOFS1 TB1 AVDD AVSS amp_inv
xinv2 TOFS2 TB2 AVDD AVSS amp_inv
xinv3 TOFS3 TB3 AVDD AVSS amp_inv
xinv4 TOFS4 TB4 AVDD AVSS amp_inv
xinv5 TOFS5 TB5 AVDD AVSS amp_inv
xinv6 TOFS6 TB6 AVDD AVSS amp_inv
xinv7 TOFS7 TB7 AVDD AVSS amp_inv

* TRIM ARRAY
xbit0 TOFS0 TB0 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=1
xbit1 TOFS1 TB1 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=2
xbit2 TOFS2 TB2 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=4
xbit3 TOFS3 TB3 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=8
xbit4 TOFS4 TB4 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=16
xbit5 TOFS5 TB5 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=32
xbit6 TOFS6 TB6 TSRC TSNK TPG TNG VCM AVDD AVSS amp_trim_bit units=64

* TRIM SIDE
* TOFS7 high sources into SUMP and sinks from SUMN.
xm_side_sp SUMP TB7 TSRC AVDD sg13_lv_pmos w=0.5u l=0.13u $ at most 0.33 uA, so small
xm_side_sn SUMN TOFS7 TSRC AVDD sg13_lv_pmos w=0.5u l=0.13u $ same
xm_side_kn TSNK TOFS7 SUMN AVSS sg13_lv_nmos w=0.5u l=0.13u $ same, off with VGS near -0.6 V
xm_side_kp TSNK TB7 SUMP AVSS sg13_lv_nmos w=0.5u l=0.13u $ same

* WIRE LOADS
xw_gp GP AVSS cparasitic c=5f
xw_gn GN AVSS cparasitic c=5f
xw_cmx CMX AVSS cparasitic c=5f
xw_outp OUTP AVSS cparasitic c=10f
xw_outn OUTN AVSS cparasitic c=10f
xw_sump SUMP AVSS cparasitic c=5f
xw_sumn SUMN AVSS cparasitic c=5f
xw_tsrc TSRC AVSS cparasitic c=5f
xw_tsnk TSNK AVSS cparasitic c=5f

.ends amp
