Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the specification and the plan. They worked cases by hand. A second review of the plan added cases C1 to C3. A review of the first transistor-level cut added R11 to R22, each with a failing case measured on that cut, and a review of the corners landing with the drawn amplifier added R23 to R29. The trim path change that answers R23 and R26 was itself reviewed before it was built, by a reviewer who read only the specification, the plan and the proposal; its findings are listed as T1 to T6. S1 to S4 came from measurements and readings of the released design. Each line gives the failing case, its severity, what the design does about it, and the run or test that covers it. Benches are named as in the sign-off configuration, and their figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Gain-segment and top-plate switches on 0.6 V nodes barely conduct at ss, 1.08 V, -40 C, so R_f moves with temperature and ripple and tracking is slow.
     - blocks gain, conversion, ripple
     - Gain switches are sg13_hv NMOS with gates level-shifted to VRAIL. Top-plate switches are bootstrapped NMOS with VGS near AVDD.
     - bench ``switches`` (on-resistance, R_f per word) at every corner; rows ``gain_error``, ``conversion``, ``supply_ripple`` at ss_cold and ss_hot
   * - R2
     - Refining offset at one point and gain at the other does not converge, because gain pivots about 500 mA.
     - blocks offset, gain, transfer
     - The trim searches the offset word that puts 150 mA on its transition and the one for 850 mA, takes their mean as offset and their difference as gain error, and repeats once after the gain step. Gain steps are 0.25 %.
     - ``tests/test_trim.py`` (linear converter with known errors of both signs, estimates a word and more off); benches ``trim``, ``gain``, ``transfer``
   * - R3
     - 90 trims of 300 conversions at 2 s each exceed the CI time limit.
     - blocks the CI check
     - Each search starts from two plain conversions and follows the code to the transition, and every conversion starts from an operating point at its input, which cuts a trim to 6 to 11 conversions. Still open: a conversion costs 10 to 20 s of CPU on this machine, not under 1 s, so the whole check takes well over the 30 minutes aimed at (listed as pending).
     - CPU time printed by each search bench; the CI duration in the closing note of each landing
   * - R4
     - At 899 mA a 3 % gain spread and 1 mV of systematic offset give 11 codes of error against 8.
     - blocks conversion
     - Budget of 2 % and 0.6 mV. R_f is to be centred on the simulated slope, including top-plate attenuation.
     - bench ``convert`` prints ``slope_pct`` and ``offset_mv`` beside ``error_lsb`` at every corner
   * - R5
     - With VCM undriven the common-mode loop compares the summing nodes with themselves and they settle near the rail.
     - blocks reliability
     - A 240 kOhm rsil pull-down on VCM inside the divider.
     - bench ``startup_hazards`` (VCM open and at 0 V) prints ``peak_sum_v``
   * - R6
     - A fast rail ramp lifts the summing nodes before the common-mode amplifier has headroom.
     - costs margin
     - SINKG is pulled up from VRAIL, so the sinks conduct as the rail rises. Ramps up to 10 V/us are supported.
     - bench ``startup_hazards`` at 0.1, 1 and 10 V/us
   * - R7
     - A 3 x 1.5 MHz loop crossing leaves 20 % of a 0.1 V step at the sampling edge.
     - costs margin
     - The amplifier loop crosses unity at 16 MHz or more with the arrays connected.
     - benches ``track`` (``track_error_mv``) and ``loops`` (``ugf_diff_mhz``)
   * - R8
     - The kit's rsil mismatch is 3.7 times the plan's figure, so the untrimmed offset and drift grow.
     - costs margin
     - R_big is 2 um wide and the sink degeneration 4 um or more. Budgets use the kit's model.
     - bench ``divider_match`` with 10 mismatch samples at tt
   * - R9
     - R_f's substrate capacitance moves the band limit from 1.5 MHz to about 2.9 MHz.
     - costs margin
     - R_f is split into pieces so its capacitance is distributed, and C_f is sized with it in the loop.
     - bench ``noise`` prints ``f3db_mhz`` and ``uv_rms`` at every corner
   * - R10
     - The ripple bench held its inputs on the 150 and 850 mA transitions, where a tiny disturbance flips half the codes.
     - false results
     - The bench finds each transition without ripple first and sets its input half a code above it.
     - bench ``ripple``
   * - C1
     - The co-simulated logic answers at once, so the half cycle left for DAC settling after the logic, its buffers and the clock tree is never checked.
     - costs margin, hidden
     - Open. Logic outputs pass through kit buffer cells at transistor level and the bridges carry 10 ps, but the routed logic's delay is not yet in the bridges and the flow has no output budget.
     - listed as pending (``sar_timing_budget``) until the flow lands
   * - C2
     - If every capacitor from 64 down starts at the same level, the comparator's common mode moves 99 mV by the last decision, so trim at 150 and 850 mA nulls the comparator offset at another common mode than the sign decision's.
     - costs offset margin
     - The 64-unit capacitor is sampled at VREF and switched down, the 32 to 1 units are sampled at AVSS and switched up, so the common mode returns within about 1 mV by the last decision.
     - ``rtl/kirshunt_sar.sv`` switching, bench ``backend``
   * - C3
     - With a 16 MHz crossing and C_f bypassing R_f, the closed loop rolls off near 1 MHz, below the intended 1.5 MHz band limit, and no row sees it.
     - hidden
     - C_f and the amplifier's gain-bandwidth are sized together for a simulated closed-loop -3 dB frequency near 1.5 MHz.
     - bench ``noise`` prints ``f3db_mhz``; an own row holds it between 1.2 and 1.9 MHz
   * - R11
     - The differential loop gain at 100 Hz was 36 to 38 dB, so 1/T (1.3 to 1.7 % of gain) moved with temperature after the 27 C trim and the gain error reached 0.67 % at ss_hot.
     - blocks gain
     - Cascoded first stage under the Miller stage. A telescopic stack needs about 1.11 V at ss_hot, so the cascode is folded. Loop gain is 65 to 69 dB at the four corners (schematic, loops bench).
     - row ``amp_loop_gain`` (``loops.loopgain_db``, at least 60 dB) at every corner; row ``gain_error``
   * - R12
     - The comparator was clocked through tracking and kicked the top plates with a charge whose sign follows its last decision, which trim cannot remove.
     - blocks offset, hidden
     - The comparator clock passes sg13g2_lgcp_1, enabled by the logic for the nine decisions only, and a kit buffer after it restores a sharp edge.
     - bench ``track`` prints ``kick_error_uv``; row ``sampling_kick`` (at most 78 uV at the DAC, 10 uV at the shunt)
   * - R13
     - Every bench read the first conversion after an operating point, which continuous conversion never produces.
     - false results
     - Every whole-macro run starts from the state that continuous conversion leaves before a track. The operating point is taken with the sampling control pinned to tracking, so the top plates sit on the amplifier outputs and no bootstrap device loads them, and with each switch gate 0.9 AVDD over its output. The switches open about 3 ns after t = 0, as after a sampling edge, the clock rests while the bootstrap capacitors recharge, and the first falling edge after reset starts a full track. The earlier start (gates pinned at one level, 3 ns of hold) left 0.30 code at tt and 1.58 at ff_hot, since a hold-side device loaded the outputs at the operating point and the capacitors began the first track part-charged.
     - bench ``steady``, row ``steady_state`` (at most 0.1 code): 0.001 to 0.06 code over the corners in the last clean-clone sign-off run (schematic)
   * - R14
     - DAC unit capacitors copied with m= shared one mismatch draw at a unit's sigma.
     - false results
     - Every bit is one cap_cmim whose area and perimeter equal its units.
     - bench ``dac_match`` (10 samples), row ``dac_msb_matching`` on the sigma of the MSB ratio (hand figure 0.070 %)
   * - R15
     - CI took 100 minutes and cut the trim and drift runs by time.
     - blocks the CI check
     - No run is cut by time. Trims take at most 12 conversions (a bound by count), 6 in the typical case, and the offset figure 4 sign runs over +-200 uV around the transition that the trim's own searches predict. Each drift point is one conversion at a code centre. Every run finds its operating point without a guess, and no run is repeated. Whole-macro runs use a truncation tolerance of 5 (see R27).
     - ``make benchmark``; each search bench prints its run counts; CI time and CPU by bench in the README
   * - R16
     - The track bench held the comparator clock at 0 V and drove SAMPLE from a PWL.
     - hidden
     - The track bench instantiates the whole macro, so SAMPLE and the comparator clock come from the logic, the clock gate and the kit buffers.
     - bench ``track`` at every corner, rows ``track_settling`` and ``sampling_kick``
   * - R17
     - A telescopic first stage under the second stage's gate level has no headroom at ss.
     - blocks gain
     - Folded cascode, second stage sized so every first-stage device keeps at least 50 mV over VDSsat.
     - row ``amp_headroom`` (``loops.headroom_mv``, 51 to 68 mV over the corners)
   * - R18
     - The 1 um2 weak-inversion trim units made the trim DAC non-monotonic in most ten-sample runs.
     - costs offset margin, hidden
     - One lv PMOS array of 6 um2 units (about 3 % a unit) feeds both the source and the sink through an hv mirror, so mirror error scales the step and cannot break monotonicity.
     - bench ``trimdac`` (every word, 10 samples), row ``trim_dac_monotonic`` (DNL above -1 step)
   * - R19
     - The one-word search resolution leaves up to 100 uV of offset.
     - costs offset margin
     - The budget carries 100 uV for the word. The step is measured from the searches and used for the gain estimate. The gain-word vernier is not used. A gain step moves the code at 150 mA by 0.44 code, close to a whole word, so only four steps split a word in half, and the offset word is an integer anyway, so a vernier search would bring the worst residual from 100 uV to 75 uV at two more conversions a trim.
     - ``tests/test_trim.py`` (nulls just past a whole word, with and without gain error); row ``offset_after_trim``
   * - R20
     - A drift bisection whose decisions all go one way read as the end of its span.
     - false results
     - A bisection checks the end when every decision went one way and widens its span tenfold if the step lies beyond. The drift bench no longer bisects: each point is one conversion at the centre of code 256, which reads the offset within +-100 uV, so no span can be missed.
     - ``tests/test_trim.py`` (transitions outside the first span in both directions, a wrong prediction, the code-centre reading); row ``offset_drift``
   * - R21
     - With SAMPLE high through reset the bootstrap capacitors never charged, and the first code after power-up was wrong at ss_cold.
     - blocks the CI check
     - Reset holds the switches open with the bottom plates in the sampling pattern, and the first falling edge after reset starts a full-length track.
     - ``make rtl-test``; bench ``first_valid``, row ``first_valid`` at tt and ss_cold
   * - R22
     - Whole-macro codes moved by up to two with simulator tolerances and with the path to the operating point.
     - false results
     - The top plates start on the amplifier outputs, not wherever the operating point leaves them. The production settings (default reltol, a truncation tolerance of 5, 1 ns largest step) are held to a tight reference (5 ps largest step, reltol 1e-4) on the sample and, since R29, on the code with its residue.
     - bench ``numerics``, row ``numerics`` (at most 0.1 code) at tt and ss_cold
   * - R23
     - ss_cold, word -64, 850.05 mA, 50 mVpp AVDD ripple at 1 MHz: codes 402 401 403 405 403 against 402 quiet, 1.55 LSB rms. The p+ drains of the selected trim units injected AVDD into the hv mirror diode (8.6 nA at word 64, 16 nA at 127). The ripple bench ran at word 0 and could not see it.
     - blocks supply ripple
     - The trim bus and dump sit below an AVDD-referenced PMOS cascode gate, so every AVDD-well junction of the array moves with AVDD; each side has its own mirror, fed through a small-drain cascode. 1.6 to 2.4 nA peak at words +-64 and +-127 on the extracted amplifier. The ripple bench runs at the trimmed words near 150 and 850 mA and at +127 and -127 near 850 mA, each input half a code above a transition found at that word.
     - bench ``ripple``, row ``supply_ripple`` at every corner; bench ``trimdac``
   * - R24
     - ss_cold, word 0, 850 mA: the sample moved by 0.03 mV or less under ripple, yet the codes moved by +-1 (0.63 LSB rms) from the converter after sampling.
     - costs margin
     - The comparator's kick reached the top plates differentially through VREF switches that AVDD - 0.4 V of gate drive left several times weaker than the AVSS switches, so it followed AVDD (about 1 LSB per 50 mV at ss_cold). The VREF switches are four times and the AVSS switches twice as wide: 0.11 LSB rms at ss_cold against 0.30 (schematic, hand runs).
     - bench ``backend_ripple`` (inputs held, a transition found quiet and in each of five ripple phases), row ``backend_ripple`` (at most 0.25 LSB rms) at every corner
   * - R25
     - ff_hot, 0.82 V at the switch input: the pending text claimed 2.1 V on the sampling gate's oxide, which lies across the depletion layer while the channel is inverted; the real stresses are elsewhere, with CBOT dragged to -0.49 V at turn-on.
     - costs reliability margin
     - A 1 um NMOS holds CBOT on VIN from the start of the track, so CBOT no longer falls to -0.48 V at turn-on. Its gate is a NOR of SAMPLEN and SAMPLEB with weak pull-ups, so it turns on after SAMPLEB falls and off 3 ns before the switch opens; turned off with SAMPLEB it drew charge out of VIN at turn-off (1.1 mV track error at ff_hot, see the design failures). 1.52 V worst gate-to-source or gate-to-drain at ff_hot (was 1.76 V on xm_z_n). The bootstrap stress bench holds these to the 1.65 V thin-oxide limit of the SG13G2 Process Specification (section 2.1) and prints gate to bulk, drain to source and forward junction voltages (0.69 V on xm_chg_p's source at turn-off, listed).
     - bench ``bootstrap_stress``, row ``bootstrap_oxide`` at ff_hot
   * - R26
     - tt, 150 mA, word changed inside one transient: from word 0 the trim mirror carried no current, so 0 to 1 was still 0.29 code short after 10 us.
     - hidden
     - Each side's mirror carries a standing 10 nA from four array units, cancelled in the summing nodes, so no gate starts from zero current. The trim procedure and the datasheet wait 5 us after a word change.
     - bench ``trim_settling`` (0 to +-1, 63 to 64, +-127 to 0 and more in one transient), row ``trim_settling`` (at most 5 us) at every corner
   * - R27
     - CI took 84 to 96 minutes; a conversion cost about 20 s, and 9 runs of a sign-off stopped on a too small timestep.
     - blocks the CI check
     - The macro simulates the amplifier's reduced extraction (fingers merged with ng kept, only all-supply devices dropped), held to the full extraction. Codes are read after the last decision, the offset figure takes 4 sign runs around the trim's prediction and a drift point one conversion. The stops come from a Newton iterate that reaches 1e6 V or more in the comparator's regeneration, where the kit's PSP103 junction current turns NaN, and ngspice retries from that iterate; no block change removes them. With the extracted amplifier the sign-off at XSPICE's own truncation tolerance would take about two and a half hours on 8 cores, over CI's two, so production runs at a truncation tolerance of 5 (about 40 % less CPU, about 4 % of runs stopping in a sign-off run against fewer), held to the reference by the numerics row, and a stop fails its bench. The stops stay listed.
     - bench ``reduction``, row ``reduction_check``; ``make benchmark``; CPU by bench and CI time in the README
   * - R28
     - The pending text said the benches repeat runs that stopped; a run was repeated only when it had a guess.
     - false results
     - No run is repeated: one that fails, at its operating point or in its transient, fails its bench. The pending list says what the benches do.
     - ``tests/test_macro.py`` (a failed run is not repeated)
   * - R29
     - tt, chgtol 1e-13: the sample stayed within 27 uV of the reference, but the codes read 77, 250 and 427 against 78, 252 and 426.
     - false results
     - The numerics bench compares the code with the residue after the eighth decision as well as the sample, at ten currents from 103 to 950 mA, one run a current.
     - bench ``numerics``, row ``numerics`` at tt and ss_cold
   * - T1
     - Trim change: capacitance from the nets that now follow AVDD to anything held at AVSS is charged through the cascode into the hv diode, 0.157 nA per fF at 1 MHz; 45 fF would bring back 1 LSB rms, and the prototype had no wire load there.
     - hidden
     - Each mirror stands whole beside the summing-node wiring; the feeds and the array gate run between AVDD shields over an AVDD plate, with NWell under the PMOS-only rows (2.5 and 0.9 fF on the feeds to nets that do not follow AVDD). The schematic carries these loads.
     - trim DAC deck with AC on AVDD on the extracted amplifier (1.6 to 2.4 nA peak at +-64 and +-127); row ``supply_ripple``
   * - T2
     - Trim change: a 0 to 64 step at ff_hot settles in about 3.7 us by hand, against the 3 us the proposal would publish.
     - costs margin
     - The stated wait is 5 us, and the figure is taken on the extracted amplifier at every corner (4.6 us worst, ss_hot).
     - bench ``trim_settling``, row ``trim_settling``
   * - T3
     - Trim change: word 127 trimmed at 1.20 V moves 384 uV at the shunt at 1.08 or 1.32 V, through DIBL in the reference chain. No row moves AVDD after the trim.
     - hidden
     - xm_tr1 and xm_tr2 are cascoded: 164 uV from 1.08 to 1.32 V at word 127 (trim DAC deck at three supplies, tt, schematic). The rest is DIBL in the mirror output devices.
     - hand runs of the trim DAC deck; listed in the pending list as a figure no row holds
   * - T4
     - Trim change: the trim cascode bias device ran eight times the current density of the branch cascodes, leaving its sink 0 to 45 mV out of triode.
     - costs margin
     - xm_tc_cas is 8/0.5 um, the branch cascodes' density.
     - bench ``trim_settling`` and ``trimdac`` at every corner
   * - T5
     - Trim change: the plus and minus mirrors differ, up to 8.4 % in slope in the prototype's samples, so a word read with one step size errs by half the split times the word (320 uV at word 76).
     - hidden
     - The trim procedure is unaffected, since its two search words straddle zero only near the null. Anything that converts a word to an offset (the model) must use one step for each sign.
     - listed with the model in the pending list
   * - T6
     - Trim change: with AVDD at 0 V and the rail and VCM up, the wider p+ drains on the summing nodes are forward-biased by about 0.6 V.
     - hidden
     - Same case as the open ``summing_nodes_unpowered`` item, now with wider junctions.
     - listed in the pending list
   * - S1
     - tt and ss_cold, sampling-switch gates following their inputs through the bootstrap capacitors, worst of 0, 500 and 1000 mA: 59.8 and 58.8 degrees on the reduced extraction.
     - misses a row
     - Nulling resistors 4.5 to 7.6 kOhm.
     - rows ``amp_phase_margin``, ``amp_phase_margin_reduced`` (loops bench, 0 to 1000 mA)
   * - S2
     - The datasheet's trim steps differed from the shipped procedure, and no power-up settling time was stated.
     - misleads users
     - The datasheet states the shipped rules, and it and the README the start-up time.
     - row ``startup``; ``python/kirshunt/trim.py``
   * - S3
     - Offset word ±127 at power-up: output within one code after 12.9 to 19.4 µs, not 3.5 µs (trim gate slews on 100 nA).
     - misleads users
     - Documents state 20 µs; 3.5 µs only at word 0.
     - rows ``valid_code``, ``valid_code_word0``
   * - S4
     - Trim begun 3.5 µs after power-up: TRIM_OFS changes settled in 14 to 19 µs, not 5 µs (filed case, full extraction).
     - misleads users
     - Documents start a trim 20 µs after power-up.
     - rows ``valid_code``, ``trim_settling``; no bench trims sooner
