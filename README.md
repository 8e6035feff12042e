# kirshunt

kirshunt is a hard macro on IHP SG13G2 that senses a radio power amplifier's supply current through an external 100 mΩ shunt on a 3.0 to 3.6 V rail. It gives a signed 9-bit code at 5 MS/s from an 80 MHz clock, one code per 2 mA (200 µV at the shunt). The code spans -12 to 1012 mA, toggles its sign at 500 mA and saturates outside. Offset and gain are trimmed by two pin words, found by a two-point procedure at 150 and 850 mA.

The front end moves the shunt voltage down to a 0.6 V common mode with an active rsil divider, amplifies it about 7.8 times with a fully differential Miller amplifier and centres it so that 500 mA reads zero. A differential SAR converter with a top-plate-sampled cap_cmim DAC digitises the result. The offset of the whole chain is cancelled by paired current sources at the amplifier input, sourcing into one summing node and sinking from the other, steered by the offset word. This is the technique that sets the design apart. The gain word switches segments of the feedback resistor.

## Block diagram

```
 VRAIL ──────────────┬───────────────┐
                  ┌──┴────┐ SINKG    │
        VCM ──────┤ cmamp ├─────┐    │                 TRIM_GAIN[4:0]
                  └──┬─┬──┘     │    │              ┌────────────────┐
 SHP ──R_big─────────┴─┼─ SUMP ─┼────┼──┬───────────┤ gainnet R_f‖C_f├──┐
 SHN ──R_big───────────┴─ SUMN ─┼────┼──┤           └────────────────┘  │
       R_c  (SUMP to AVSS)    sinks (divider)   amp (Miller, CMFB,      │
       R_c' (SUMN to VCM)                       offset trim DAC) ─ OUTP/OUTN
                                    TRIM_OFS[7:0]          │
                                              dac (top-plate sampling, split MSB)
                                                           │ TOPP/TOPN
                                          comparator ── SAR logic ── SIGN MAG[7:0] VALID
```

## Results

