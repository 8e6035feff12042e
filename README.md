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

«RESULTS_INTRO»

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
«RESULTS_TABLE»

«MISMATCH_LINE»

![amplifier layout](doc/amp_layout.png)

The amplifier core is 167.7 × 324.9 µm, drawn by `make layout` (`layout/amp.py`); the picture is made from its GDS by `scripts/layout_png.py`. The whole-macro rows simulate its reduced extraction: `make extract` runs `signoff extract` and `scripts/reduce_extracted.py`, which merges parallel fingers into one device with its finger count, drops only the devices whose terminals all sit on the supplies and keeps every capacitor and resistor (521 transistors to 122). The `reduction` bench holds it to the full extraction.

![codes at tt](doc/main_tt_codes.png)

«MAIN_PLOT»

## Use

Two commands do all set-up on a fresh machine (Python packages from `requirements.txt`, and `make` and `patch` from Debian where missing) and then run:

```
make main     # the whole macro at typical: trim, then 500 mA with a 200 mApp, 400 kHz ripple
make test     # unit tests, then the whole sign-off on every configuration in signoff/
```

`make main` prints the trim words and one code per conversion against the input, and writes `build/main/codes.png`. It takes several minutes on one core, since every conversion is a transistor-level run with the logic co-simulated in Icarus.

Two more targets serve the design work. `make benchmark` prints the CPU time, time points and Newton iterations of one conversion and of one trim at tt and ss_cold, with their run counts. On this machine, for this design with the amplifier's reduced extraction, it gave:

«BENCHMARK_TABLE»

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges that the sign-off corners leave out (`crossings/crossings.toml`) and writes `doc/crossings.rst`. Its last run was on the design before the extracted amplifier and the changes of this release (schematic, 49 minutes on one core); it met every row of the seven benches at the four crossings except the band limit at both crossings of the passives against the transistors (1.09 and 2.81 MHz). It has not been run on this design.

## Simulation cost

«CPU_INTRO»

«CPU_TABLE»

## Conversion

A conversion takes 16 cycles of the 80 MHz clock. The top plates track the amplifier for five cycles and are sampled on the falling edge of cycle 4. Nine decisions follow, one a cycle, on the rising edges of cycles 5 to 13, and the first is the sign. The comparator clock passes a kit clock-gate cell that the logic enables for these nine cycles only, so the comparator rests in reset while the top plates track and open. SIGN and MAG change on the falling edge of cycle 14, when VALID rises for one cycle.

Reset holds the sampling switches open with the bottom plates in the sampling pattern, so the bootstrap capacitors charge. The first falling edge after RST_N rises starts a full five-cycle track, and the first VALID, 187.5 ns after that edge, carries a good code.

The trim words are static pins. After a change of TRIM_OFS the trim current needs up to 5 µs to settle to 0.05 code (the `trim_settling` bench, 4.6 µs worst on the extracted amplifier at ss_hot), so the trim procedure reads no code sooner than 5 µs after it changes a word.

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

The figures of this release were made with these versions:

| tool | version |
|---|---|
| IHP SG13G2 kit | changelog head "Unreleased, 2024-10-14" (the kit records no commit) |
| ngspice | 45 |
| Icarus Verilog | 13.0 |
| Yosys | 0.69 |
| Magic | 8.3.629 |
| KLayout | 0.30.8 |
| signoff | 1.6c |

## Layout of the repository

| folder | content |
|---|---|
| spice/ | one subcircuit a block (divider, cmamp, amp, gainnet, dac, comparator), the co-simulated logic and the top level |
| rtl/ | the SAR logic and its co-simulation wrapper |
| benches/ | plain ngspice benches of blocks and loops |
| python/kirshunt/ | code scaling and reading, the trim procedure, the whole-macro benches and the main job |
| scripts/ | set-up, the logic build, the gate-level netlist generator, the reduction of the extracted amplifier and the CPU table of a sign-off run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests of the product code, and the logic's Icarus testbench |
