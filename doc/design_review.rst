Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the specification and the plan. They worked cases by hand. A second review of the plan added cases C1 to C3. Each line gives the failing case, its severity, what the design does about it, and the run or test that covers it. Benches are named as in the sign-off configuration, and their figures are in the README.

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
