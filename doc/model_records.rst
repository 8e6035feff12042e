Model records
=============

These records run the real-number model of the chain for longer than the sign-off can afford.
The model takes its parameters from the front-end and DAC block decks at the named corner, is
trimmed by the two-point procedure without its noise, and then converts with its noise from the
seeded generator. Every figure here comes from the model, not from transistors.

Command
-------

::

    PYTHONPATH=python python3 -m kirshunt.model records --corner tt --output doc/model_records.rst

The run below was made at corner tt and took 279 s of CPU in ngspice and Icarus.

Results
-------

============================================================  ===========================================================
record                                                        result
============================================================  ===========================================================
offset word, gain word (trim of the model without its noise)  8, 20
ramp record                                                   33280 conversions, 64 a code, -20 to 1020 mA
DNL                                                           -0.311 to 0.315 LSB
INL, end-point line                                           -0.239 to 0.282 LSB
sign toggle against 500 mA                                    -52 uV at the shunt
gain error, end transitions                                   0.215 %
long spectrum                                                 65536 conversions, 5237 periods, 399.551 kHz, full scale
SINAD, ENOB                                                   47.62 dB, 7.618 bits
SFDR                                                          82.36 dB
2nd to 5th harmonic                                           -94.2, -107.8, -96.0, -95.0 dBc
sign-off record                                               4096 conversions, 331 periods, 404.053 kHz, ENOB 7.620 bits
============================================================  ===========================================================

The linearity comes from the code density of a slow ramp with the model's noise. The model's
quantiser is ideal, so its DNL and INL show only the counting error of the ramp and the noise.
Transistor linearity is not measured by these records.

Block parameters
----------------

===================  ============
model parameter      value
===================  ============
GAIN                 7.58034
OFFSET_V             -0.000752342
BANDWIDTH_HZ         1.66697e+06
NOISE_V_RMS          0.000134379
AVDD_NOMINAL         1.2
AVDD_SENSITIVITY     0.00105729
RAIL_NOMINAL         3.3
RAIL_SENSITIVITY     -4.36659e-08
OFFSET_STEP_PLUS_V   9.91047e-05
OFFSET_STEP_MINUS_V  9.91053e-05
GAIN_STEP            0.00247603
DAC_ATTENUATION      0.977561
===================  ============
