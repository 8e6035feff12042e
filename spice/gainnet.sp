* One trim segment and its shorting switch. A low TG lifts GATE to VRAIL and closes the switch.
.subckt gainnet_seg N1 N2 GATE AVSS rseg=390

* rsil at w=0.5u is 13.4616 Ohm/um plus 18 Ohm of heads (tt, 27 C).
xr_seg N1 N2 AVSS rsil w=0.5u l={(rseg-18)/13.4616*1u} $ length for rseg, heads included
xm_sw N1 GATE N2 AVSS sg13_hv_nmos w=80u l=0.45u ng=16 $ about 20 Ohm at every corner, a quarter of the 76 Ohm limit (0.05 % of R_f)
.ends gainnet_seg

* Level shifter of one gain bit, shared by the segments of both networks.
.subckt gainnet_shift TG GATE VRAIL AVDD AVSS
xm_inv_p TGB TG AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u $ static logic, minimum size
xm_inv_n TGB TG AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ same
xm_pd_b GATE TG AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ must overpower the latch PMOS at 1.08 V of gate drive
xm_pd_a Q TGB AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ same
xm_pu_b GATE Q VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u $ weak, static only; follows a 10 V/us rail with two switch gates on it
xm_pu_a Q GATE VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u $ same
.ends gainnet_shift

* Both feedback networks, from the plus summing node to the minus output (AP to BP) and from the
* minus summing node to the plus output (AN to BN).
.subckt gainnet AP BP AN BN TG0 TG1 TG2 TG3 TG4 VRAIL AVDD AVSS rnom=151.0k cf=23.1u

* LEVEL SHIFTERS
xshift0 TG0 G0 VRAIL AVDD AVSS gainnet_shift
xshift1 TG1 G1 VRAIL AVDD AVSS gainnet_shift
xshift2 TG2 G2 VRAIL AVDD AVSS gainnet_shift
xshift3 TG3 G3 VRAIL AVDD AVSS gainnet_shift
xshift4 TG4 G4 VRAIL AVDD AVSS gainnet_shift

* TRIM SEGMENTS
* Placed at the summing-node end, which stays near 0.6 V, so every switch sees the full VGS.
xseg_p0 AP SP1 G0 AVSS gainnet_seg rseg={0.0025*rnom} $ 0.25 %
xseg_p1 SP1 SP2 G1 AVSS gainnet_seg rseg={0.005*rnom}
xseg_p2 SP2 SP3 G2 AVSS gainnet_seg rseg={0.01*rnom}
xseg_p3 SP3 SP4 G3 AVSS gainnet_seg rseg={0.02*rnom}
xseg_p4 SP4 FP0 G4 AVSS gainnet_seg rseg={0.04*rnom} $ 4 %
xseg_n0 AN SN1 G0 AVSS gainnet_seg rseg={0.0025*rnom}
xseg_n1 SN1 SN2 G1 AVSS gainnet_seg rseg={0.005*rnom}
xseg_n2 SN2 SN3 G2 AVSS gainnet_seg rseg={0.01*rnom}
xseg_n3 SN3 SN4 G3 AVSS gainnet_seg rseg={0.02*rnom}
xseg_n4 SN4 FN0 G4 AVSS gainnet_seg rseg={0.04*rnom}

* FIXED PARTS
* 0.96 rnom in eight pieces, so the substrate capacitance is spread along the line.
xr_fp1 FP0 FP1 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ 0.12 rnom, 1.35 mm at 151 kOhm
xr_fp2 FP1 FP2 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp3 FP2 FP3 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp4 FP3 FP4 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp5 FP4 FP5 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp6 FP5 FP6 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp7 FP6 FP7 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fp8 FP7 BP AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn1 FN0 FN1 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn2 FN1 FN2 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn3 FN2 FN3 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn4 FN3 FN4 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn5 FN4 FN5 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn6 FN5 FN6 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn7 FN6 FN7 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}
xr_fn8 FN7 BN AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u}

* BAND LIMIT
xc_fp AP BP cap_cmim w={cf} l={cf} $ 0.8 pF, sets 1.5 MHz together with the line's own capacitance
xc_fn AN BN cap_cmim w={cf} l={cf}

.ends gainnet
