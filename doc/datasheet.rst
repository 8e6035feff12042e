kirshunt datasheet
==================

kirshunt is a hard macro on IHP SG13G2 that measures a radio power amplifier's supply current through an external 100 mΩ shunt on a 3.0 to 3.6 V rail. It gives a signed 9-bit code at 5 MS/s from an 80 MHz clock, one code per 2 mA (200 µV at the shunt), over -12 to 1012 mA. Offset and gain are trimmed by two static pin words.

Design
------

An active rsil divider moves the shunt voltage down to a 0.6 V common mode. Its two degenerated sg13_hv sinks are driven by a one-stage common-mode amplifier on the rail, so the summing nodes SUMP and SUMN sit at VCM and the signal current flows into the feedback resistors. A fully differential folded-cascode Miller amplifier with a gain network (R_f in switched segments, C_f for the 1.5 MHz band limit) gives about 7.8 from the shunt to its outputs and centres 500 mA at zero. The offset of the whole chain is cancelled at the amplifier input by paired current sources and sinks, 2.5 nA a step, steered by the offset word. A differential SAR converter samples the amplifier outputs on the top plates of two binary cap_cmim arrays with a split MSB, through bootstrapped switches, and a latched comparator, clocked through a kit clock-gate cell for the nine decisions only, resolves the code.

Every ratio that sets gain and centring is rsil against rsil, so the scale does not move with temperature; the band limit does, since it follows R_f C_f.

Pins
----

============================  =========  ===================================================================================
pin                           direction  function
============================  =========  ===================================================================================
SHP, SHN                      input      shunt, supply side and amplifier side, 3.0 to 3.6 V
VRAIL                         supply     common-mode amplifier supply, the shunt rail
AVDD, AVSS                    supply     1.08 to 1.32 V, analog and logic
IBIAS                         input      10 µA into the pin
VREF                          input      0.4 V DAC reference, from 50 Ω or less
VCM                           input      0.6 V common mode
CLK                           input      80 MHz clock
RST_N                         input      reset, active low, released by a register on the rising edge of CLK
TRIM_OFS[7:0]                 input      bit 7 sources into the plus summing node, bits 6:0 give steps of about 100 µV at the shunt
TRIM_GAIN[4:0]                input      0.25 % steps, 16 nominal
SIGN, MAG[7:0]                output     code, sign-magnitude
VALID                         output     high for one cycle when SIGN and MAG change
============================  =========  ===================================================================================

The code is N = clamp(floor((I - 500 mA)/2 mA) + 256, 0, 511). SIGN is N[8], and MAG is N[7:0] when SIGN is 1 and its complement otherwise, so a code reads 500 ± (2 MAG + 1) mA at its centre.

Conversion timing
-----------------

A conversion takes 16 cycles of CLK (200 ns).

==========================  =============================================================================================
cycle (12.5 ns)             action
==========================  =============================================================================================
0 to 4                      track, the amplifier drives both arrays
4, falling edge             sample, the switches open about 3 ns after the edge
5 to 13                     nine decisions on the rising edges, the first is the sign
14, falling edge            SIGN and MAG change, VALID high for one cycle
15                          bottom plates return to the sampling pattern
==========================  =============================================================================================

Reset holds the sampling switches open with the bottom plates in the sampling pattern, so the bootstrap capacitors charge. The first falling edge after RST_N rises starts a full track, and the first VALID, 187.5 ns after that edge, carries a good code. The logic's share of each half cycle after a falling edge is 2.5 ns in the flow's constraints; the split of the rest between DAC settling and the comparator is not yet budgeted.

Trim procedure
--------------

The trim is made once, at 27 °C and a 3.3 V rail, with only two currents, 150 and 850 mA, each of which falls exactly on a code transition.

1. Start at gain word 16. For each current, search the offset word that puts the current on its transition, reading codes from the converter.
2. The offset word is the mean of the two words, and the gain error is their difference times 100 µV over 70 mV, about 0.14 % a word.
3. Set the nearest gain word and, if it moved by four steps or more, search once more.

A trim takes 6 to 12 conversions. After a change of TRIM_OFS no code is read for 5 µs, the settling of the trim current to 0.05 code. The residual offset is up to one offset word, and the residual gain error up to one gain step.

Results
-------

RESULTS_TABLE

Plots
-----

PLOTS
