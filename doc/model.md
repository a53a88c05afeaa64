# Model

The model (model/amavref_model.py) gives VREF over temperature, its spread over mismatch and its
noise from a few block benches, so that records too long for CI can be estimated and the circuit
can be checked against its own equations. The model bench (benches/model.py) runs at each sign-off
corner. It calibrates the chip at 27 C, runs the block benches on the same netlists, fits the
model, and compares the model's VREF with the extracted core and pair over -20 to 85 C at the code
found.

## Equations

The amplifier holds kA VA - kB VB at its input voltage Vin, where kA and kB are the two tap
fractions. With m2 and m3 the mirror ratios of branches B and VREF to branch A:

| Node | Equation |
|---|---|
| A | I1 = VA / RA + IE1, with VA = VEB1(IE1) |
| B | m2 I1 = VB / RB + IE2, with VB = VEB2(IE2) + R1 IE2 |
| Loop | kA VA - kB VB = Vin(TA, PG) |
| Output | VREF = m3 I1 R3 |

R1 therefore carries VT ln N plus the VEB difference at unequal currents, and the dividers carry
the CTAT current. RA, RB, R1 and R3 are whole numbers of one resistor unit, which the bench counts
in the extracted core (21 and 21 units in A, 20 and 20 in B, 4 in R1, 19 in R3, 7 in each
degeneration string). The unit follows R(T) = R27 (1 + tc1 dT + tc2 dT^2).

Vin is the amplifier's own offset at the code found plus PG over its DC gain and a common-mode
term, each read from the amplifier block at the core's own TA and PG. A trim code of sign s and
magnitude m moves Vin by -s (m + 1/2) LSB once CAL is low, since every code carries its half LSB.
The offset to VREF gain is about -10.6.

## Block benches

The blocks run at -20, 27 and 85 C alone. Between those temperatures every block follows a law,
so the model is compared with the circuit only at the eight temperatures of the tc sweep that no
block saw (-10, 0, 10, 20, 35, 50, 60 and 70 C).

| Block | Deck | Gives | Law in temperature |
|---|---|---|---|
| PNP groups of 1 and 8 | emitter-current sweep | VEB against ln IE, a cubic at each temperature | at each current, VEB = a + b T + c T ln T (T in kelvin), the ideal junction's form |
| Resistor sizes | one resistor of each size the strings hold | R27, tc1, tc2 of the reference unit, and each size in reference units | R(T) = R27 (1 + tc1 dT + tc2 dT^2) |
| Mirror | M1 to M3 with their degeneration, PG swept at three drain voltages | branch currents against PG, so m2, m3 and G/I | quadratic at each PG and drain |
| Amplifier, DAC, comparator, start-up | the analog top's amplifier held at the core's TA and PG, at the code found, with gate and common-mode steps and codes +16, -16, +0, -0 | Vin, gain, common-mode slope, LSB and half LSB | each quadratic |
| Amplifier noise | .noise with a source in series with TB | input noise density from 10 Hz to 1 MHz | run at the corner's temperature |

A string's length is the sum of its units' resistances in reference units, so a unit of another
size counts by its own resistance. Every block deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
so it sees the corner's models and the extracted pair. The bench fails when a block run, a reading
or the extracted netlist is missing, or when the amplifier block is off its operating point.

## Mismatch

The bench runs without mismatch, and signoff owns the seed of a run, so no sample is drawn in
SPICE. Each sigma is the kit's mismatch coefficient, read from the model files that the corner's
header includes, over the square root of the device's area:

| Term | Sigma at tt |
|---|---|
| Resistor unit (res_high_po_5p73, L = 110) | 0.082% |
| PNP saturation current, one W3p40L3p40 device | 0.216%, with the kit's XTI of 5 scaled by the same draw |
| Mirror branch, threshold of 8 fingers and degeneration string | 0.117% of the branch current |
| Amplifier input pair and loads | 0.78 mV at the input |

The model draws 1000 parts from these with a fixed seed (numpy, seed 1), trims each with its own
SAR search at 27 C as the sequencer would, and reads each part's box TC and VREF at 27 C. The
amplifier's offset draw is seen by the search and trimmed away; the divider, mirror and PNP draws
stay in VREF, because calibration ties both inputs to TA.

Left out: the PNP's current gain mismatch, the resistor heads' mismatch, the DAC ladder's mismatch,
the comparator's offset, and the drawn array's response to a sheet-resistance gradient, which the
gradient bench holds under 0.03 mV at VREF (doc/layout.md).

## Noise

Each term reaches VREF through the DC sensitivity of the core equations and then the output pole
of R3 and the 2 pF load:

- the amplifier's input noise, from its .noise block;
- 4kTR of each resistor string;
- the degeneration strings, through G/I of each mirror branch;
- shot noise of each PNP group, as a VEB noise of n VT / IE.

The mirrors' channel noise and the loop's roll-off above its crossover (about 0.2 MHz) are left out,
so above that the figures bound the terms that pass through the loop.

## Results

All figures come from the model bench in the clean-clone .ci/run at commit 71217ba.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest model - circuit difference, -20 to 85 C (mV) | 0.050 | 0.055 | 0.043 |
| VREF at 27 C, model / circuit (mV) | 599.36 / 599.41 | 600.05 / 600.08 | 598.86 / 598.90 |
| Box TC, model / circuit (ppm/C) | 20.76 / 20.79 | 23.40 / 22.91 | 19.20 / 19.19 |
| Amplifier offset at the code found (uV) and DC gain (dB) | 62.8, 71.8 | 53.0, 71.0 | 72.8, 71.3 |
| LSB and half LSB at the input (uV) | 135.2, 77.2 | 142.3, 82.2 | 128.6, 72.6 |
| LSB change from -20 to 85 C (%) | -1.3 | -2.6 | 0.0 |
| Code found by the model's search / by the chip | 0 / 0 | 0 / 0 | 0 / 0 |
| TC over 1000 draws, mean / mean + 3 sigma / worst (ppm/C) | 21.2 / 39.7 / 49.6 | 23.4 / 44.5 / 53.5 | 19.9 / 36.8 / 47.4 |
| Trimmed VREF over 1000 draws, mean - 3 sigma to mean + 3 sigma (mV) | 595.52 to 604.70 | 595.97 to 605.40 | 595.12 to 604.33 |
| Codes found over 1000 draws | -16 to +20 | -15 to +19 | -17 to +21 |
| Output noise at 10 kHz, model / .noise (uV/rtHz) | 1.058 / 1.077 | 1.033 / 1.051 | 1.092 / 1.110 |

The model follows the extracted circuit within 0.06 mV at every temperature of every corner, and
the difference is nearly flat, so most of it is a constant offset of about -0.04 mV.

The 40 calibrated samples of the same run give 595.78 to 604.06 mV at tt (mean and 3 sigma). The
model's 1000 draws give 595.52 to 604.70 mV, a 3 sigma of 4.59 mV against 4.14 mV, or 11% wider.
A sigma taken from 40 samples has a standard error of 11%, so the two agree within it. The model's
mean is 0.19 mV higher.

At 10 kHz the model's noise is 1.7% under .noise at each corner. Both give the poly resistors about
a quarter of the noise power (.noise: 0.49 to 0.50 of the density in root-sum-square, the model:
24% of the power in the dividers, R1 and R3), and the model gives the amplifier 74 to 75%. Below
1 kHz the amplifier's flicker noise rises to 9.3 uV/rtHz at 10 Hz, where .noise is not run.
