* One trim segment with its shorting switch. TG low closes the switch, whose gate is lifted to VRAIL.
.subckt gainnet_seg N1 N2 TG VRAIL AVDD AVSS rseg=390

* rsil at w=0.5u is 13.4616 Ohm/um plus 18 Ohm of heads (tt, 27 C).
xr_seg N1 N2 AVSS rsil w=0.5u l={(rseg-18)/13.4616*1u} $ length for rseg, heads included

* LEVEL SHIFTER
xm_inv_p TGB TG AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u $ static logic, minimum size
xm_inv_n TGB TG AVSS AVSS sg13_lv_nmos w=0.3u l=0.13u $ same
xm_pd_b GATE TG AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ must overpower the latch PMOS at 1.08 V of gate drive
xm_pd_a Q TGB AVSS AVSS sg13_hv_nmos w=2u l=0.45u $ same
xm_pu_b GATE Q VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u $ weak, static only
xm_pu_a Q GATE VRAIL VRAIL sg13_hv_pmos w=0.3u l=2u $ same

* SWITCH
xm_sw N1 GATE N2 AVSS sg13_hv_nmos w=80u l=0.45u ng=16 $ about 20 Ohm at every corner, a quarter of the 76 Ohm limit (0.05 % of R_f)
.ends gainnet_seg

.subckt gainnet A B TG0 TG1 TG2 TG3 TG4 VRAIL AVDD AVSS rnom=152.9k cf=23u

* TRIM SEGMENTS
* Placed at the summing-node end, which stays near 0.6 V, so every switch sees the full VGS.
xseg0 A S1 TG0 VRAIL AVDD AVSS gainnet_seg rseg={0.0025*rnom} $ 0.25 %
xseg1 S1 S2 TG1 VRAIL AVDD AVSS gainnet_seg rseg={0.005*rnom}
xseg2 S2 S3 TG2 VRAIL AVDD AVSS gainnet_seg rseg={0.01*rnom}
xseg3 S3 S4 TG3 VRAIL AVDD AVSS gainnet_seg rseg={0.02*rnom}
xseg4 S4 F0 TG4 VRAIL AVDD AVSS gainnet_seg rseg={0.04*rnom} $ 4 %

* FIXED PART
* 0.96 rnom in eight pieces, so the substrate capacitance is spread along the line.
xr_f1 F0 F1 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ 0.12 rnom, 1.36 mm at 152.9 kOhm
xr_f2 F1 F2 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f3 F2 F3 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f4 F3 F4 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f5 F4 F5 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f6 F5 F6 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f7 F6 F7 AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same
xr_f8 F7 B AVSS rsil w=0.5u l={(0.12*rnom-18)/13.4616*1u} $ same

* BAND LIMIT
xc_f A B cap_cmim w={cf} l={cf} $ 0.8 pF, sets 1.5 MHz together with the line's own capacitance

.ends gainnet
