Corner crossings
================

The sign-off corners pair slow MOS with the 3.0 V rail and fast MOS with 1.32 V, and move
the passives with the transistors. The crossings below are the combinations of the
specification's ranges that those corners leave out.

=====================  ===  ========  =====  ========  ========
crossing               MOS  AVDD (V)  T (C)  passives  rail (V)
=====================  ===  ========  =====  ========  ========
ss_cold_rail_high      ss   1.08      -40    wcs       3.6
ff_hot_low             ff   1.08      85     bcs       3.0
ff_passives_wcs        ff   1.32      85     wcs       3.6
ss_passives_bcs        ss   1.08      -40    bcs       3.0
=====================  ===  ========  =====  ========  ========

Each block's shortest bench was run once at every crossing by ``make crossings``, which runs
``scripts/crossings.py``. The script calls ``signoff sim crossings/crossings.toml BENCH
--corner CROSSING --samples 0`` for each bench and crossing, one run at a time, and writes
this file from the runs' logs in ``build/crossings``. The devices are nominal, with no
mismatch sample, and every figure is from the schematic netlists, as the tool reports them.
Each verdict is the sign-off tool's own for that row at that crossing. None of these runs
is a sign-off.

===========================  ========  =================  ============================  ================  =======================
block                        bench     crossing           row                           figure            verdict
===========================  ========  =================  ============================  ================  =======================
amp, divider, cmamp          loops     ss_cold_rail_high  amp_phase_margin              65.3914 deg       met on the schematic
amp, divider, cmamp          loops     ss_cold_rail_high  cmfb_phase_margin             55.983 deg        met on the schematic
amp, divider, cmamp          loops     ss_cold_rail_high  divider_phase_margin          61.0373 deg       met on the schematic
amp, divider, cmamp          loops     ss_cold_rail_high  amp_loop_gain                 68.9757 dB        met on the schematic
amp, divider, cmamp          loops     ss_cold_rail_high  amp_headroom                  61.1776 mV        met on the schematic
amp, divider, cmamp          loops     ff_hot_low         amp_phase_margin              67.7263 deg       met on the schematic
amp, divider, cmamp          loops     ff_hot_low         cmfb_phase_margin             57.1629 deg       met on the schematic
amp, divider, cmamp          loops     ff_hot_low         divider_phase_margin          64.8896 deg       met on the schematic
amp, divider, cmamp          loops     ff_hot_low         amp_loop_gain                 63.0377 dB        met on the schematic
amp, divider, cmamp          loops     ff_hot_low         amp_headroom                  59.4136 mV        met on the schematic
amp, divider, cmamp          loops     ff_passives_wcs    amp_phase_margin              65.3926 deg       met on the schematic
amp, divider, cmamp          loops     ff_passives_wcs    cmfb_phase_margin             57.2111 deg       met on the schematic
amp, divider, cmamp          loops     ff_passives_wcs    divider_phase_margin          61.0601 deg       met on the schematic
amp, divider, cmamp          loops     ff_passives_wcs    amp_loop_gain                 65.9128 dB        met on the schematic
amp, divider, cmamp          loops     ff_passives_wcs    amp_headroom                  51.4063 mV        met on the schematic
amp, divider, cmamp          loops     ss_passives_bcs    amp_phase_margin              66.7607 deg       met on the schematic
amp, divider, cmamp          loops     ss_passives_bcs    cmfb_phase_margin             51.1592 deg       met on the schematic
amp, divider, cmamp          loops     ss_passives_bcs    divider_phase_margin          65.1235 deg       met on the schematic
amp, divider, cmamp          loops     ss_passives_bcs    amp_loop_gain                 68.598 dB         met on the schematic
amp, divider, cmamp          loops     ss_passives_bcs    amp_headroom                  61.1774 mV        met on the schematic
amp, gainnet                 noise     ss_cold_rail_high  noise                         111.337 uV rms    met on the schematic
amp, gainnet                 noise     ss_cold_rail_high  band_limit_low                1.62154 MHz       met on the schematic
amp, gainnet                 noise     ss_cold_rail_high  band_limit_high               1.62154 MHz       met on the schematic
amp, gainnet                 noise     ff_hot_low         noise                         154.927 uV rms    met on the schematic
amp, gainnet                 noise     ff_hot_low         band_limit_low                1.89029 MHz       met on the schematic
amp, gainnet                 noise     ff_hot_low         band_limit_high               1.89029 MHz       met on the schematic
amp, gainnet                 noise     ff_passives_wcs    noise                         140.64 uV rms     met on the schematic
amp, gainnet                 noise     ff_passives_wcs    band_limit_low                1.09356 MHz       missed on the schematic
amp, gainnet                 noise     ff_passives_wcs    band_limit_high               1.09356 MHz       met on the schematic
amp, gainnet                 noise     ss_passives_bcs    noise                         121.891 uV rms    met on the schematic
amp, gainnet                 noise     ss_passives_bcs    band_limit_low                2.8112 MHz        met on the schematic
amp, gainnet                 noise     ss_passives_bcs    band_limit_high               2.8112 MHz        missed on the schematic
gainnet                      switches  ss_cold_rail_high  gain_switch_resistance        16.152 Ohm        met on the schematic
gainnet                      switches  ff_hot_low         gain_switch_resistance        26.462 Ohm        met on the schematic
gainnet                      switches  ff_passives_wcs    gain_switch_resistance        22.0489 Ohm       met on the schematic
gainnet                      switches  ss_passives_bcs    gain_switch_resistance        18.9042 Ohm       met on the schematic
divider, cmamp, amp          startup   ss_cold_rail_high  startup                       1.267462 us       met on the schematic
divider, cmamp, amp          startup   ff_hot_low         startup                       2.21 us           met on the schematic
divider, cmamp, amp          startup   ff_passives_wcs    startup                       2.95 us           met on the schematic
divider, cmamp, amp          startup   ss_passives_bcs    startup                       0.9943033 us      met on the schematic
amp, dac, comparator, logic  track     ss_cold_rail_high  track_settling                0.209334 mV       met on the schematic
amp, dac, comparator, logic  track     ss_cold_rail_high  sampling_kick                 24.2659 uV        met on the schematic
amp, dac, comparator, logic  track     ff_hot_low         track_settling                0.377938 mV       met on the schematic
amp, dac, comparator, logic  track     ff_hot_low         sampling_kick                 31.5615 uV        met on the schematic
amp, dac, comparator, logic  track     ff_passives_wcs    track_settling                0.258403 mV       met on the schematic
amp, dac, comparator, logic  track     ff_passives_wcs    sampling_kick                 18.7265 uV        met on the schematic
amp, dac, comparator, logic  track     ss_passives_bcs    track_settling                0.251683 mV       met on the schematic
amp, dac, comparator, logic  track     ss_passives_bcs    sampling_kick                 28.6789 uV        met on the schematic
dac, comparator, logic       backend   ss_cold_rail_high  backend_codes                 7 LSB             met on the schematic
dac, comparator, logic       backend   ss_cold_rail_high  backend_strobe                200 ns            met on the schematic
dac, comparator, logic       backend   ff_hot_low         backend_codes                 6 LSB             met on the schematic
dac, comparator, logic       backend   ff_hot_low         backend_strobe                200.003 ns        met on the schematic
dac, comparator, logic       backend   ff_passives_wcs    backend_codes                 4 LSB             met on the schematic
dac, comparator, logic       backend   ff_passives_wcs    backend_strobe                200.002 ns        met on the schematic
dac, comparator, logic       backend   ss_passives_bcs    backend_codes                 7 LSB             met on the schematic
dac, comparator, logic       backend   ss_passives_bcs    backend_strobe                199.999 ns        met on the schematic
amp (offset trim)            trimdac   ss_cold_rail_high  trim_dac_monotonic_crossings  -0.0136927 steps  met on the schematic
amp (offset trim)            trimdac   ff_hot_low         trim_dac_monotonic_crossings  -0.0129421 steps  met on the schematic
amp (offset trim)            trimdac   ff_passives_wcs    trim_dac_monotonic_crossings  -0.0171401 steps  met on the schematic
amp (offset trim)            trimdac   ss_passives_bcs    trim_dac_monotonic_crossings  -0.0137739 steps  met on the schematic
===========================  ========  =================  ============================  ================  =======================

