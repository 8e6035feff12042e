.subckt amp_inv A Y AVDD AVSS
xm_p Y A AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u $ static logic, minimum size
xm_n Y A AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u
.ends amp_inv

.subckt amp SUMP SUMN OUTP OUTN VCM IBIAS TOFS0 TOFS1 TOFS2 TOFS3 TOFS4 TOFS5 TOFS6 TOFS7 AVDD AVSS

* BIAS
* Every NMOS bias unit is w=1u l=2u and carries 2.5 uA.
xm_bias IBIAS IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=4 $ 10 uA with the pin at 0.40 V (tt) and 0.46 V (ss, -40 C)
xm_tail TAIL IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=8 $ 20 uA, 10 uA a side

* CASCODE BIAS
* Each gate is a diode of the cascode's own type at a different length, and the threshold shift
* with length sets the headroom under the cascode: lv PMOS threshold rises with length and lv
* NMOS threshold falls, and both track the cascodes over the corners.
xm_cascode_p_sink CASCODE_P IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ 2.5 uA
xm_cascode_p_diode CASCODE_P CASCODE_P AVDD AVDD sg13_lv_pmos w=0.75u l=1.2u $ 60 to 70 mV over VDSsat for the fold sources
xm_cascode_n_source CASCODE_N CASCODE_P AVDD AVDD sg13_lv_pmos w=0.75u l=1.2u $ 2.5 uA
xm_cascode_n_diode CASCODE_N CASCODE_N AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ 70 to 115 mV over VDSsat for the branch sinks

* INPUT PAIR
* Common centroid in the layout.
xm_in_p FOLDP SUMP TAIL AVSS sg13_lv_nmos w=32u l=1u ng=8 $ weak inversion for gm, 32 um2 against offset and flicker noise
xm_in_n FOLDN SUMN TAIL AVSS sg13_lv_nmos w=32u l=1u ng=8

* FOLDED CASCODE
* GP and GN sit at AVDD - VSG of the output devices, which leaves a telescopic stack no headroom
* at ss and 85 C, so the cascode is folded. Only the fold sources and PMOS cascodes sit above GP.
xm_fold_p FOLDP CMX AVDD AVDD sg13_lv_pmos w=52u l=0.5u ng=13 $ 15 uA, wide for a low VDSsat
xm_fold_n FOLDN CMX AVDD AVDD sg13_lv_pmos w=52u l=0.5u ng=13
xm_pcas_p GP CASCODE_P FOLDP AVDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 5 uA branch
xm_pcas_n GN CASCODE_P FOLDN AVDD sg13_lv_pmos w=8u l=0.5u ng=2
xm_ncas_p GP CASCODE_N BRANCHP AVSS sg13_lv_nmos w=16u l=0.5u ng=4 $ weak inversion, low VGS
xm_ncas_n GN CASCODE_N BRANCHN AVSS sg13_lv_nmos w=16u l=0.5u ng=4
xm_branch_p BRANCHP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2 $ 5 uA
xm_branch_n BRANCHN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2

* OUTPUT STAGE
xm_out_p OUTP GP AVDD AVDD sg13_lv_pmos w=32u l=0.4u ng=8 $ narrow enough that VSG keeps the PMOS cascodes 50 mV out of triode at ff, 85 C
xm_out_n OUTN GN AVDD AVDD sg13_lv_pmos w=32u l=0.4u ng=8
xm_sink_p OUTP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=24 $ 60 uA, slews 1.3 pF by 0.1 V in about 2 ns
xm_sink_n OUTN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=24

* MILLER COMPENSATION
xr_z_p GP ZP AVSS rsil w=0.5u l=560u $ 7.6 kOhm, puts the zero near the second pole with the arrays on
xc_c_p ZP OUTP cap_cmim w=12u l=12u $ 0.23 pF, crossing 21 to 30 MHz with the arrays on
xr_z_n GN ZN AVSS rsil w=0.5u l=560u
xc_c_n ZN OUTN cap_cmim w=12u l=12u

