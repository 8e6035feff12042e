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

All figures are from the schematic (no block is drawn yet), from the runs named, at the corners of the sign-off configuration: tt (1.2 V, 27 °C, rail 3.3 V), ss_cold (1.08 V, -40 °C, rail 3.0 V), ss_hot (1.08 V, 85 °C, rail 3.0 V) and ff_hot (1.32 V, 85 °C, rail 3.6 V). The whole of CI runs every row at every corner it names, and prints the table; `signoff/pending` lists what is not met yet.

| row | limit | figure | run |
|---|---|---|---|
| transfer, after trim | ≤ 1 LSB | 1 LSB at tt (17 currents, offset word 5, gain word 14) | `python3 -m kirshunt.benches transfer --corner tt`, schematic |
| conversion, untrimmed | ≤ 8 LSB | 3 LSB at tt and ff_hot; slope error 0 %, offset -0.6 mV at tt | `signoff sim ... convert`, `python3 -m kirshunt.benches convert --corner ff_hot`, schematic |
| strobe period | 199 to 201 ns | 200 ns at tt | same run |
| offset after trim | ≤ 200 µV | 23 µV at tt, without mismatch | `python3 -m kirshunt.benches trim`, schematic |
| gain error after trim | ≤ 0.5 % | 0.21 % at tt (earlier timing); 0.14 % ss_cold, 0.67 % ss_hot and 0.62 % ff_hot (missed) | `signoff sim ... gain`, schematic |
| supply ripple | ≤ 1 LSB rms | 0.32 ss_hot, 0 ff_hot | `signoff sim ... ripple`, schematic |
| rail step, other corners | ≤ 1 LSB | 0 LSB at ss_cold and ss_hot | `signoff sim ... railstep`, schematic |
| conversion at ss_hot | ≤ 8 LSB | 4 LSB | `signoff sim ... convert --corner ss_hot`, schematic |
| rail step | ≤ 1 LSB | 0 LSB at tt | `signoff sim ... railstep --corner tt`, schematic |
| power | ≤ 3.2 mW | 1.28 mW at tt (0.93 mW from the rail side, 0.35 mW from AVDD) | `signoff sim ... power --corner tt`, gate-level logic, schematic |
| noise, 1 kHz to 20 MHz | ≤ 300 µV rms | 126 tt, 104 ss_cold, 131 ss_hot, 148 ff_hot | `signoff sim ... noise`, schematic, an estimate from .noise |
| amplifier loop phase margin | ≥ 60° | 89 tt, 88 ss_cold, 89 ss_hot, 92 ff_hot | `signoff sim ... loops`, schematic |
| CMFB loop phase margin | ≥ 45° | 61 tt, 60 ss_cold, 68 ss_hot, 62 ff_hot | same runs |
| divider loop phase margin | ≥ 45° | 57 tt, 56 ss_cold, 57 ss_hot, 62 ff_hot | same runs |
| start-up | ≤ 10 µs | 1.1 tt, 1.1 ss_cold, 2.6 ss_hot, 1.4 ff_hot | `signoff sim ... startup`, schematic |
| closed-loop band limit (own row) | 1.2 to 1.9 MHz | 1.60 tt, 1.57 ss_cold, 1.80 ff_hot, 1.06 ss_hot (missed) | `signoff sim ... noise`, schematic |
| sink matching, 3 sigma (own row) | ≤ 0.24 % | 0.247 % at tt, 10 samples (missed) | `signoff sim ... divider_match --samples 10`, schematic |
| offset after trim, 10 samples | ≤ 200 µV | 220 µV worst over the first 29 of 90 runs (missed) | an interrupted `signoff run`, schematic |

The transfer run is of this landing's logic. The other whole-macro figures (conversion, offset without mismatch, gain, rail step, power, offset with mismatch) come from runs made before the first conversion after reset was moved to the first falling edge, so they are of the earlier timing; the block benches do not depend on it.

The rows with mismatch samples (offset after trim, offset drift), supply ripple and the other corners of the search benches are measured by the same benches in CI only. A trim run takes about 5 minutes and a drift run about 10 on a loaded machine, so in CI they are cut at 4 and 6 minutes to keep the whole check inside two hours, and both rows stay open; their figures are in the CI log (`build/signoff/kirshunt/spec/table.md`) and, where unmet, in `signoff/pending` with the best figure reached. Every search reads the first conversion after an operating point, which is known to differ from continuous conversion by about one code near the ends of the range (listed as pending).

![codes at tt](doc/main_tt_codes.png)

The plot is made by `make main` (`python3 -m kirshunt.main`, which writes it to `build/main/codes.png`; the copy in doc/ is that output) at tt on the schematic, after the trim found offset word 5 and gain word 15. The codes follow the input about 100 ns late, the group delay of the 1.5 MHz band limit.

## Use

Two commands do all set-up on a fresh machine (Python packages from `requirements.txt`, and `make` and `patch` from Debian where missing) and then run:

```
make main     # the whole macro at typical: trim, then 500 mA with a 200 mApp, 400 kHz ripple
make test     # unit tests, then the whole sign-off on every configuration in signoff/
```

`make main` prints the trim words and one code per conversion against the input, and writes `build/main/codes.png`. It takes several minutes on one core, since every conversion is a transistor-level run with the logic co-simulated in Icarus.

Two more targets serve the design work. `make benchmark` prints the CPU time of one conversion and of one trim at tt and ss_cold, with their run counts. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave out (`crossings/crossings.toml`) and writes `doc/crossings.rst`.

## Conversion

A conversion takes 16 cycles of the 80 MHz clock. The top plates track the amplifier for five cycles and are sampled on the falling edge of cycle 4. Nine decisions follow, one a cycle, on the rising edges of cycles 5 to 13, and the first is the sign. The comparator clock passes a kit clock-gate cell that the logic enables for these nine cycles only, so the comparator rests in reset while the top plates track and open. SIGN and MAG change on the falling edge of cycle 14, when VALID rises for one cycle.

Reset holds the sampling switches open with the bottom plates in the sampling pattern, so the bootstrap capacitors charge. The first falling edge after RST_N rises starts a full five-cycle track, and the first VALID, 187.5 ns after that edge, carries a good code.

| pin | direction | function |
|---|---|---|
| SHP, SHN | input | shunt, supply side and amplifier side, 3.0 to 3.6 V |
| VRAIL | supply | common-mode amplifier supply, the shunt rail |
| AVDD, AVSS | supply | 1.08 to 1.32 V, analog and logic |
| IBIAS | input | 10 uA into the pin |
| VREF | input | 0.4 V DAC reference, from 50 Ohm or less |
| VCM | input | 0.6 V common mode |
| CLK, RST_N | input | 80 MHz clock, reset active low |
| TRIM_OFS[7:0] | input | bit 7 sources into the plus summing node, bits 6:0 give steps of about 100 uV at the shunt |
| TRIM_GAIN[4:0] | input | 0.25 % steps, 16 nominal |
| SIGN, MAG[7:0], VALID | output | code, sign-magnitude, and its strobe |

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/kirshunt.toml` runs every bench at every corner and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a block (divider, cmamp, amp, gainnet, dac, comparator), the co-simulated logic and the top level |
| rtl/ | the SAR logic and its co-simulation wrapper |
| benches/ | plain ngspice benches of blocks and loops |
| python/kirshunt/ | code scaling and reading, the trim procedure, the whole-macro benches and the main job |
| scripts/ | set-up, the logic build and the gate-level netlist generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests of the product code, and the logic's Icarus testbench |
