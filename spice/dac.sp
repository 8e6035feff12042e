* BOTTOM-PLATE SWITCH
* Both switches are NMOS, since VREF is only 0.4 V. They may overlap for a few tens of
* picoseconds at an edge, which the VREF decoupling absorbs; a non-overlap NOR pair cost
* eight devices a bit and half of the converter's simulation time.
* The switches are four (VREF) and two (AVSS) times wider than settling needs, because each
* comparator evaluation pulls both top plates down and the bottom plates must hold through it. At
* the settling size the VREF switch, whose gate drive comes from AVDD through the logic buffers,
* let the differential part of that kick follow the bit pattern and AVDD, and 50 mVpp of AVDD
* ripple moved code transitions by up to 0.5 LSB at ss_cold.
.subckt dac_bit D BOT VREF AVDD AVSS wref=1u wgnd=1u
xm_inv_n DB D AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ drives only the AVSS switch
xm_inv_p DB D AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ about equal rise and fall
xm_ref BOT D VREF AVSS sg13_lv_nmos w={wref} l=0.13u $ settles the bit within 1 ns at 0.68 V of drive (ss, 1.08 V)
xm_gnd BOT DB AVSS AVSS sg13_lv_nmos w={wgnd} l=0.13u $ full gate drive, so half the VREF switch
.ends dac_bit

* BOOTSTRAPPED SAMPLING SWITCH
* The gate is lifted to VIN plus the stored AVDD while SAMPLE is high.
* Gate to source and gate to drain stay within 1.53 V at ff_hot, under the kit's 1.65 V.
.subckt dac_bootstrap VIN TOP SAMPLE SAMPLEB SAMPLEN AVDD AVSS
xc_boot CTOP CBOT cap_cmim w=16u l=16u $ 390 fF, ten times the gate node, so the gate sees 0.9 AVDD
xm_chg_n CBOT SAMPLEB AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ charges the bottom plate during hold, 150 ns available
xm_chg_p CTOP GATE AVDD CTOP sg13_lv_pmos w=1u l=0.13u $ charges the top plate during hold, off once GATE is lifted
xm_on CTOP Z GATE CTOP sg13_lv_pmos w=4u l=0.13u $ connects the charged capacitor to the gate, lifts it in under 1 ns
xm_z_p CTOP GATE Z CTOP sg13_lv_pmos w=0.5u l=0.13u $ keeps xm_on off in hold, weak so that xm_z_n wins at turn-on
xm_z_n Z SAMPLE CBOT AVSS sg13_lv_nmos w=2u l=0.13u $ turns xm_on on, then holds its gate at VIN
* xm_in is kept weak. At turn-off xm_on drags CTOP and CBOT down, and a strong xm_in would pull
* that charge out of VIN while the switch is still on (4 mV of signal-dependent error at tt).
xm_in CBOT GATE VIN AVSS sg13_lv_nmos w=0.15u l=0.5u $ puts the capacitor bottom on VIN within 20 ns

* BOTTOM-PLATE HOLD AT TURN-ON
* At turn-on xm_on feeds the gate node from the capacitor before GATE opens xm_in. CBOT floated
* down to -0.48 V at ff_hot, which put 1.76 V under SAMPLE on xm_z_n and forward-biased the
* junctions on CBOT. xm_hold puts CBOT on VIN from the start of the track. Its gate is a NOR of
* SAMPLEN and SAMPLEB. It rises after SAMPLEB falls, through weak pull-ups, which keeps xm_hold
* from lifting CTOP far over a gate still at ground (1.52 V at ff_hot, 1.60 V when driven from
* SAMPLE). It falls with SAMPLEN, 3 ns before the switch opens. Turned off with SAMPLEB, xm_hold
* was still on when xm_on dragged CBOT down at turn-off and when xm_chg_n pulled CBOT to AVSS, so
* it drew charge out of VIN while the switch was closed (1.1 mV track error at ff_hot).
xm_hold CBOT HOLD VIN AVSS sg13_lv_nmos w=1u l=0.13u $ carries the gate-node charge at turn-on
xm_hold_na HOLD SAMPLEN AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ early fall at turn-off
xm_hold_nb HOLD SAMPLEB AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ holds it off through the hold
xm_hold_pa HOLDM SAMPLEN AVDD AVDD sg13_lv_pmos w=0.6u l=0.13u $ in series, as weak as one 0.3 um device
xm_hold_pb HOLD SAMPLEB HOLDM AVDD sg13_lv_pmos w=0.6u l=0.13u $ same

xm_off_t GATE AVDD OFFMID AVSS sg13_lv_nmos w=2u l=0.13u $ cascode so that xm_off sees no more than AVDD
xm_off OFFMID SAMPLEB AVSS AVSS sg13_lv_nmos w=2u l=0.13u $ discharges the gate within about 200 ps
xm_sw VIN GATE TOP AVSS sg13_lv_nmos w=6u l=0.13u ng=2 $ a few hundred Ohm at ss, 1.08 V, -40 C, small junctions on the top plate
xc_gate GATE AVSS cparasitic c=5f $ gate wiring
xc_ctop CTOP AVSS cparasitic c=5f $ capacitor wiring
.ends dac_bootstrap

.subckt dac INP INN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF AVDD AVSS

