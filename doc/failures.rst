Design failures
===============

Each entry gives what failed, its cause and the fix. All were met on the schematic, in hand runs or in the benches named.

Divider and common-mode amplifier
---------------------------------

- **Divider loop too fast.** The undegenerated PMOS pair of the common-mode amplifier put the loop crossover near 20 MHz, above the summing-node pole at about 4 MHz. A 60 kOhm rsil between the two tail nodes sets the pair's transconductance to about 25 uS and the crossover to about 2 MHz.
- **Pull-up held the summing nodes low.** A permanent weak pull-up on SINKG pulled the summing nodes to 0.41 V. It was replaced by a pull-up that is released once the mirror carries current.
- **Overshoot on fast rail ramps.** The first release sensed the tail nodes, which lag a 10 V/us ramp through the 233 kOhm tails, so the pull-up let go early and the summing nodes reached 2.77 V. The release now senses the mirror gate through an NMOS into a node held by a capacitor. The peak is about 0.6 V.
- **Slow start with AVDD first.** A weaker release device took 10.5 us to settle at ss_cold. The mirror-gate release above brought it to 1.1 to 1.3 us.
- **Mirror out of saturation at ss_cold.** The mirror devices had 0.14 V across them. The cascode bias resistor went from 33 to 45 kOhm (0.24 V at tt).
- **Summing nodes above an unpowered AVDD (open).** With the rail up and AVDD at 0 V the summing nodes reach 0.6 to 0.76 V at tt and ss_cold, above the 0.5 V allowed over AVDD. Nothing conducts below a threshold of rail, while the resistors put most of the rail on the summing nodes. It is listed as pending.

Amplifier and gain network
--------------------------

- **CMFB 70 mV low.** A fixed share of the first-stage load had a mirror error that only the CMFB sense pair could correct. The whole load now follows the CMFB (2 to 5 mV error).
- **CMFB loop not measurable at the pins.** The CMFB senses the outputs directly, so a break there misses it. The sense gates hang on 45 Ohm rsil feeds where the loop bench injects.
- **Differential loop crossing at 8 MHz.** Miller capacitors of 0.6 pF were too large. At 0.26 pF the crossing is 23 to 29 MHz.
- **Loop gain of 32 dB.** DIBL in 1 um long NMOS. The input pair is 2 um long and every NMOS bias unit too, so the mirror ratios hold (36 dB).
- **Phase margin under 60 degrees with the switches tracking (fixed).** The loops bench pinned each sampling-switch gate through 1 kOhm to a fixed level, which in AC holds the gate near ground where in track it follows its input through the bootstrap capacitor, and it took 500 mA alone. With each capacitor's charge held by a source across it and the worst of 0, 500 and 1000 mA, the 4.5 kOhm nulling resistors left 59.8 degrees at tt and 58.8 at ss_cold on the reduced extraction (loops bench, hand runs of its deck), and the full extraction reads 0.7 to 0.9 degrees lower. The zero sat too far above the second pole for a 25 to 29 MHz crossing with the arrays on. The nulling resistors are now 7.6 kOhm, each 20-segment rsil run 560 um long instead of 330 um: 62.1 to 65.4 degrees on the reduced extraction (``signoff sim`` of the loops bench) and 61.2 to 64.5 on the full one (hand runs of the same deck), with 16.5 to 22.9 dB of gain margin at 500 mA. Tried first, with the resistor lengths scaled in the reduced extraction: 6.5 kOhm gave 61.6 degrees at ss_cold and 500 mA, too little once the full extraction's 0.9 degrees come off, and 8.7 kOhm gave 64.1 with about 1 dB less gain margin than 7.6 kOhm.
- **Trim DAC leakage.** Thin-oxide NMOS leak about 4 nA at ff and 85 C with VGS = 0, more than a 2.5 nA step. The trim sinks are sg13_hv NMOS and the steering switches park the current on VCM.
- **Trim step 14 % high.** DIBL in the first reference mirror. Its PMOS diode has 11 units instead of 10.

Converter back end
------------------

- **No operating point.** The floating top plates and bootstrap nodes have no DC solution. The back-end bench starts unpowered. The whole-macro runs use a 1 TOhm node shunt (a simulator option), and initial conditions on the bootstrapped gates that are released at t = 0.
- **Comparator repeated its last decision.** A NAND SR latch loaded the latch outputs with a state-dependent capacitance. Two equal inverters now buffer both outputs into a NOR latch.
- **DAC gain 8.5 % low.** A 16 um comparator pair and a 10 um sampling switch loaded the top plates. At 3 um and 6 um and 20 fF of wiring the loss is 2.3 %, which R_f now absorbs (R_nom 152.9 kOhm instead of 156 kOhm).
- **Precharge kickback trapped at sampling.** SAMPLE fell on the edge that starts the comparator's precharge. The DAC delays its own switch turn-off by about 3 ns.
- **Bootstrap turn-off pulling the input.** A strong input device pulled the bootstrap charge out of the input as the switch opened, a 230 mV dip and 4 mV of signal-dependent error. The device is now weak (0.4 mV).
- **First conversion after reset at ss_cold.** SAMPLE was high through reset, so the bootstrap capacitors never charged and the first code after power-up was 15 against 360 at ss_cold. Reset now holds the switches open, so the capacitors charge, and the first falling edge after reset starts a full track (bench ``first_valid``, error 0 at tt and ss_cold).

