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

Reset holds the sampling switches open with the bottom plates in the sampling pattern, so the bootstrap capacitors charge. The first falling edge after RST_N rises starts a full track, and the first VALID, 187.5 ns after that edge, carries a good code. This holds only once the front end has settled after power-up: the first valid code comes up to 20 µs after the later of AVDD and the rail reaches 90 %, because the trim array's gate starts at AVDD and is pulled to its operating point by 100 nA (19.4 µs at ss_cold with offset word +127 or −127, the worst of the start-up bench, ``signoff sim``, reduced extraction; 19.5 µs on the full extraction, hand run), and up to 3.5 µs at offset word 0. Codes converted sooner are not valid, whenever RST_N is released. The logic's share of each half cycle after a falling edge is 2.5 ns in the flow's constraints; the split of the rest between DAC settling and the comparator is not yet budgeted.

Trim procedure
--------------

The trim is made once, at 27 °C and a 3.3 V rail, with only two currents, 150 and 850 mA, each of which falls exactly on a code transition.

1. Start at gain word 16. For each current, search the offset word that puts the current on its transition, reading codes from the converter. Each search returns the first word past its transition.
2. The offset word is the mean of the two search words less half a word, rounded up at a half. The gain error is the 150 mA word less the 850 mA word, times the offset step over 70 mV, about 0.14 % a word. The offset step is 100 µV, or, where the two searches moved the code by eight codes or more from word 0, that travel times 200 µV over the words moved.
3. Set the nearest gain word. A second search of both currents follows only when the gain word moved by more than four steps, and the offset word is then taken from its two words.

A trim takes 6 to 12 conversions. After a change of TRIM_OFS no code is read for 5 µs, the settling of the trim current to 0.05 code. This holds only once the trim array's gate has settled, so the trim begins no sooner than 20 µs after the later of AVDD and the rail reaches 90 %. The residual offset is up to one offset word, and the residual gain error up to one gain step.

Results
-------

