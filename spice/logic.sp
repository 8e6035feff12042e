.subckt logic CLK RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD AVSS

* INPUT BRIDGES
ain [CLK RST_N COMP] [d_clk d_rst_n d_comp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* SAR LOGIC IN ICARUS
* scripts/build_cosim.sh compiles build/kirshunt_sar.vvp. The bus order is the wrapper's, most
* significant bit first. Icarus cannot be restarted within one ngspice session (reset and a new
* tran leave the logic dead), so every run of this block needs its own ngspice process.
asar [d_clk d_rst_n d_comp] [d_sample d_dp8_n d_dp7 d_dp6_n d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn8_n d_dn7 d_dn6_n d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_sign d_mag7 d_mag6 d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_valid d_comp_enable] logic_sar
.model logic_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/kirshunt_sar.vvp"] delay=10p

* OUTPUT BRIDGES
aout [d_sample d_dp8_n d_dp7 d_dp6_n d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn8_n d_dn7 d_dn6_n d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_sign d_mag7 d_mag6 d_mag5 d_mag4 d_mag3 d_mag2 d_mag1 d_mag0 d_valid d_comp_enable] [a_sample a_dp8_n a_dp7 a_dp6_n a_dp5 a_dp4 a_dp3 a_dp2 a_dp1 a_dp0 a_dn8_n a_dn7 a_dn6_n a_dn5 a_dn4 a_dn3 a_dn2 a_dn1 a_dn0 SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID a_comp_enable] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f

* OUTPUT BUFFERS
* Only the outputs that reach analog blocks are buffered at transistor level. The code and
* VALID pins leave the macro from the bridges, to keep the whole-macro runs short. DP8, DP6,
* DN8 and DN6 come inverted from the wrapper and pass inverters, so that the low outputs of
* d_cosim in the operating point read as the reset state.
xbuf_sample SAMPLE a_sample AVDD AVSS sg13g2_buf_1
xinv_dp8 DP8 a_dp8_n AVDD AVSS sg13g2_inv_1
xbuf_dp7 DP7 a_dp7 AVDD AVSS sg13g2_buf_1
xinv_dp6 DP6 a_dp6_n AVDD AVSS sg13g2_inv_1
xbuf_dp5 DP5 a_dp5 AVDD AVSS sg13g2_buf_1
xbuf_dp4 DP4 a_dp4 AVDD AVSS sg13g2_buf_1
xbuf_dp3 DP3 a_dp3 AVDD AVSS sg13g2_buf_1
xbuf_dp2 DP2 a_dp2 AVDD AVSS sg13g2_buf_1
xbuf_dp1 DP1 a_dp1 AVDD AVSS sg13g2_buf_1
xbuf_dp0 DP0 a_dp0 AVDD AVSS sg13g2_buf_1
xinv_dn8 DN8 a_dn8_n AVDD AVSS sg13g2_inv_1
xbuf_dn7 DN7 a_dn7 AVDD AVSS sg13g2_buf_1
xinv_dn6 DN6 a_dn6_n AVDD AVSS sg13g2_inv_1
xbuf_dn5 DN5 a_dn5 AVDD AVSS sg13g2_buf_1
xbuf_dn4 DN4 a_dn4 AVDD AVSS sg13g2_buf_1
xbuf_dn3 DN3 a_dn3 AVDD AVSS sg13g2_buf_1
xbuf_dn2 DN2 a_dn2 AVDD AVSS sg13g2_buf_1
xbuf_dn1 DN1 a_dn1 AVDD AVSS sg13g2_buf_1
xbuf_dn0 DN0 a_dn0 AVDD AVSS sg13g2_buf_1
xbuf_comp_enable COMP_ENABLE a_comp_enable AVDD AVSS sg13g2_buf_1

.ends logic
