.subckt comparator TOPP TOPN CLK COMP AVDD AVSS

* STRONGARM LATCH
xm_tail TAIL CLK AVSS AVSS sg13_lv_nmos w=8u l=0.13u ng=2 $ strong tail, the input pair sets the current
xm_inp XP TOPP TAIL AVSS sg13_lv_nmos w=3u l=0.5u $ long for matching, small because its channel charge kicks back onto the top plates
xm_inn XN TOPN TAIL AVSS sg13_lv_nmos w=3u l=0.5u $ same
xm_lat_np OUTP OUTN XP AVSS sg13_lv_nmos w=2u l=0.13u $ regeneration, small to keep the output nodes light
xm_lat_nn OUTN OUTP XN AVSS sg13_lv_nmos w=2u l=0.13u $ same
xm_lat_pp OUTP OUTN AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ regeneration pull-up
xm_lat_pn OUTN OUTP AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ same

* PRECHARGE
xm_pre_op OUTP CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ resets the output within 1 ns
xm_pre_on OUTN CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ same
xm_pre_xp XP CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ resets the integration nodes, no memory of the last decision
xm_pre_xn XN CLK AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ same

* OUTPUT INVERTERS
* The latch outputs see only these two equal inverters. A NAND latch loaded them with a
* state-dependent gate capacitance, which made the comparator repeat its last decision.
* Both latch outputs fall together before the cross-coupled pull-ups separate them, the losing
* one to about 0.54 V at tt and 1.08 V; an inverter at mid-supply then lifted both SET and RESET
* and drove the NOR latch into its forbidden state. Skewed low (0.44 V at tt and 1.08 V), only
* the winning side sets the latch.
xm_setb_n SET OUTP AVSS AVSS sg13_lv_nmos w=1.5u l=0.13u $ strong pull-down, threshold near VTN
xm_setb_p SET OUTP AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u $ weak pull-up, still lifts SET into the latch gates in about 50 ps
xm_rstb_n RESET OUTN AVSS AVSS sg13_lv_nmos w=1.5u l=0.13u $ same
xm_rstb_p RESET OUTN AVDD AVDD sg13_lv_pmos w=0.3u l=0.3u $ same

* SR LATCH
* SET rises when OUTP falls, that is when TOPP is above TOPN.
xm_q_n1 HOLD RESET AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ NOR latch, holds COMP through the precharge
xm_q_n2 HOLD HOLDB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ same
xm_q_p1 QMID RESET AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ stacked pull-up, twice the width
xm_q_p2 HOLD HOLDB QMID AVDD sg13_lv_pmos w=2u l=0.13u $ same
xm_qb_n1 HOLDB SET AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ same
xm_qb_n2 HOLDB HOLD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ same
xm_qb_p1 QBMID SET AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ same
xm_qb_p2 HOLDB HOLD QBMID AVDD sg13_lv_pmos w=2u l=0.13u $ same

* OUTPUT BUFFER
xm_buf1_n COMPB HOLD AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the latch
xm_buf1_p COMPB HOLD AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ same
xm_buf2_n COMP COMPB AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ drives the logic input and its wiring
xm_buf2_p COMP COMPB AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ same
xm_dummy_n HOLDD HOLDB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ mirrors the buffer load on HOLDB
xm_dummy_p HOLDD HOLDB AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ same

.ends comparator
