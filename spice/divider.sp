.subckt divider SHP SHN SUMP SUMN SINKG VCM AVSS

* R_BIG LEGS
* 20 kOhm a leg, drawn 2 um wide so that the two legs match to about 0.02 %.
xr_big_p1 SHP BP1 AVSS rsil w=2u l=1436u
xr_big_p2 BP1 BP2 AVSS rsil w=2u l=1436u
xr_big_p3 BP2 BP3 AVSS rsil w=2u l=1436u
xr_big_p4 BP3 SUMP AVSS rsil w=2u l=1436u
xr_big_n1 SHN BN1 AVSS rsil w=2u l=1436u
xr_big_n2 BN1 BN2 AVSS rsil w=2u l=1436u
xr_big_n3 BN2 BN3 AVSS rsil w=2u l=1436u
xr_big_n4 BN3 SUMN AVSS rsil w=2u l=1436u

* SINKS
* Sink matching sets most of the untrimmed offset, so the gate area is 2000 um2 a device
* (ratio sigma about 0.07 %). W/L of 80 keeps them saturated with 0.35 V across them.
xm_sink_p SUMP SINKG SRCP AVSS sg13_hv_nmos w=400u l=5u ng=40
xm_sink_n SUMN SINKG SRCN AVSS sg13_hv_nmos w=400u l=5u ng=40

* DEGENERATION
xr_deg_p1 SRCP DP1 AVSS rsil w=4u l=265u $ 1.85 kOhm in all, 0.25 V at 135 uA
xr_deg_p2 DP1 DP2 AVSS rsil w=4u l=265u
xr_deg_p3 DP2 DP3 AVSS rsil w=4u l=265u
xr_deg_p4 DP3 AVSS AVSS rsil w=4u l=265u
xr_deg_n1 SRCN DN1 AVSS rsil w=4u l=265u
xr_deg_n2 DN1 DN2 AVSS rsil w=4u l=265u
xr_deg_n3 DN2 DN3 AVSS rsil w=4u l=265u
xr_deg_n4 DN3 AVSS AVSS rsil w=4u l=265u

* CENTRING
xr_c_p1 SUMP CP1 AVSS rsil w=0.5u l=4371u $ 240 kOhm in all
xr_c_p2 CP1 CP2 AVSS rsil w=0.5u l=4371u
xr_c_p3 CP2 CP3 AVSS rsil w=0.5u l=4371u
xr_c_p4 CP3 AVSS AVSS rsil w=0.5u l=4371u

* R_c' carries no DC current. It only gives SUMN the same load as SUMP.
xr_c_n1 SUMN CN1 AVSS rsil w=0.5u l=4371u
xr_c_n2 CN1 CN2 AVSS rsil w=0.5u l=4371u
xr_c_n3 CN2 CN3 AVSS rsil w=0.5u l=4371u
xr_c_n4 CN3 VCM AVSS rsil w=0.5u l=4371u

* VCM PULL-DOWN
* An undriven VCM reads low, so the common-mode loop pulls the summing nodes down rather than up.
xr_pd1 VCM PD1 AVSS rsil w=0.5u l=4371u
xr_pd2 PD1 PD2 AVSS rsil w=0.5u l=4371u
xr_pd3 PD2 PD3 AVSS rsil w=0.5u l=4371u
xr_pd4 PD3 AVSS AVSS rsil w=0.5u l=4371u

* WIRE LOADS
xw_sump SUMP AVSS cparasitic c=50f
xw_sumn SUMN AVSS cparasitic c=50f
xw_sinkg SINKG AVSS cparasitic c=30f

.ends divider