* COMMON-MODE FEEDBACK
* Each sense pair has split tails joined by a triode device of 60 to 90 kOhm. The degeneration
* slows the CM loop and keeps the pairs linear over the 0.2 V swing of each output.
xm_ct_sp CTSP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2 $ 5 uA a tail, so the CMX pole sits well above the CM crossing
xm_ct_rp CTRP IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2
xm_ct_sn CTSN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2
xm_ct_rn CTRN IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u m=2
xm_dg_p CTSP AVDD CTRP AVSS sg13_lv_nmos w=0.5u l=10u $ long and narrow for the resistance
xm_dg_n CTSN AVDD CTRN AVSS sg13_lv_nmos w=0.5u l=10u

* The sense gates hang on their own short rsil feeds, where the loops bench breaks the CM loop.
xr_sense_p OUTP SENSEP AVSS rsil w=0.5u l=2u $ 45 Ohm, a wire
xr_sense_n OUTN SENSEN AVSS rsil w=0.5u l=2u
xm_cs_p CMX SENSEP CTSP AVSS sg13_lv_nmos w=2u l=1u ng=2 $ weak inversion, source near 0.25 V leaves the tail its headroom
xm_cr_p CMY VCM CTRP AVSS sg13_lv_nmos w=2u l=1u ng=2
xm_cs_n CMX SENSEN CTSN AVSS sg13_lv_nmos w=2u l=1u ng=2
xm_cr_n CMY VCM CTRN AVSS sg13_lv_nmos w=2u l=1u ng=2

* The fold sources are 1.63 times this diode rather than 1.5, to make up for their 0.2 V of VDS,
* so the outputs settle within 35 mV of VCM at every corner.
xm_cmx CMX CMX AVDD AVDD sg13_lv_pmos w=32u l=0.5u ng=8 $ 10 uA at balance
xm_cmy CMY CMY AVDD AVDD sg13_lv_pmos w=32u l=0.5u ng=8

* TRIM REFERENCE
* 2.5 nA = 10 uA x 1/4 x 1/10 x 1/10 x 1/10: one bias unit (2.5 uA) into a ten-unit PMOS diode,
* one PMOS unit into a ten-unit NMOS diode, and four NMOS units (100 nA) into a diode of 37
* array units. A step therefore scales with IBIAS.
* xm_tr1, xm_tr2 and xm_tr3 are cascoded, because their drains otherwise follow AVDD and DIBL
* moves word 127 by about 3 uV per mV of AVDD at the shunt. Without DIBL the stack gives about 7 %
* less than 100 nA, so the last diode has 37 units rather than 40.
xm_tr1 TR1S IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ 2.5 uA
xm_tr1_d TR1 TR1 AVDD AVDD sg13_lv_pmos w=1u l=4u m=10 $ 250 nA a unit, 4 um2 units for a step spread near 7 %
xm_tr2 TR2S TR1 AVDD AVDD sg13_lv_pmos w=1u l=4u
xm_tr2_d TR2 TR2 AVSS AVSS sg13_hv_nmos w=1u l=4u m=10 $ 25 nA a unit
xm_tr3 TR3 TR2 AVSS AVSS sg13_hv_nmos w=1u l=4u m=4 $ 100 nA
xm_tr3_d TRIM_GATE TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=37 $ the 5 pF array gate settles in microseconds