The figures come from the clean-clone CI run of this design (`make test` on commit 2d981df, 87 minutes on eight cores), which runs `signoff run` on every configuration. The corners are tt (1.2 V, 27 °C, rail 3.3 V), ss_cold (1.08 V, -40 °C, 3.0 V), ss_hot (1.08 V, 85 °C, 3.0 V) and ff_hot (1.32 V, 85 °C, 3.6 V). The amplifier is drawn, and every row simulates its reduced extraction; the divider, common-mode amplifier, gain network, DAC and comparator are schematics with estimated wire loads. Model figures come from the real-number model. A run that stops on a too small timestep fails its bench and gives no figure. `signoff/pending` lists what is not met or not measured.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| offset after trim, 10 samples at 1.08, 1.2, 1.32 V | ≤ 200 µV | 162.5 µV worst of 19 (10 stopped, 1 over 12 conversions) | 219.6 µV (missed, samples 6 and 3 at 1.08 V) worst of 17 (13 stopped) | (ss_cold run) | 134.0 µV worst of 19 (9 stopped, 2 over 12 conversions) | CI run, extracted |
| offset drift, 10 samples | ≤ 4 mV | 0.4 mV worst of 4 (6 stopped) | 1.4 mV worst of 7 (3 stopped) | (ss_cold run) | 0.8 mV worst of 4 (4 stopped, 2 over 12 conversions) | CI run, extracted |
| gain error after trim | ≤ 0.5 % | 0.28 % | stopped | stopped | trim over its 12 conversions | CI run, extracted |
| conversion, untrimmed | ≤ 8 LSB | stopped | stopped | 5 | 5 | CI run, extracted |
| strobe period | 199 to 201 ns | stopped | stopped | 200 | 200 | CI run, extracted |
| transfer after trim | ≤ 1 LSB | 1 |  |  |  | CI run, extracted |
| supply ripple | ≤ 1 LSB rms | stopped | stopped | no transition above code 511 at offset word +127 (bench fault, listed) | trim over its 12 conversions | CI run, extracted |
| rail step | ≤ 1 LSB | 0 | stopped | 0 | stopped | CI run, extracted |
| power | ≤ 3.2 mW | 1.32 |  |  |  | CI run, extracted |
| noise, estimate from .noise | ≤ 300 µV rms | 134 | 110 | 139 | 158 | CI run, extracted |
| closed-loop band limit (own row) | 1.2 to 1.9 MHz | 1.67 | 1.62 | 1.09 (missed) | 1.89 | CI run, extracted |
| amplifier loop phase margin, worst of 0, 500, 1000 mA | ≥ 60° | 62.6 | 62.1 | 65.4 | 64.8 | CI run, extracted |
| the same on the reduced extraction (own row) | ≥ 61° | 62.6 | 62.1 | 65.4 | 64.8 | CI run, extracted |
| CMFB loop phase margin | ≥ 45° | 53.2 | 54.2 | 60.3 | 54.2 | CI run, extracted |
| divider loop phase margin | ≥ 45° | 62.5 | 61.8 | 62.1 | 65.0 | CI run, extracted |
| loop gain at 100 Hz (own row) | ≥ 60 dB | 68.0 | 66.3 | 61.1 | 65.2 | CI run, extracted |
| first-stage headroom (own row) | ≥ 50 mV | 68.3 | 62.5 | 69.6 | 49.1 (missed) | CI run, extracted |
| start-up from the later supply at 90 % | ≤ 10 µs | 1.77 | 1.59 | 3.45 | 1.81 | CI run, extracted |
| valid code after power-up, offset word 0 (own row) | ≤ 3.5 µs | 0.70 | 1.12 | 1.27 | 0.67 | CI run, extracted |
| valid code after power-up, offset words 0 and ±127 (own row) | ≤ 20 µs | 16.2 | 19.4 | 17.7 | 12.9 | CI run, extracted |
| track settling (own row) | ≤ 0.8 mV | 0.32 | 0.28 | 0.44 | 0.40 | CI run, extracted |
| sampling kick (own row) | ≤ 78 µV | 39.8 | 29.1 | 35.8 | 59.6 | CI run, extracted |
| steady state (own row) | ≤ 0.1 code | stopped | 0.034 | 0.022 | 0.001 | CI run, extracted |
| numerics against the reference (own row) | ≤ 0.1 code | 0.086 | 0.26 (missed) |  |  | CI run, extracted |
| reduced against full extraction (own row) | ≤ 0.02 code | 0.002 | 0.055 (missed) |  |  | CI run, extracted |
| bootstrap gate to source or drain (own row) | ≤ 1.65 V |  |  |  | 1.52 | CI run, schematic DAC |
| trim settling (own row) | ≤ 5 µs | 4.01 | 3.41 | 4.62 | 4.52 | CI run, extracted |
| back-end ripple (own row) | ≤ 0.25 LSB rms | 0 | 0 | 0 | 0 | CI run, schematic back end |
| model against transistors | ≤ 1 LSB | 0.24 | stopped | 0.08 | 0.08 | CI run, model and extracted |
| model ENOB (stretch) | ≥ 6.5 bits | 7.62 | 7.85 | 7.52 | 7.42 | CI run, model |
| logic bench and reset test | 0 | 0 and 0 |  |  |  | CI run, RTL in Icarus |
| OpenROAD flow: violations, setup and hold slack slow/fast | 0, ≥ 0 ns | 0; 1.50, 2.12, 0.44, 0.18 ns |  |  |  | CI run, flow bench |