- **Back end moved with AVDD ripple (fixed, R24).** At ss_cold a 50 mVpp, 1 MHz ripple on AVDD moved the back end's code transitions by up to 0.5 LSB (0.30 LSB rms in the ``backend_ripple`` bench), while the sample itself moved by 0.03 mV or less. Each comparator evaluation pulls both top plates down by a few millivolts for a few hundred picoseconds, and how much of that kick each plate keeps depends on how firmly its bottom plates are held. The NMOS VREF switches, with only AVDD - 0.4 V of gate drive from the logic buffers, were several times weaker than the AVSS switches, so the kick became a differential error that followed the bit pattern (1.7 LSB at ss_cold) and AVDD (about 1 LSB per 50 mV). Ripple on the logic supply alone gave the whole shift; ripple on the comparator and its clock cells alone, or on the DAC's own supply alone, gave none, and a stiff VREF changed nothing. The VREF switches are now four times and the AVSS switches twice their former width: the kick error is 0.2 LSB and its sensitivity 0.14 LSB per 50 mV, and ``backend_ripple`` reads 0.11, 0, 0 and 0 LSB rms at ss_cold, tt, ss_hot and ff_hot against 0.30, 0.11, 0.30 and 0 before (schematic, hand runs, and ``signoff sim`` at ss_cold). The MSB's VREF dip grew from 3.9 to 6.8 mV and recovers long before the decision.

- **Bootstrap bottom plate below ground at turn-on (fixed, R25).** At turn-on xm_on fed the switch gate from the bootstrap capacitor while CBOT floated, because xm_chg_n had just turned off and the weak xm_in waits for GATE, so CTOP and CBOT fell together until GATE opened xm_in. CBOT reached -0.48 V at ff_hot and -0.47 V at ss_cold, which put 1.76 V under SAMPLE on xm_z_n against the 1.65 V thin-oxide limit and forward-biased the n+ junctions on CBOT. A 1 um NMOS from VIN (xm_hold) now holds CBOT from the start of the track, gated by its own skewed inverter: the weak pull-up keeps CTOP from rising far over the grounded gate before xm_on connects, and the strong pull-down turns it off before the switch opens, so xm_in stays weak. The stress bench gives 1.53 V at ff_hot and 1.26 V at ss_cold, with CBOT at most 0.25 V below ground; track settling, kick and the first code are unchanged or better (hand runs, schematic). Driven straight from SAMPLE, the device either left CBOT at -0.34 V (0.3 um) or lifted CTOP to 1.60 V over the grounded gate (1 um). The AVDD source of xm_chg_p is still forward-biased by 0.69 V into the CTOP well at turn-off (listed).

Whole macro
-----------

- **Simulation too slow for the search benches.** A conversion took 40 s. The bottom-plate drivers lost their non-overlap NOR pairs (eight devices a bit), the code pins are driven from the logic bridges, and the sign transition is read from the split-MSB controls after the first decision, which ends a run at 85 ns.
- **Whole check far over its time.** The first full run started 90 trims at about 5.5 minutes each on 8 cores, which put the whole check past two hours. The first conversion after reset now samples at the first falling edge, since tracking has gone on through reset, so a run from an operating point ends at 158 ns (sign alone at 34 ns) instead of 215 ns. Trims take one search round unless the gain word moves by more than two steps, the drift run takes the four corners of the temperature and rail box, and the ripple run five conversions.
- **Looser simulator tolerances changed codes.** chgtol, vntol and abstol loosened tenfold halved the time points, but transfer codes then moved by up to two codes, not monotonically. The whole-macro runs are back at ngspice's default tolerances.
- **First conversion from an operating point is not the continuous one (superseded below).** With the top plates started on the amplifier outputs and a full first track, the first conversion still samples 0.18 % more magnitude than the third of a continuous run (0.31 code at 150 and 850 mA, tt). Each track start kicks the amplifier output by about 2 mV, and the kick decays through R_f and C_f with about 106 ns, so continuous conversion carries the memory of earlier kicks. Listed as pending. The earlier note follows.
- **First conversion from an operating point, first cut.** Near 150 and 850 mA the first conversion reads one code further from the centre than the following ones. The searches read first conversions. The cause is not found; it is listed as pending.
- **Gain error after trim at the hot corners (open).** Trimmed at 27 C, the slope is 0.67 % off at ss_hot and 0.62 % at ff_hot (gain bench of this landing, schematic), against 0.5 %. The amplifier's 36 dB of loop gain is the first suspect; not yet mended.
- **Offset after trim above 200 uV with mismatch (open).** Up to 220 uV over 29 of 90 runs of the trim bench (schematic). The mean of the 150 and 850 mA transitions is not the sign toggle once the DAC is mismatched; not yet mended.
- **AVDD source at 0 V in the transient.** The ripple source was written with a zero offset, so AVDD fell to 0 V after the operating point. The offset is now {vdd}.