The rows ``backend_codes``, ``backend_strobe`` and ``trim_dac_monotonic_crossings`` are
defined in ``crossings/crossings.toml``. The back end has no bench in the sign-off
configuration, and its deck sets its inputs for an ideal 1.5625 mV LSB without trim, so its
code error is held to the 8 LSB of the untrimmed conversion row. The sign-off trim DAC row is
taken at tt with mismatch samples, so the crossings hold the nominal DAC to the same bar.
The noise figure is an estimate from ``.noise`` referred to the shunt, as in the sign-off row.

Misses and failed runs
----------------------

- ``noise`` at ``ff_passives_wcs``: row ``band_limit_low`` missed on the schematic, 1.09356 MHz against at least 1.2. R_f (rsil) and C_f (cmim) set the band limit, so it follows the passives' corner and temperature far more than the MOS corner. Compare ss_cold_rail_high with ss_passives_bcs, which share the MOS corner and temperature and differ in the passives and the rail.
- ``noise`` at ``ss_passives_bcs``: row ``band_limit_high`` missed on the schematic, 2.8112 MHz against at most 1.9. R_f (rsil) and C_f (cmim) set the band limit, so it follows the passives' corner and temperature far more than the MOS corner. Compare ss_cold_rail_high with ss_passives_bcs, which share the MOS corner and temperature and differ in the passives and the rail.
