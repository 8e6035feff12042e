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

Every figure below is from the schematic and from one `signoff run` of this design in a clean clone (the whole of `make test`, 5780 s on 8 cores), at the corners tt (1.2 V, 27 °C, rail 3.3 V), ss_cold (1.08 V, -40 °C, 3.0 V), ss_hot (1.08 V, 85 °C, 3.0 V) and ff_hot (1.32 V, 85 °C, 3.6 V). The two offset rows set their own temperatures and rails (trim at 27 °C and 3.3 V), so their ss_cold column stands for the ss process. The amplifier is drawn (layout/amp.py, figure below); its DRC, LVS and open-loop gain row (84.5 to 88 dB on the extracted amplifier) pass in `signoff/amp.toml`, but the macro's rows still simulate its schematic. Whole-macro runs start from the state that continuous conversion leaves before a track. Nine of about 2,220 whole-macro runs stopped once on a too small timestep and were repeated by the bench; the sign-off tool voids such runs, so the two offset rows are not signed off although every figure meets its limit. `signoff/pending` lists what is not met or not signed off.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| offset after trim, 10 samples at 1.08, 1.2, 1.32 V (5 of 90 runs voided) | ≤ 200 µV | 122 µV worst | 141 µV worst | (same run as ss_cold) | 103 µV worst |
| offset drift, 10 samples (3 of 30 runs voided) | ≤ 4 mV | 1.6 mV worst | 1.8 mV worst | (same run as ss_cold) | 1.6 mV worst |
| gain error after trim | ≤ 0.5 % | 0.03 % | 0.28 % | 0.39 % | 0.13 % |
| conversion, untrimmed | ≤ 8 LSB | 5 | 6 | 5 | 5 |
| strobe period | 199 to 201 ns | 200 | 200 | 200 | 200 |
| transfer after trim (tt only) | ≤ 1 LSB | 0 | | | |
| supply ripple | ≤ 1 LSB rms | 0 | 0.63 | 0.32 | 0 |
| rail step | ≤ 1 LSB | 0 | 0 | 0 | 0 |
| power | ≤ 3.2 mW | 1.32 | | | |
| noise, estimate from .noise | ≤ 300 µV rms | 134 | 109 | 139 | 158 |
| amplifier loop phase margin | ≥ 60° | 64.9 | 65.2 | 67.6 | 66.5 |
| CMFB loop phase margin | ≥ 45° | 53.6 | 56.0 | 58.2 | 52.0 |
| divider loop phase margin | ≥ 45° | 62.4 | 61.8 | 62.1 | 65.0 |
| start-up | ≤ 10 µs | 1.78 | 1.60 | 3.45 | 1.79 |
| loop gain at 100 Hz (own row) | ≥ 60 dB | 68.5 | 69.1 | 65.7 | 65.4 |
| first-stage headroom (own row) | ≥ 50 mV | 66 | 61 | 68 | 51 |
| closed-loop band limit (own row) | 1.2 to 1.9 MHz | 1.66 | 1.62 | 1.09 (missed) | 1.89 |
| steady state, first against third conversion (own row) | ≤ 0.1 code | 0.001 | 0.06 | 0.002 | 0.001 |
| numerics against a reference at reltol 1e-4 and 5 ps steps (own row) | ≤ 0.1 code | 0.018 | 0.006 | | |
| track settling (own row) | ≤ 0.8 mV | 0.28 | 0.21 | 0.32 | 0.36 |
| sampling kick (own row) | ≤ 78 µV | 27 | 24 | 44 | 23 |
| first code after power-up (own row) | 0 LSB | 0 | 0 | | |

At tt with mismatch (10 samples): sink ratio 0.23 % 3σ against 0.24 %, trim DAC DNL −0.63 step worst against −1, σ of the split-MSB ratio 0.046 % against 0.14 %.

![amplifier layout](doc/amp_layout.png)

The amplifier layout is 167.8 × 268.4 µm, drawn by `make layout` (`layout/amp.py`); the picture is made from its GDS by `scripts/layout_png.py`.

![codes at tt](doc/main_tt_codes.png)

The plot is made by `make main` (`python3 -m kirshunt.main`, which writes it to `build/main/codes.png`; the copy in doc/ is that output of this design) at tt on the schematic, after the trim found offset word 7 and gain word 18 in six conversions. The codes follow the input about 100 ns late, the group delay of the 1.5 MHz band limit, and the run took about 9 minutes on one core.

## Use

Two commands do all set-up on a fresh machine (Python packages from `requirements.txt`, and `make` and `patch` from Debian where missing) and then run:

```
make main     # the whole macro at typical: trim, then 500 mA with a 200 mApp, 400 kHz ripple
make test     # unit tests, then the whole sign-off on every configuration in signoff/
```

`make main` prints the trim words and one code per conversion against the input, and writes `build/main/codes.png`. It takes several minutes on one core, since every conversion is a transistor-level run with the logic co-simulated in Icarus.

Two more targets serve the design work. `make benchmark` prints the CPU time of one conversion and of one trim at tt and ss_cold, with their run counts. On this machine, for this design on the schematic, it gave:

| corner | one conversion from an operating point without a guess | one trim at 27 C and 3.3 V |
|---|---|---|
| tt | 24.7 s, 1 run | 119.8 s, 6 conversions |
| ss_cold | 25.6 s, 1 run | 134.7 s, 6 conversions |
 `make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave out (`crossings/crossings.toml`) and writes `doc/crossings.rst`. Its run on this design (schematic, 49 minutes on one core) meets every row of the seven benches at the four crossings except the band limit at both crossings of the passives against the transistors (1.09 and 2.81 MHz).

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

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run signoff/kirshunt.toml` (and `signoff/amp.toml` for the drawn amplifier) runs every check and prints a verdict on its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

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