Corners and mismatch
--------------------

- **Telescopic first stage had no room at ss_hot.** The stack needs about 1.11 V at 85 C against AVDD of 1.08 V. The cascode is folded, with only the fold source and the PMOS cascode above the first-stage output.
- **Wide second stage ate phase.** A 56/1 output device, sized for headroom, put enough gate capacitance on the first-stage output to cost 24 degrees at 20 MHz. A 32/0.4 device gives the same VSG with a quarter of the gate area.
- **CMFB margin of 37 degrees.** The large fold-source gates put the CMX pole near the common-mode crossing. Doubling the sense tails and the CMX diode moved it away (52 to 58 degrees).
- **Trim bus cascode did nothing.** A cascode fixes its source, not its drain, so the bus stayed at 0.88 V. Each bit now steers its source with a PMOS pass device or dumps it on VCM.
- **lv PMOS trim mirror leaked at word 0.** 0.34 nA at ff_hot through the output device at VSG near zero, against a 2.5 nA step. The mirror is hv (45 pA).
- **Trim step spread of 12 % between samples.** The small hv units of the reference chain set it. Larger units bring it to 7 %.
- **Band limit at ss_hot (open, out of reach with C_f alone).** 1.087 MHz against 1.2 MHz. The band limit is set by R_f (rsil) and C_f (cap_cmim), so it follows the passives and the temperature, not the MOS corner. The kit's rsil sheet resistance is 6.02, 7.0 and 7.98 Ohm/sq at bcs, typ and wcs (-14 % to +14 %), its cmim area capacitance 0.9, 1.0 and 1.1 times typical, and rsil has a first-order coefficient of 3100 ppm/K. Between the sign-off corners ss_hot (wcs, 85 C) and ff_hot (bcs, 85 C) the R_f C_f product spreads by 1.14 x 1.10 / (0.86 x 0.90) = 1.62, before R_f's own line capacitance (1.73 measured), while the 1.2 to 1.9 MHz window allows 1.9 / 1.2 = 1.58. Over the whole range of the specification (bcs at -40 C against wcs at 85 C) the product spreads by 2.41. No single C_f meets both ends, whatever the amplifier. Attempts: first cut, C_f 23 um (1.06 MHz at ss_hot); C_f 23.05 um and 23.1 um with the folded-cascode amplifier (1.087 MHz at ss_hot, 1.89 MHz at ff_hot); each centring of C_f that lifts ss_hot over 1.2 MHz pushes ff_hot over 1.9 MHz. A band limit that meets the window needs a trimmed C_f (a trim input the specification does not give) or a pole set by a device whose spread cancels the passives'. The row stays listed as unmet with its best figure.
- **Band limit at the passive crossings (open).** ``make crossings`` (schematic, nominal devices) gave 1.094 MHz at ff MOS, 85 C with wcs passives and 2.81 MHz at ss MOS, -40 C with bcs passives, against 1.2 to 1.9 MHz. The band limit follows R_f and C_f, so it moves with the passives' corner and temperature whatever the MOS corner, the cause of the ss_hot miss. The same fix (a trimmed C_f or a lower-spread R_f) is needed.
- **Crossings script read a miss as a failed run (fixed).** ``scripts/crossings.py`` dropped a bench's figures whenever ``signoff sim`` exited non-zero, which it does on a missed row, and it named a back-end bench that no configuration defined. Misses are now read as misses, and ``crossings/crossings.toml`` defines the back-end bench with its rows.
- **Sink matching over budget.** 0.247 % (3 sigma) against 0.24 %. The sinks are 2000 um2 each instead of 1500 (0.225 %).
- **d_cosim drives every output low at the operating point.** The four bits that reset high read 0, so the held top plates jumped 0.2 V at t = 0. Those outputs leave the logic inverted and pass kit inverters.
- **One Icarus per process.** A second d_cosim instance of the same compiled logic refuses to run, and an ``op`` before ``tran`` leaves the co-simulated logic dead. The first-code bench runs one input per run, and the whole-macro deck takes its state just after the operating point by stopping the transient at 10 ps rather than by a separate ``op``.
- **Guess from the end of a run.** The state at the end of a conversion, used as the next operating point's guess, sent ngspice into source stepping on every run. The state just after the operating point is used instead (15 iterations).
- **Slow gated clock edge.** sg13g2_lgcp_1 alone gave the comparator a 0.25 ns edge, and whole-macro runs stopped on a too small timestep in the regeneration. A kit buffer after the gate restores the edge.
- **Clock high at the operating point.** The clock gate's latch has no operating point while the clock is high, so the whole-macro runs start with the clock low.
- **Metastable decisions stop the simulator.** With the comparator input within microvolts of zero, the regeneration can stop on a too small timestep. The run is repeated without a guess, then with XSPICE's own trtol (listed).
- **Track bench operating point at ss_cold.** It came out as NaN with the VCM source through 1 kOhm. 100 Ohm converges, and the whole-macro deck uses it too.
- **Trim searches took too many conversions.** A fixed two words a code walked one word at a time when the trim step was 10 % off. The searches now fit a line through every code seen and halve narrow brackets, and the trim measures the step from how far the codes moved (at most 12 conversions, 6 to 10 typical in unit tests).
- **Whole-macro runs voided in sign-off (open).** In the clean-clone sign-off run many conversions and sign runs stopped once on a too small timestep in the comparator's regeneration. The benches repeated them and read a figure, but the sign-off tool voids a run whose command reports an ngspice failure, so most whole-macro rows have no value there (listed as pending).
- **Power bench past the tool's limit (fixed below).** With the folded-cascode amplifier and the shared gain shifters, the 606 ns gate-level power run did not finish within 30 minutes at tt, where the first cut finished in minutes. The cause is not found (listed as pending).
- **Trim past its conversion bound (open).** Two of the 90 trims (tt 1.08 V sample 6, ss_cold 1.32 V sample 1) needed more than the 12 conversions that bound a trim, after operating-point repeats and a second search round for a gain step of more than four words. They fail the offset row (listed).