* TRIM ARRAY
* Each bit steers its sources to the bus or, when low, to the dump. Both are held near the same
* voltage by the trim cascodes, so the off pass device sees almost no VDS and a positive VGS and
* leaks nothing into the bus.
xinv0 TOFS0 TOFS0_B AVDD AVSS amp_inv
xinv1 TOFS1 TOFS1_B AVDD AVSS amp_inv
xinv2 TOFS2 TOFS2_B AVDD AVSS amp_inv
xinv3 TOFS3 TOFS3_B AVDD AVSS amp_inv
xinv4 TOFS4 TOFS4_B AVDD AVSS amp_inv
xinv5 TOFS5 TOFS5_B AVDD AVSS amp_inv
xinv6 TOFS6 TOFS6_B AVDD AVSS amp_inv
xm_unit0 TRIM_DRAIN0 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u $ 2.5 nA; 6 um2 for sigma(dI/I) near 3 % in weak inversion
xm_unit1 TRIM_DRAIN1 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=2
xm_unit2 TRIM_DRAIN2 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=4
xm_unit3 TRIM_DRAIN3 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=8
xm_unit4 TRIM_DRAIN4 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=16
xm_unit5 TRIM_DRAIN5 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=32
xm_unit6 TRIM_DRAIN6 TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=64
xm_pass0 TRIM_BUS TOFS0_B TRIM_DRAIN0 AVDD sg13_lv_pmos w=0.3u l=0.13u $ nA only, so minimum size
xm_pass1 TRIM_BUS TOFS1_B TRIM_DRAIN1 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_pass2 TRIM_BUS TOFS2_B TRIM_DRAIN2 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_pass3 TRIM_BUS TOFS3_B TRIM_DRAIN3 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_pass4 TRIM_BUS TOFS4_B TRIM_DRAIN4 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_pass5 TRIM_BUS TOFS5_B TRIM_DRAIN5 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_pass6 TRIM_BUS TOFS6_B TRIM_DRAIN6 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump0 TRIM_DUMP TOFS0 TRIM_DRAIN0 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump1 TRIM_DUMP TOFS1 TRIM_DRAIN1 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump2 TRIM_DUMP TOFS2 TRIM_DRAIN2 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump3 TRIM_DUMP TOFS3 TRIM_DRAIN3 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump4 TRIM_DUMP TOFS4 TRIM_DRAIN4 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump5 TRIM_DUMP TOFS5 TRIM_DRAIN5 AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_dump6 TRIM_DUMP TOFS6 TRIM_DRAIN6 AVDD sg13_lv_pmos w=0.3u l=0.13u

* TRIM CASCODES
* The bus and the dump are held a PMOS VSG below an AVDD-referenced gate, so every AVDD-well
* junction of the units, pass devices and side devices moves with AVDD and injects nothing. Only
* the cascode drains, one small junction on each hv diode and alike on both, face AVSS.
* The reference cascodes stand here so the array keeps its mismatch draws.
xm_tr1_cas TR1 CASCODE_N TR1S AVSS sg13_lv_nmos w=8u l=0.5u $ branch-sink density
xm_tr2_cas TR2 CASCODE_P TR2S AVDD sg13_lv_pmos w=1u l=0.5u
xm_tr3_cas TRIM_GATE CASCODE_N TR3 AVSS sg13_lv_nmos w=1u l=0.5u $ keeps the AVDD swing of the array gate off xm_tr3
xm_tc_sink TRIM_TC IBIAS AVSS AVSS sg13_lv_nmos w=1u l=2u $ 2.5 uA, so the gate follows AVDD well past 1 MHz
xm_tc_cas TRIM_CASCODE CASCODE_N TRIM_TC AVSS sg13_lv_nmos w=8u l=0.5u $ branch-sink density, so xm_tc_sink keeps their headroom
xm_tc_diode TRIM_CASCODE TRIM_CASCODE AVDD AVDD sg13_lv_pmos w=0.75u l=1.2u

* TRIM SIDE
* TOFS7 high steers the array into the plus mirror, which sources into SUMP and sinks from SUMN.
xinv7 TOFS7 TOFS7_B AVDD AVSS amp_inv
xm_side_p TRIM_FEEDP TOFS7_B TRIM_BUS AVDD sg13_lv_pmos w=0.3u l=0.13u
xm_side_n TRIM_FEEDN TOFS7 TRIM_BUS AVDD sg13_lv_pmos w=0.3u l=0.13u

* TRIM MIRRORS
* Each mirror carries a standing current from its own array units, so no gate starts from zero
* current. The two standing currents meet with opposite signs in the summing nodes, and their
* mismatch is a constant offset that does not change with the side bit.
xm_keep_p TRIM_FEEDP TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=4 $ 10 nA, four steps
xm_keep_n TRIM_FEEDN TRIM_GATE AVDD AVDD sg13_lv_pmos w=1u l=6u m=4
xm_cas_p TRIM_DIODEP TRIM_CASCODE TRIM_FEEDP AVDD sg13_lv_pmos w=1u l=0.5u $ narrow for a small drain junction
xm_cas_n TRIM_DIODEN TRIM_CASCODE TRIM_FEEDN AVDD sg13_lv_pmos w=1u l=0.5u
xm_cas_dump AVSS TRIM_CASCODE TRIM_DUMP AVDD sg13_lv_pmos w=1u l=0.5u $ unselected units also stay on an AVDD-referenced node