At tt with mismatch (10 samples, schematic, hand run of this design's trim path) the trim DAC's worst DNL is −0.63 step against −1 and its step 2.29 to 2.82 nA. The offset figures come from runs at a truncation tolerance of 5, which the numerics row holds to its reference at tt but not at ss_cold on this design. The three planted faults of `signoff/kirshunt.toml` (feedback capacitors undersized, gain switches undersized, split MSB on the wrong side) were caught in that run. The phase margins on the full extraction, from hand runs of the loops deck with it in place of the reduced one, are 61.8, 61.2, 64.5 and 64.1° at tt, ss_cold, ss_hot and ff_hot, with 16.5 to 22.9 dB of gain margin. The datasheet is `doc/datasheet.rst`.

![amplifier layout](doc/amp_layout.png)

The amplifier core is 167.7 × 336.4 µm, drawn by `make layout` (`layout/amp.py`); the picture is made from its GDS by `scripts/layout_png.py`. The whole-macro rows simulate its reduced extraction: `make extract` runs `signoff extract` and `scripts/reduce_extracted.py`, which merges parallel fingers into one device with its finger count, drops only the devices whose terminals all sit on the supplies and keeps every capacitor and resistor (521 transistors to 122). The `reduction` bench holds it to the full extraction.

![codes at tt](doc/main_tt_codes.png)

The plot is from `make main` (`python3 -m kirshunt.main`, which writes `build/main/codes.png`) on the previous release's design, at tt on the schematic with trim words 7 and 18. The codes follow the input about 100 ns late, the group delay of the 1.5 MHz band limit. On this design, with the extracted amplifier, `make main` at XSPICE's own truncation tolerance trimmed to words 8 and 19 and followed the input the same way, but its run at the production tolerance stopped on a too small timestep, so the picture is not yet replaced.

## Use

Two commands do all set-up on a fresh machine (Python packages from `requirements.txt`, and `make` and `patch` from Debian where missing) and then run:

```
make main     # the whole macro at typical: trim, then 500 mA with a 200 mApp, 400 kHz ripple
make test     # unit tests, then the whole sign-off on every configuration in signoff/
```

`make main` prints the trim words and one code per conversion against the input, and writes `build/main/codes.png`. It takes several minutes on one core, since every conversion is a transistor-level run with the logic co-simulated in Icarus.

Two more targets serve the design work. `make benchmark` prints the CPU time, time points and Newton iterations of one conversion and of one trim at tt and ss_cold, with their run counts. On this machine, for this design with the amplifier's reduced extraction, it gave:

| corner | one conversion from an operating point without a guess | one trim at 27 C and 3.3 V |
|---|---|---|
| tt | 24.7 s, 2,303 time points, 8,422 Newton iterations | 226.3 s, 6 runs |
| ss_cold | 26.7 s, 2,425 time points, 9,044 Newton iterations | 238.3 s, 7 runs |

These are at XSPICE's own truncation tolerance, before the bootstrap hold and the change of the production tolerance to 5, which cut a conversion on the schematic from about 19 s to 11 to 12 s.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave out (`crossings/crossings.toml`) and writes `doc/crossings.rst`. Its last run was on the design before the extracted amplifier and the changes of this release (schematic, 49 minutes on one core); it met every row of the seven benches at the four crossings except the band limit at both crossings of the passives against the transistors (1.09 and 2.81 MHz). It has not been run on this design.

## Simulation cost

The plan's budget (its section on the simulation budget) counts 13 s a conversion and 110 s a trim with its offset figure, for about 41 minutes of the whole check on 8 cores. On this design a trim with its offset figure costs 121 to 243 s of ngspice CPU (170 s on average; the CI run named under Results, extracted amplifier), because the extracted amplifier costs about 1.3 times the schematic. Every whole-macro run finds its operating point without a guess, which costs less than one taken from an earlier run's state (Design failures). The whole check took 87 minutes on eight cores in that run. The table is made by `scripts/cpu_table.py` from the folders of the CI run named under Results (ngspice CPU where a bench prints it, the numerics bench's reference included; wall time otherwise and where a run stopped before printing it).

| bench | runs | s each | s in all | measured as |
|---|---|---|---|---|
| trim | 90 | 146 | 13098 | CPU/wall |
| numerics | 20 | 268 | 5367 | CPU |
| drift | 30 | 164 | 4922 | CPU/wall |
| startup_hazards | 4 | 623 | 2492 | wall |
| model | 4 | 579 | 2316 | CPU |
| track | 4 | 513 | 2053 | wall |
| ripple | 4 | 434 | 1735 | wall |
| gain | 4 | 249 | 994 | CPU/wall |
| trimdac | 10 | 97 | 971 | wall |
| loops | 4 | 229 | 916 | wall |
| backend_ripple | 4 | 221 | 882 | wall |
| first_valid | 6 | 129 | 776 | wall |
| startup | 4 | 166 | 664 | wall |
| railstep | 4 | 121 | 485 | CPU/wall |
| steady | 4 | 111 | 445 | CPU/wall |
| convert | 4 | 101 | 402 | CPU/wall |
| power | 1 | 397 | 397 | wall |
| transfer | 1 | 370 | 370 | CPU |
| reduction | 2 | 86 | 172 | CPU |
| flow | 1 | 148 | 148 | wall |
| trim_settling | 4 | 27 | 108 | wall |
| bootstrap_stress | 1 | 96 | 96 | wall |
| noise | 4 | 6 | 23 | wall |
| logic | 1 | 6 | 6 | wall |
| dac_match | 10 | 0 | 5 | wall |
| divider_match | 10 | 0 | 3 | wall |
| switches | 4 | 0 | 1 | wall |
| all | 239 | | 39848 | |

## Conversion

A conversion takes 16 cycles of the 80 MHz clock. The top plates track the amplifier for five cycles and are sampled on the falling edge of cycle 4. Nine decisions follow, one a cycle, on the rising edges of cycles 5 to 13, and the first is the sign. The comparator clock passes a kit clock-gate cell that the logic enables for these nine cycles only, so the comparator rests in reset while the top plates track and open. SIGN and MAG change on the falling edge of cycle 14, when VALID rises for one cycle.

Reset holds the sampling switches open with the bottom plates in the sampling pattern, so the bootstrap capacitors charge. The first falling edge after RST_N rises starts a full five-cycle track, and the first VALID, 187.5 ns after that edge, carries a good code. This holds only once the front end has settled after power-up: the first valid code comes up to 20 µs after the later of AVDD and the rail reaches 90 %, because the trim array's gate starts at AVDD and is pulled to its operating point by 100 nA (19.4 µs at ss_cold with offset word +127 or −127, the worst of the `startup` bench, `signoff sim`, reduced extraction; 19.5 µs on the full extraction, hand run), and up to 3.5 µs at offset word 0. Codes converted sooner are not valid, whenever RST_N is released.

The trim words are static pins. After a change of TRIM_OFS the trim current needs up to 5 µs to settle to 0.05 code (the `trim_settling` bench, 4.6 µs worst on the extracted amplifier at ss_hot), so the trim procedure reads no code sooner than 5 µs after it changes a word. This holds only once the trim array's gate has settled, so a trim begins no sooner than 20 µs after the later of AVDD and the rail reaches 90 %.

| pin | direction | function |
|---|---|---|
| SHP, SHN | input | shunt, supply side and amplifier side, 3.0 to 3.6 V |
| VRAIL | supply | common-mode amplifier supply, the shunt rail |
| AVDD, AVSS | supply | 1.08 to 1.32 V, analog and logic |
| IBIAS | input | 10 uA into the pin |
| VREF | input | 0.4 V DAC reference, from 50 Ohm or less |
| VCM | input | 0.6 V common mode |
| CLK | input | 80 MHz clock |
| RST_N | input | reset, active low, released by a register on the rising edge of CLK |
| TRIM_OFS[7:0] | input | bit 7 sources into the plus summing node, bits 6:0 give steps of about 100 uV at the shunt |
| TRIM_GAIN[4:0] | input | 0.25 % steps, 16 nominal |
| SIGN, MAG[7:0], VALID | output | code, sign-magnitude, and its strobe |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/kirshunt.toml` (and `signoff/amp.toml` for the drawn amplifier) runs every check and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

The figures of this release were made with these versions:

| tool | version |
|---|---|
| IHP SG13G2 kit | changelog head "Unreleased, 2024-10-14" (the kit records no commit) |
| ngspice | 45 |
| Icarus Verilog | 13.0 |
| Yosys | 0.69 |
| OpenROAD | 26Q2 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| signoff | 1.6c |

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a block (divider, cmamp, amp, gainnet, dac, comparator), the co-simulated logic and the top level |
| rtl/ | the SAR logic and its co-simulation wrapper |
| model/ | the real-number model of the chain and its run with the SAR logic |
| flow/ | the stock OpenROAD flow's configuration and constraints for the SAR logic |
| benches/ | plain ngspice benches of blocks and loops |
| python/kirshunt/ | code scaling and reading, the trim procedure, the whole-macro benches, the model, logic and flow benches and the main job |
| scripts/ | set-up, the logic build, the gate-level netlist generator, the reduction of the extracted amplifier, the CPU table, results table and datasheet plots of a sign-off run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and model records |
| tests/ | unit tests of the product code, the logic's Icarus testbenches, test inputs (cases/) and planted faults (faults/) |