Whole-macro simulation
----------------------

- **Guess from a far-off run.** The operating point took the state of the last run at the same temperature, rail and supply, whatever its current and trim words. A guess from 700 mA away, or with other trim words, sent Newton into gmin and source stepping (11 % of the runs of the clean-clone sign-off run ended in "source stepping failed"), and a state found by source stepping could stop the transient on a too small timestep at its first step. The guess is now the run nearest in current (within 50 mA), with the trim pins, the offset bits' inverters and the gain switches' level shifters and gates set from the run's own words, and the trim DAC's mirror nodes left to Newton. Six trims at tt, ss_cold and ff_hot went from 14 repeated runs in 82 to 2 in 71, and from 106 to 250 s of ngspice CPU a trim to 86 to 136 s.
- **Comparator output latch balanced at the operating point.** The NOR latch is bistable while the comparator rests; gmin stepping from a symmetric start leaves it at its balanced point, and the transient that resolved it stopped on a too small timestep (3.2 ns, ss_cold, 1.32 V). The whole-macro deck and the power bench start it holding a low decision (nodeset), and the guess leaves the comparator out.
- **Both latch outputs setting the output latch.** Both StrongARM outputs fall together before the cross-coupled pull-ups separate them; the losing one dipped to 0.54 V at tt and 1.08 V, under the 0.56 V threshold of the output inverters, so SET and RESET rose together and drove the NOR latch towards its forbidden state. The inverters are skewed to 0.44 V (1.5 um NMOS, 0.3/0.3 um PMOS).
- **Power bench past the tool's 30-minute limit (fixed).** With some 1,500 kit-cell devices of the gate-level logic, SPARSE spent 197 of 292 s factoring the matrix for 60 ns. The bench uses KLU (factoring under 1 % of the run) and averages over one conversion period after the first conversion instead of two. A hand run of the two-period deck on KLU at tt took 11 minutes and gave 1.319 mW (schematic).
- **First conversion from an operating point is not the continuous one (cause found, fixed).** The operating point pinned the switch gates on while reset held the hold side of each bootstrap circuit on, so the bottom-plate device loaded each amplifier output, and after 3 ns of hold the bootstrap capacitors started the first track part-charged. The first conversion held 0.44 mV more than the third of a continuous run at 850 mA, tt, and 0.89 mV at ff_hot (0.58 code); conversions two to four agree within 30 uV. Pinning the delayed sampling control to tracking for the operating point takes the load away, and lifting reset a cycle later lets the capacitors recharge as they do between conversions: 8 uV at 850 mA, tt, 37 uV at 150 mA, tt, and 0.11 mV at 850 mA, ff_hot (hand runs of four conversions, schematic). Pinning only the top plates to the amplifier outputs gave 0.16 mV; pinning the tracking state with 3 ns of hold gave 0.9 to 2.6 mV, since the capacitors were still recharging.
- **Clock edges during the longer reset.** With reset lifted a cycle later, the clock edges in reset added runs that stopped on a too small timestep in the first 20 ns (5 of 11 such stops in the trim bench of a clean-clone run). The clock now rests through the first cycle.
- **Guess against the pinned nodes.** The guess was the state 10 ps after the operating point, when the released sampling control and switch gates are already moving, and it disagreed with their pins; guessed operating points failed in 3 % of the runs. The guess is the state at the first time point and leaves out every node that the deck pins.
- **Switch open through the first track at ss_cold.** With the switch gates and capacitor tops pinned at 0.6 V + AVDD on both sides, the capacitor on the higher amplifier output entered the hold with 0.9 V instead of about 1 V, fell to 0.44 V at turn-off and did not recharge in the first hold at -40 C, so the first track never closed the switch: 3.1 mV (two codes) against continuous conversion at 850 mA, and 1.05 code in the steady-state bench. Each side is now pinned 0.9 AVDD over its own output, estimated from the shunt current: 56 uV at ss_cold, 2 uV at tt and 0.13 mV at ff_hot (850 mA, hand runs of three conversions, schematic).
- **First-code bench read 4 VALID pulses as fewer.** The pulse count is a mean times a length and came out a hair under 4 at ss_cold, so a correct run read as failed (999). The bench now compares with 3.5.
- **Runs stopping on a too small timestep (cause found, mostly fixed).** About 2 % of whole-macro runs stop once (5 of 227 runs of six drift benches; 1 of 8 four-conversion runs at 850.0 mA, tt, and none at 849.4 to 851 mA in steps of 0.3 mA). A failing run fails again when repeated with the same inputs, at the same time: at 850.0 mA, tt, 0.58 ns after the comparator clock rises for the eighth decision of the second or third conversion, in regeneration with 11 mV at the comparator input, not near metastability. It is not the linear solver (KLU stops at the same point), not the iteration limit (itl4 = 100 stops there too), and the trapezoidal method is worse than Gear (8 of 142 runs), a 100 ps logic delay no better (3 of 87). Each bench repeats such a run without a guess, and the sign-off tool voids the run (listed). Of the first 372 trim-bench runs of a clean-clone sign-off run with the tracking start, 15 stopped on a too small timestep, all in conversions, and 10 guessed operating points ended in failed source stepping, while none of the runs without a guess did; a bleeder on the comparator's integration nodes (5 of 70) and 1 to 2 fF on its nodes (3 of 31) did not help.
- **Runs stopping on a too small timestep: the cause (mostly fixed).** The stops are Newton failures: every step from the last accepted point fails down to 1.25e-21 s. With ngspice's debug output on (``set ngdebug``) the failing runs report NaN at the first node (``shn``) in every iteration, and the divider's resistor models warn of voltages past their range just before it: one wild iterate reaches a NaN, and every smaller step starts from it. A stop and resume just before the failure (which restarts the integrator at a breakpoint) passes, and the same stop happens with the logic replaced by fixed sources, so the co-simulation is not the cause. Most stops came 0.4 to 1 ns after the comparator clock rose, after the step had grown to 60 to 85 ps inside the regeneration with XSPICE's truncation tolerance overridden to 7 for speed. Runs of 1.5 us from three failing decks (tt, ff_hot, ss_cold; 16 currents each, hand runs, schematic) stopped in 7 of about 83 conversions at trtol 7; KLU (4 of 99), a pivot threshold of 0.1 (5 of 95) and a 10 GOhm node shunt (4 of 105) did not help; trtol 3 stopped in 2 of about 355 (about 25 % more CPU), trtol 1, XSPICE's own, in 2 of about 424 (about 50 % more). Production runs use XSPICE's own tolerance. An override of 3 was tried first in a clean-clone sign-off run: it rejected steps after the co-simulated logic had been called, and the logic then reported a time reversal of about 1.5 ps at every later clock edge, an ngspice error in every run of 9 of the first 74 trims; the nine failing decks gave no reversal at XSPICE's own tolerance or at 7 (hand runs). The stops left have the same NaN signature: in regeneration, at a clock edge, and in the first 20 ns after the operating point with the divider's sink sources as the trouble node. Which device model first returns NaN is not found: ngspice does not name it, and the resistor model's velocity-saturation solve, evaluated in Python with the kit's parameters over -400 to 100 V, gave none. A given stop depends on the exact sequence of steps rather than on one circuit state. An eight-conversion run at ss_hot (seed 2, 150 mA, trtol 7) that stops 0.85 ns after its first track starts passes with a largest step of 0.5 or 0.9 ns instead of 1 ns, with a 1 GOhm node shunt or with reltol 1e-4, and still stops with gmin at 1e-10. Breakpoints every 20 ps through the first nanosecond after the comparator clock rises (a trial whose breakpoint list was partly out of order, so not every window had them) doubled the CPU and stopped 5 of 24 such runs against 6 of 24 without them (tt, ss_cold, ss_hot and ff_hot, two seeds, 150, 500 and 850 mA; hand runs, schematic). In that run's debug output the only NaN warnings come from the first Newton solve of the operating point, before gmin stepping, and ngspice prints no more than ten, so the transient's NaN is not named there either. In the clean-clone sign-off run at XSPICE's own tolerance, 9 of about 2,220 whole-macro runs stopped this way (5 trims and 3 drift runs voided), and 16 guessed operating points ended in failed source stepping and were repeated without a guess.
- **Last retry outside the numerics row (fixed).** A run that failed with a guess and again without one was tried a third time with a 10 GOhm node shunt and gmin at 1e-11, settings that the numerics bench does not hold to its reference. In the clean-clone sign-off run one conversion of one trim (ss_cold, 1.32 V, sample 4, 141 uV) took that way. The third way is removed, so such a run now fails its bench, and ngspice runs have no time limit either (a 30-minute cut had been left in the run helper).
- **Benchmark trim at the corner's own temperature.** ``make benchmark`` trimmed at -40 C and 3.0 V for ss_cold, where the offset step is about a fifth smaller and the untrimmed offset larger than at 27 C; the search needed a second round and stopped at its limit of 12 conversions. The trim procedure is defined at 27 C and 3.3 V, and the benchmark now trims there at every corner.