xm_mir_diode_p TRIM_DIODEP TRIM_DIODEP AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_mir_sink_p SUMN TRIM_DIODEP AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_mir_copy_p TRIM_CCP TRIM_DIODEP AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_ccas_p TRIM_COPYP CASCODE_N TRIM_CCP AVSS sg13_lv_nmos w=1u l=0.5u $ small drain on the AVDD-referenced copy diode
xm_mir_pdiode_p TRIM_COPYP TRIM_COPYP AVDD AVDD sg13_lv_pmos w=4u l=2u $ lv for headroom under xm_ccas_p, safe since it never runs below 10 nA
xm_mir_source_p SUMP TRIM_COPYP AVDD AVDD sg13_lv_pmos w=4u l=2u

xm_mir_diode_n TRIM_DIODEN TRIM_DIODEN AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_mir_sink_n SUMP TRIM_DIODEN AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_mir_copy_n TRIM_CCN TRIM_DIODEN AVSS AVSS sg13_hv_nmos w=8u l=2u
xm_ccas_n TRIM_COPYN CASCODE_N TRIM_CCN AVSS sg13_lv_nmos w=1u l=0.5u
xm_mir_pdiode_n TRIM_COPYN TRIM_COPYN AVDD AVDD sg13_lv_pmos w=4u l=2u
xm_mir_source_n SUMN TRIM_COPYN AVDD AVDD sg13_lv_pmos w=4u l=2u

* WIRE LOADS
xw_gp GP AVSS cparasitic c=5f
xw_gn GN AVSS cparasitic c=5f
xw_foldp FOLDP AVSS cparasitic c=5f
xw_foldn FOLDN AVSS cparasitic c=5f
xw_cmx CMX AVSS cparasitic c=5f
xw_outp OUTP AVSS cparasitic c=10f
xw_outn OUTN AVSS cparasitic c=10f
xw_sump SUMP AVSS cparasitic c=5f
xw_sumn SUMN AVSS cparasitic c=5f
xw_trim_diodep TRIM_DIODEP AVSS cparasitic c=27f
xw_trim_dioden TRIM_DIODEN AVSS cparasitic c=30f
xw_trim_diodep_avdd TRIM_DIODEP AVDD cparasitic c=3.8f $ to the nets that follow AVDD, which inject here with the supplies swapped
xw_trim_dioden_avdd TRIM_DIODEN AVDD cparasitic c=4.2f
* The trim nets below follow AVDD, so only their capacitance to other nets injects ripple. Each
* carries its capacitance, extracted from layout/amp.py, to every net that does not follow AVDD.
xw_tr1 TR1 AVSS cparasitic c=6.6f
xw_tr2s TR2S AVSS cparasitic c=2.5f
xw_trim_gate TRIM_GATE AVSS cparasitic c=5.2f
xw_trim_cascode TRIM_CASCODE AVSS cparasitic c=57f
xw_trim_bus TRIM_BUS AVSS cparasitic c=0.7f
xw_trim_dump TRIM_DUMP AVSS cparasitic c=2f
xw_trim_feedp TRIM_FEEDP AVSS cparasitic c=2.5f
xw_trim_feedn TRIM_FEEDN AVSS cparasitic c=0.9f
xw_trim_copyp TRIM_COPYP AVSS cparasitic c=5.7f
xw_trim_copyn TRIM_COPYN AVSS cparasitic c=7.7f
xw_trim_drain0 TRIM_DRAIN0 AVSS cparasitic c=0.9f
xw_trim_drain1 TRIM_DRAIN1 AVSS cparasitic c=0.4f
xw_trim_drain2 TRIM_DRAIN2 AVSS cparasitic c=0.4f
xw_trim_drain3 TRIM_DRAIN3 AVSS cparasitic c=0.5f
xw_trim_drain4 TRIM_DRAIN4 AVSS cparasitic c=0.5f
xw_trim_drain5 TRIM_DRAIN5 AVSS cparasitic c=0.5f
xw_trim_drain6 TRIM_DRAIN6 AVSS cparasitic c=0.5f

.ends amp