* SAMPLE DELAY
* The switches open about 3 ns after SAMPLE falls, clear of the clock edge that switches the
* logic and well before the comparator's first evaluation half a cycle later.
xm_dly1_n SAMPLEN SAMPLE AVSS AVSS sg13_lv_nmos w=0.5u l=0.13u $ plain inverter
xm_dly1_p SAMPLEN SAMPLE AVDD AVDD sg13_lv_pmos w=1u l=0.13u $ same
xm_dly2_n SLOW SAMPLEN AVSS AVSS sg13_lv_nmos w=0.3u l=2u $ weak pull-down, sets the delay with xc_dly
xm_dly2_p SLOW SAMPLEN AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ strong pull-up, tracking starts without delay
xc_dly SLOW AVSS cap_cmim w=7.2u l=7.2u $ 80 fF, switches off 3.2 ns after SAMPLE at tt, 2.7 ns at ff_hot, 4.3 ns at ss_cold
xm_dly3_n SAMPLEB SLOW AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ squares the slow edge
xm_dly3_p SAMPLEB SLOW AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ same
xm_dly4_n SAMPLED SAMPLEB AVSS AVSS sg13_lv_nmos w=1u l=0.13u $ delayed SAMPLE for both switches
xm_dly4_p SAMPLED SAMPLEB AVDD AVDD sg13_lv_pmos w=2u l=0.13u $ same

* SAMPLING SWITCHES
xboot_p INP TOPP SAMPLED SAMPLEB SAMPLEN AVDD AVSS dac_bootstrap
xboot_n INN TOPN SAMPLED SAMPLEB SAMPLEN AVDD AVSS dac_bootstrap

* TOPP ARRAY
* A bit is one instance with the area and perimeter of its 1.78 um unit squares (5.04 fF
* each), so the kit draws its mismatch at the sigma of the whole bit. A plain square of the
* same area would miss the perimeter term by 5 %, and m= would scale one unit's draw.
xc_p8 TOPP BP8 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_p7 TOPP BP7 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_p6 TOPP BP6 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_p5 TOPP BP5 cap_cmim w=113.023u l=0.897064u $ 32 units
xc_p4 TOPP BP4 cap_cmim w=56.0556u l=0.904359u $ 16 units
xc_p3 TOPP BP3 cap_cmim w=27.5603u l=0.9197u $ 8 units
xc_p2 TOPP BP2 cap_cmim w=13.2861u l=0.953899u $ 4 units
xc_p1 TOPP BP1 cap_cmim w=6.0773u l=1.0427u $ 2 units
xc_p0 TOPP BP0 cap_cmim w=1.78u l=1.78u $ 1 unit
xc_p_dummy TOPP AVSS cap_cmim w=1.78u l=1.78u $ dummy unit, bottom on AVSS
xc_p_wire TOPP AVSS cparasitic c=20f $ top-plate wiring across the array
xbit_p8 DP8 BP8 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_p7 DP7 BP7 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_p6 DP6 BP6 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_p5 DP5 BP5 VREF AVDD AVSS dac_bit wref=8u wgnd=2u
xbit_p4 DP4 BP4 VREF AVDD AVSS dac_bit wref=4u wgnd=1u
xbit_p3 DP3 BP3 VREF AVDD AVSS dac_bit wref=2u wgnd=0.6u
xbit_p2 DP2 BP2 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u
xbit_p1 DP1 BP1 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u
xbit_p0 DP0 BP0 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u

* TOPN ARRAY
xc_n8 TOPN BN8 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_n7 TOPN BN7 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_n6 TOPN BN6 cap_cmim w=226.946u l=0.893504u $ 64 units
xc_n5 TOPN BN5 cap_cmim w=113.023u l=0.897064u $ 32 units
xc_n4 TOPN BN4 cap_cmim w=56.0556u l=0.904359u $ 16 units
xc_n3 TOPN BN3 cap_cmim w=27.5603u l=0.9197u $ 8 units
xc_n2 TOPN BN2 cap_cmim w=13.2861u l=0.953899u $ 4 units
xc_n1 TOPN BN1 cap_cmim w=6.0773u l=1.0427u $ 2 units
xc_n0 TOPN BN0 cap_cmim w=1.78u l=1.78u $ 1 unit
xc_n_dummy TOPN AVSS cap_cmim w=1.78u l=1.78u $ dummy unit, bottom on AVSS
xc_n_wire TOPN AVSS cparasitic c=20f $ top-plate wiring across the array
xbit_n8 DN8 BN8 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_n7 DN7 BN7 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_n6 DN6 BN6 VREF AVDD AVSS dac_bit wref=16u wgnd=4u
xbit_n5 DN5 BN5 VREF AVDD AVSS dac_bit wref=8u wgnd=2u
xbit_n4 DN4 BN4 VREF AVDD AVSS dac_bit wref=4u wgnd=1u
xbit_n3 DN3 BN3 VREF AVDD AVSS dac_bit wref=2u wgnd=0.6u
xbit_n2 DN2 BN2 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u
xbit_n1 DN1 BN1 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u
xbit_n0 DN0 BN0 VREF AVDD AVSS dac_bit wref=1.2u wgnd=0.6u

* VREF DECOUPLING
xc_vref VREF AVSS cap_cmim w=25.8u l=25.8u m=10 $ 10 pF, holds the MSB kick to about 7 mV with 50 Ohm outside

.ends dac