Amplifier layout
----------------

- **Resistor segments overlapping.** The rsil PCell's segment spacing is a pitch, not a gap, so 0.5 um made the zero resistor's segments overlap (CntB.b, M1.b). The pitch is set for the gap wanted.
- **EXTBlock gaps.** At a 1 um segment pitch the PCell's own EXTBlock gaps came out at 0.14 um (EXTB.b). The pitch is 1.2 um.
- **Dummies counted as devices.** Dummies with their gate on a rail and their source and drain on a signal net left LVS with 6 extra PMOS and 5 extra NMOS; the sign-off drops only a device whose terminals are one net. Each dummy's gate is tied to its own source and drain.
- **Wire-load estimates in the layout's schematic.** The cparasitic estimates count as ideal elements in LVS. The layout is compared with the amplifier less its WIRE LOADS block (build/spice/amp_core.sp, made by the Makefile).
- **Buried layer of the tie strips.** The ntap1 PCell carries nBuLay, and strips 1 um apart broke NBL.b, while abutted strips broke Cnt.b. Each run of devices of one type has one strip.
- **Latch-up distance.** A trial floorplan put a PMOS more than 20 um from the tie strip under a deep routing channel (LU.a); it was dropped.
- **Wiring far over the estimates.** The extracted wiring is 46 to 59 fF on the first-stage and fold nets, 22 to 28 fF on the summing nodes and about 100 fF on the outputs, against the 5 and 10 fF estimates; the differential margin of the extracted amplifier is 61 to 63 degrees against 65 to 68 on the schematic (loops bench on a private configuration, extracted amplifier).
- **Open-loop gain bench without an operating point at ss_hot.** A 1 GOhm, 1 F loop around the amplifier left Newton without a start; source stepping failed and the transient operating point ran for more than 15 minutes. The loop is 10 MOhm and 10 uF, with the inputs and outputs guessed at 0.6 V.

