.subckt kirshunt SHP SHN VRAIL AVDD AVSS IBIAS VREF VCM CLK RST_N
+ TRIM_OFS7 TRIM_OFS6 TRIM_OFS5 TRIM_OFS4 TRIM_OFS3 TRIM_OFS2 TRIM_OFS1 TRIM_OFS0
+ TRIM_GAIN4 TRIM_GAIN3 TRIM_GAIN2 TRIM_GAIN1 TRIM_GAIN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID

* FRONT END
xdivider SHP SHN SUMP SUMN SINKG VCM AVSS divider
xcmamp VRAIL SUMP SUMN VCM SINKG AVSS cmamp
xamp SUMP SUMN OUTP OUTN VCM IBIAS TRIM_OFS0 TRIM_OFS1 TRIM_OFS2 TRIM_OFS3 TRIM_OFS4 TRIM_OFS5 TRIM_OFS6 TRIM_OFS7
+ AVDD AVSS amp
xgain SUMP OUTN SUMN OUTP TRIM_GAIN0 TRIM_GAIN1 TRIM_GAIN2 TRIM_GAIN3 TRIM_GAIN4 VRAIL AVDD AVSS gainnet
xwire_outp OUTP AVSS cparasitic c=20f
xwire_outn OUTN AVSS cparasitic c=20f

* CONVERTER
xdac OUTP OUTN TOPP TOPN SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VREF AVDD AVSS dac
xcomparator TOPP TOPN COMP_CLK COMP AVDD AVSS comparator

* CLOCK AND LOGIC
* One kit buffer drives the clock gate and the logic, so both see the same edge. The gate passes
* only the nine decision cycles, so the comparator rests in reset while the top plates track and
* open, and its kickback never reaches a sample.
xclock CLKI CLK AVDD AVSS sg13g2_buf_4
xclock_gate GATED_CLK CLKI COMP_ENABLE AVDD AVSS sg13g2_lgcp_1
* The gate cell alone gave the comparator a 0.25 ns clock edge, and a slow edge draws both
* latch sides down together before one regenerates. A buffer restores a sharp edge.
xclock_drive COMP_CLK GATED_CLK AVDD AVSS sg13g2_buf_4
xlogic CLKI RST_N COMP SAMPLE DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ SIGN MAG7 MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VALID COMP_ENABLE AVDD AVSS logic
.ends kirshunt
