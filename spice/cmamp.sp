.subckt cmamp VRAIL SUMP SUMN VCM SINKG AVSS

* TAILS
* One resistor a side, about 7 uA each at 3.3 V. No bias from AVDD is needed.
xr_tail_s1 VRAIL TS1 AVSS rsil w=0.5u l=4245u $ 233 kOhm in all
xr_tail_s2 TS1 TS2 AVSS rsil w=0.5u l=4245u
xr_tail_s3 TS2 TS3 AVSS rsil w=0.5u l=4245u
xr_tail_s4 TS3 NS AVSS rsil w=0.5u l=4245u
xr_tail_r1 VRAIL TR1 AVSS rsil w=0.5u l=4245u
xr_tail_r2 TR1 TR2 AVSS rsil w=0.5u l=4245u
xr_tail_r3 TR2 TR3 AVSS rsil w=0.5u l=4245u
xr_tail_r4 TR3 NR AVSS rsil w=0.5u l=4245u

* DEGENERATION
* Sets the pair's transconductance to about 25 uS, which puts the loop crossover near 2 MHz,
* below the summing-node pole. It carries no DC current, so it costs no headroom.
xr_deg1 NS DG1 AVSS rsil w=0.5u l=1093u $ 60 kOhm in all
xr_deg2 DG1 DG2 AVSS rsil w=0.5u l=1093u
xr_deg3 DG2 DG3 AVSS rsil w=0.5u l=1093u
xr_deg4 DG3 NR AVSS rsil w=0.5u l=1093u

* INPUT PAIR
* The sense device is split in two halves, so it compares the mean of SUMP and SUMN with VCM.
xm_sense_p NA SUMP NS NS sg13_hv_pmos w=4u l=4u $ well at the source to save headroom
xm_sense_n NA SUMN NS NS sg13_hv_pmos w=4u l=4u
xm_ref SINKG VCM NR NR sg13_hv_pmos w=8u l=4u ng=2 $ both halves together

* CASCODED MIRROR
* Self-biased low-voltage cascode. The 45 kOhm drop sets about 0.24 V across the mirror devices.
xr_cas1 NA CS1 AVSS rsil w=0.5u l=820u
xr_cas2 CS1 CS2 AVSS rsil w=0.5u l=820u
xr_cas3 CS2 CS3 AVSS rsil w=0.5u l=820u
xr_cas4 CS3 NB AVSS rsil w=0.5u l=820u
xm_cas_in NB NA NX AVSS sg13_hv_nmos w=8u l=2u ng=2
xm_mir_in NX NB AVSS AVSS sg13_hv_nmos w=8u l=2u ng=2 $ W/L of 4 keeps VGS low at ss and -40 C
xm_cas_out SINKG NA NY AVSS sg13_hv_nmos w=8u l=2u ng=2
xm_mir_out NY NB AVSS AVSS sg13_hv_nmos w=8u l=2u ng=2

* START-UP
* GSU starts at AVSS on its capacitor, so the pull-up ties SINKG to the rail as the rail rises
* and the sinks hold the summing nodes down before the amplifier has any bias.
xm_pull SINKG GSU VRAIL VRAIL sg13_hv_pmos w=80u l=0.5u ng=8 $ charges the 9 pF of sink gates at 10 V/us
xc_hold GSU AVSS cap_cmim w=26u l=26u $ 1 pF against the pull-up's gate-source coupling

* Sense current in the mirror releases the pull-up. The tail nodes are not used for this,
* because they lag a fast rail ramp and would release it too early.
xm_sense_on NK NB AVSS AVSS sg13_hv_nmos w=1u l=1u
xc_sense_on NK VRAIL cap_cmim w=14u l=14u $ holds NK at the rail until the mirror conducts
xm_release GSU NK VRAIL VRAIL sg13_hv_pmos w=1u l=1u

.ends cmamp