Extracted amplifier and the third review
----------------------------------------

- **Runs stopping on a too small timestep: the first NaN comes from the transistor junctions (open).** At a truncation tolerance of 5, 4 of 50 four-conversion runs stopped at tt and 5 of 50 at ss_cold (100 to 900 mA, offset word 0, gain word 16, no mismatch; hand runs, schematic), each 0.55 to 1.06 ns after the comparator clock rose for a decision. The kit's PSP103 and r3_cmc models were rebuilt from the kit's Verilog-A with a check that prints any evaluation with a non-finite result (built without the check, each is identical to the kit's library). In the five failing decks that stopped again at the same time with both checked models, the first non-finite value was a PSP103 junction current at a Newton iterate of 1e6 to 1e13 V, in the comparator, the clock gate, the logic buffers or a gain-switch level shifter. No rsil instance returned a non-finite value from finite terminal voltages: its range warnings come from the first iterations of the operating point, and those at a stop from the amplifier's sense feeds at the same wild iterate. After the NaN every smaller step evaluates every device at NaN node voltages, because the kit's models limit no voltage step and the retried step starts from the last iterate. The node that ngspice names (``xdut.xdivider.srcp`` or ``srcn``) is the first in matrix order to fail the convergence test, since the divider is the first instance of the top level. With every rsil of the divider replaced by an ideal resistor and its end capacitances (a diagnosis only), 6 of 50 runs stopped at tt and 11 of 50 at ss_cold at the same currents. All nine failing decks ran through at XSPICE's own truncation tolerance. The cause lies in the simulator's step recovery, not in a block, so no change to a block removes it, and the remaining stops stay listed.
- **Stopped runs repeated (fixed).** A run that stopped with a guessed operating point was repeated without the guess, so a stop could pass unnoticed into a figure. Only an operating point that fails with a guess is now found again without it; a transient that stops fails its bench.
- **Reduced extraction larger than estimated.** Merging the extracted amplifier's fingers gave 109 transistors, not about 84. Fifteen dummies on signal nets are written with no source area, so the kit's model computes both of their junctions itself, and a merged device with summed junctions would differ from the full extraction; they stay apart. A conversion on the reduced netlist costs about 1.3 times the schematic (24.6 to 26.5 s against 18.6 to 19.2 s at tt, hand runs), most of it in the kept RC network.
- **Runs longer than their reading.** Every search conversion ran to 3 ns after VALID rose. The code is now read from the DAC controls after the eighth decision and from the comparator output before the logic takes the ninth, 16 ns sooner, which saves about a tenth of a conversion (hand runs at tt, decided and VALID codes equal).
- **Numerics row blind to the decisions (fixed).** The row compared only the held sample. It now also compares the code with the residue after the eighth decision, which is continuous across transitions, at ten currents a corner, one sign-off run a current (the reference at 5 ps steps costs about 190 s a conversion at tt on the schematic).
- **Trim DAC couples AVDD into the summing nodes (fixed, R23).** The selected units' p+ drains in AVDD wells injected the AVDD ripple into the hv mirror diode, which copied it into both summing nodes (8.6 nA at word 64, 16 nA at 127, schematic). The bus and the dump are now held below an AVDD-referenced cascode gate, so every AVDD-well junction of the array moves with AVDD, and a mirror a side is fed through PMOS cascodes with a small drain on each hv diode. On the extracted amplifier words +-64 and +-127 carry 1.6 to 2.4 nA peak at 1 MHz (trim DAC deck, tt and ss_cold). The first layout of the new path brought word 127 back to 4.7 nA, because the array drain trunks and the array gate faced the substrate; NWell under the PMOS-only rows and AVDD shields beside the feed and gate tracks fixed it.
- **Trim settling from word 0 (fixed, R26).** From word 0 the mirror carried no current and 0 to 1 was still short after 10 us. Each mirror now carries a standing 10 nA from four array units, which cancel in the summing nodes. The trim settling bench steps the slowest changes in one transient: 4.0 us at tt and 4.6 us at ss_hot on the extracted amplifier against the 5 us that the trim procedure waits. With the word inverters in the reference row the logic lines coupled into the reference and settling took 6 us; the inverters moved to the switch row.
- **AVDD moved the trim step.** The review of the new trim path found that word 127, trimmed at 1.20 V, moved by 384 uV at the shunt at 1.08 or 1.32 V through the DIBL of the reference chain. xm_tr1 and xm_tr2 are cascoded, which brings the span from 1.08 to 1.32 V to 164 uV (trim DAC deck, tt, schematic).
- **Offset figure's bisection started too narrow.** The bisection started on +-100 uV around the toggle that the trim's searches predict, but in a clean-clone sign-off run the prediction missed by 164 uV (tt, 1.08 V, sample 1, after a four-step gain change), so the span widened tenfold and the figure took 11 sign runs instead of 3. The span is +-200 uV, four sign runs.
- **Whole check over its time with the extracted amplifier (open).** A conversion on the reduced extraction costs 24.7 s of CPU at tt and 26.7 s at ss_cold (``make benchmark``), and with eight runs at once a trim with its offset figure took 218 to 549 s in the first sign-off run of this design, so the 90 trims alone take over an hour of the 8 cores. In that run 15 trims finished in the first 15 minutes, so the whole check would have taken about two and a half hours, over CI's two. The plan's budget of 13 s a conversion rests on a looser truncation tolerance, which the plan allows only once no run stops. The runs now use a truncation tolerance of 5 (about 40 % less CPU on the schematic, 11 to 12 s a conversion at tt against 19 s), so the check finishes, at the price of more runs that stop and fail their bench (about 2 % of conversions, against a few per thousand). Both the stops and the time stay listed.

- **Bottom-plate hold drew charge out of the amplifier at turn-off (fixed).** The hold device that R25 added puts CBOT on VIN through the track. Its gate was an inverter of SAMPLEB, so it was still on when xm_on dragged CBOT down at turn-off and when xm_chg_n pulled CBOT to AVSS, and it drew charge out of VIN while the switch was still closed. The clean-clone sign-off run of the previous submission gave 1.10 mV of track error at ff_hot against 0.8 mV and 109 uV of sampling kick against 78 uV (0.36 mV and 23 uV before the hold). Its gate is now a NOR of SAMPLEN and SAMPLEB, so it turns off 3 ns before the switch opens and still turns on after SAMPLEB falls: 0.33 mV and 55 uV, with 1.52 V on the bootstrap oxide (track and bootstrap_stress benches, ff_hot, `signoff sim`, extracted amplifier). Tried first: the hold removed (0.34 mV, 62 uV, and the junction problem it mends comes back), 0.3 um wide (0.33 mV, 64 uV, 1.62 V on the oxide), xm_chg_n gated until the hold is off (0.74 mV, 88 uV), the same with a slower hold fall (1.3 to 2.2 mV), a faster hold fall (0.32 mV, 72 uV), and the gate driven from SAMPLEN alone (1.66 to 1.67 V on the oxide, over the 1.65 V limit).
- **Offset after trim over the limit at ss_cold (open).** In the sign-off run of the previous amplifier, ss_cold at 1.08 V, sample 6 gave 219.6 uV against 200 uV (187.5 uV at sample 5). In the clean-clone CI run of this design, with the 7.6 kOhm nulling resistors and operating points found without a guess, ss_cold at 1.08 V, samples 6 and 3 gave 219.6 and 207.8 uV and the other 15 at ss_cold 187.5 uV or below; in each run a fifth to two fifths of the trims stopped on a too small timestep, so the samples that give a figure are not the same. The trim's searches know each transition within one word, so the residual can reach one word (100 uV) before the amplifier's own drift from 27 C to the corner. The gain-word vernier of the plan, which would halve that residual, is not built yet.
- **Production tolerance against the reference at ss_cold (open).** With the new hold gate the numerics row gives 0.11 to 0.25 code at five of ten currents at ss_cold against 0.1 (0.09 worst at tt), and the reduced extraction differs from the full one by 0.049 code against 0.02 there. The previous design met both. A suspect, not yet traced, is the transient that the hold now leaves on VIN 3 ns before the switch opens, which a truncation tolerance of 5 may integrate differently from the reference.
- **Supply-ripple runs cut by time (fixed in the configuration).** With twelve simulations on eight cores no ripple run finished in the bench's 30 minutes, so the row got no figure. The ripple and model benches now have 90 minutes.
- **First-stage headroom at ff_hot on the extraction (open).** The loops bench of the partial sign-off run gave 49.1 mV over VDSsat on the first stage's PMOS cascodes at ff_hot, against 50 mV, on the extracted amplifier with the new trim path (62.5 to 69.6 mV at the other corners). The schematic gave 51 mV there before; the cascode bias now also feeds the trim path's cascodes, and the extraction's wiring adds to the first-stage nodes. Not yet mended (listed).
- **Rows without a figure in the partial sign-off run.** At the production truncation tolerance of 5, 31 of 90 trims, 14 of 30 drift runs, three of four gain runs, two of four ripple runs, the convert run at ss_hot and the transfer run stopped on a too small timestep. Each failed its bench, as it must; the rows are listed.
- **Guessed operating points slower than none (fixed).** The CI run of the previous submission did not finish within CI's two hours. Each whole-macro run took the state at the first time point of the run nearest in current as its operating point's guess, and that state sent Newton through failed dynamic and true gmin stepping, often into source stepping: in the clean-clone CI run of that submission a guessed conversion of the trim bench cost 33 s of ngspice CPU on average against 21 s without a guess (626 and 233 runs), and a guessed sign run 25 s against 13 s (55 s against 20 s at tt for the same words 0.3 mA away, hand run, reduced extraction). Every run now finds its operating point from the deck alone. The trim bench at tt (no mismatch, hand runs, reduced extraction) took 127 s of ngspice CPU for its seven conversions against 202 s with the guess, and 161 s in all with its four sign runs of about 8.5 s. The deck had stopped at its first time point to write the state and resumed; a first clean-clone sign-off run without that stop and resume (stopped after 55 trims, extracted amplifier) stopped 19 of its first 55 trims on a too small timestep, 8 of them within the first 20 ns. Run again with the stop and resume in place (hand runs of the failing decks), five of six of those early stops and two of three later ones passed, so the deck keeps it. In the clean-clone CI run of this design the whole check took 87 minutes on eight cores, against 131 and 148 minutes in the two runs before it, and a trim with its offset figure 121 to 243 s of ngspice CPU; 32 of the 90 trims stopped on a too small timestep, against 25 in the run with the guess (listed).
- **Ripple bench's offset word +127 point above the range (open).** The ripple bench searches the transition above the code at 851 mA at offset words +127 and -127. At ss_hot in the clean-clone CI run of this design the code there at +127 was already 511, the top of the range: the trim step is about 135 uV at the shunt at that corner, so the 120 words above the trimmed word 7 lift the code by about 81 rather than 60 (hand runs of the run's netlist, reduced extraction: code 432 at word 7 and 511 at +127 at 851.375 mA, 437 at +127 at 700 mA), and the search found no transition. The +127 point needs an input where that word leaves the code inside the range, such as 150 mA; not yet moved (listed under the supply-ripple row).