The figures are from the clean-clone CI run of this design (``make test`` on commit 2d981df), which runs ``signoff run`` on every configuration, with the amplifier extracted. A run that stopped on a too small timestep gives no figure, and rows not met are marked missed. On the full extraction, in hand runs of the loops deck, the amplifier's phase margin is 61.8, 61.2, 64.5 and 64.1 degrees at tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - source
   * - offset after trim, 10 samples at 1.08, 1.2, 1.32 V
     - ≤ 200 µV
     - 162.5 µV worst of 19 (10 stopped, 1 over 12 conversions)
     - 219.6 µV (missed, samples 6 and 3 at 1.08 V) worst of 17 (13 stopped)
     - (ss_cold run)
     - 134.0 µV worst of 19 (9 stopped, 2 over 12 conversions)
     - CI run, extracted
   * - offset drift, 10 samples
     - ≤ 4 mV
     - 0.4 mV worst of 4 (6 stopped)
     - 1.4 mV worst of 7 (3 stopped)
     - (ss_cold run)
     - 0.8 mV worst of 4 (4 stopped, 2 over 12 conversions)
     - CI run, extracted
   * - gain error after trim
     - ≤ 0.5 %
     - 0.28 %
     - stopped
     - stopped
     - trim over its 12 conversions
     - CI run, extracted
   * - conversion, untrimmed
     - ≤ 8 LSB
     - stopped
     - stopped
     - 5
     - 5
     - CI run, extracted
   * - strobe period
     - 199 to 201 ns
     - stopped
     - stopped
     - 200
     - 200
     - CI run, extracted
   * - transfer after trim
     - ≤ 1 LSB
     - 1
     -  
     -  
     -  
     - CI run, extracted
   * - supply ripple
     - ≤ 1 LSB rms
     - stopped
     - stopped
     - no transition above code 511 at offset word +127 (bench fault, listed)
     - trim over its 12 conversions
     - CI run, extracted
   * - rail step
     - ≤ 1 LSB
     - 0
     - stopped
     - 0
     - stopped
     - CI run, extracted
   * - power
     - ≤ 3.2 mW
     - 1.32
     -  
     -  
     -  
     - CI run, extracted
   * - noise, estimate from .noise
     - ≤ 300 µV rms
     - 134
     - 110
     - 139
     - 158
     - CI run, extracted
   * - closed-loop band limit (own row)
     - 1.2 to 1.9 MHz
     - 1.67
     - 1.62
     - 1.09 (missed)
     - 1.89
     - CI run, extracted
   * - amplifier loop phase margin, worst of 0, 500, 1000 mA
     - ≥ 60°
     - 62.6
     - 62.1
     - 65.4
     - 64.8
     - CI run, extracted
   * - the same on the reduced extraction (own row)
     - ≥ 61°
     - 62.6
     - 62.1
     - 65.4
     - 64.8
     - CI run, extracted
   * - CMFB loop phase margin
     - ≥ 45°
     - 53.2
     - 54.2
     - 60.3
     - 54.2
     - CI run, extracted
   * - divider loop phase margin
     - ≥ 45°
     - 62.5
     - 61.8
     - 62.1
     - 65.0
     - CI run, extracted
   * - loop gain at 100 Hz (own row)
     - ≥ 60 dB
     - 68.0
     - 66.3
     - 61.1
     - 65.2
     - CI run, extracted
   * - first-stage headroom (own row)
     - ≥ 50 mV
     - 68.3
     - 62.5
     - 69.6
     - 49.1 (missed)
     - CI run, extracted
   * - start-up from the later supply at 90 %
     - ≤ 10 µs
     - 1.77
     - 1.59
     - 3.45
     - 1.81
     - CI run, extracted
   * - valid code after power-up, offset word 0 (own row)
     - ≤ 3.5 µs
     - 0.70
     - 1.12
     - 1.27
     - 0.67
     - CI run, extracted
   * - valid code after power-up, offset words 0 and ±127 (own row)
     - ≤ 20 µs
     - 16.2
     - 19.4
     - 17.7
     - 12.9
     - CI run, extracted
   * - track settling (own row)
     - ≤ 0.8 mV
     - 0.32
     - 0.28
     - 0.44
     - 0.40
     - CI run, extracted
   * - sampling kick (own row)
     - ≤ 78 µV
     - 39.8
     - 29.1
     - 35.8
     - 59.6
     - CI run, extracted
   * - steady state (own row)
     - ≤ 0.1 code
     - stopped
     - 0.034
     - 0.022
     - 0.001
     - CI run, extracted
   * - numerics against the reference (own row)
     - ≤ 0.1 code
     - 0.086
     - 0.26 (missed)
     -  
     -  
     - CI run, extracted
   * - reduced against full extraction (own row)
     - ≤ 0.02 code
     - 0.002
     - 0.055 (missed)
     -  
     -  
     - CI run, extracted
   * - bootstrap gate to source or drain (own row)
     - ≤ 1.65 V
     -  
     -  
     -  
     - 1.52
     - CI run, schematic DAC
   * - trim settling (own row)
     - ≤ 5 µs
     - 4.01
     - 3.41
     - 4.62
     - 4.52
     - CI run, extracted
   * - back-end ripple (own row)
     - ≤ 0.25 LSB rms
     - 0
     - 0
     - 0
     - 0
     - CI run, schematic back end
   * - model against transistors
     - ≤ 1 LSB
     - 0.24
     - stopped
     - 0.08
     - 0.08
     - CI run, model and extracted
   * - model ENOB (stretch)
     - ≥ 6.5 bits
     - 7.62
     - 7.85
     - 7.52
     - 7.42
     - CI run, model
   * - logic bench and reset test
     - 0
     - 0 and 0
     -  
     -  
     -  
     - CI run, RTL in Icarus
   * - OpenROAD flow: violations, setup and hold slack slow/fast
     - 0, ≥ 0 ns
     - 0; 1.50, 2.12, 0.44, 0.18 ns
     -  
     -  
     -  
     - CI run, flow bench

Plots
-----

The plots are drawn by ``scripts/datasheet_plots.py`` from the folders of the CI run named above.

.. image:: datasheet_transfer.png

Trimmed transfer at tt (transfer bench, a trim and 17 conversions, extracted amplifier).

.. image:: datasheet_offset.png

Offset after trim over the ten mismatch samples at each supply and corner, with the stopped runs marked (trim bench, extracted amplifier).

.. image:: datasheet_noise.png

Noise density referred to the shunt while tracking (noise bench, estimate from .noise, extracted amplifier).

.. image:: datasheet_loops.png

Differential and common-mode loop gains of the amplifier while tracking, at 500 mA (loops bench, extracted amplifier).

.. image:: amp_layout.png

The amplifier core, 167.7 x 336.4 um, drawn by ``layout/amp.py``.
