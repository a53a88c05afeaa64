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

Each term reaches the core's output through the DC sensitivity of the core equations, and the
VREF pin through the output block:

- the amplifier's input noise, from its .noise block;
- 4kTR of each resistor string;
- the degeneration strings, through G/I of each mirror branch;
- shot noise of each PNP group, as a VEB noise of n VT / IE.

The output block runs the output cell with its filter in, fed by a current into the core's node
over the core's own R3 string and the pin's load. Its AC run gives the shaping from the core's node
to the pin (R3 and the filter, a pole near 7 kHz), and its .noise run the output cell's own noise
at the pin, which the model adds as a term of its own.

The mirrors' channel noise and the loop's roll-off above its crossover (about 0.2 MHz) are left out,
so above that the figures bound the terms that pass through the loop.

## Results

All figures come from the model bench in the clean-clone .ci/run at commit e7b6537.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Largest model - circuit difference at the 8 temperatures no block saw (mV) | 0.046 | 0.041 | 0.034 |
| The same at -20, 27 and 85 C, where the blocks ran (mV) | 0.042 | 0.046 | 0.043 |
| VREF at 27 C, model / circuit (mV) | 599.36 / 599.40 | 600.05 / 600.07 | 598.86 / 598.91 |
| Box TC, model / circuit (ppm/C) | 20.76 / 20.84 | 23.33 / 22.97 | 19.28 / 19.24 |
| Amplifier offset at the code found (uV) and DC gain (dB) | 62.8, 71.8 | 53.0, 71.0 | 72.2, 72.4 |
| LSB and half LSB at the input (uV) | 135.2, 77.2 | 142.3, 82.2 | 128.6, 72.6 |
| LSB change from -20 to 85 C (%) | -1.3 | -2.6 | 0.0 |
| Code found by the model's search / by the chip | 0 / 0 | 0 / 0 | 0 / 0 |
| TC over 1000 draws, mean / mean + 3 sigma / worst (ppm/C) | 21.2 / 39.7 / 49.7 | 23.3 / 44.4 / 53.4 | 20.0 / 36.8 / 47.5 |
| Trimmed VREF over 1000 draws, mean - 3 sigma to mean + 3 sigma (mV) | 595.52 to 604.70 | 595.97 to 605.40 | 595.13 to 604.34 |
| Codes found over 1000 draws | -16 to +20 | -15 to +19 | -17 to +21 |
| Output noise at 10 kHz, model / .noise (uV/rtHz) | 0.576 / 0.586 | 0.491 / 0.500 | 0.681 / 0.692 |

The model follows the extracted circuit within 0.05 mV at every temperature of every corner, as
closely at the temperatures no block saw as at those the blocks ran at, so the laws in temperature
add nothing visible to the small constant offset the model has.

The 40 calibrated samples of the same run give 595.37 to 604.73 mV at tt (mean and 3 sigma), against
the model's 595.52 to 604.70 mV over 1000 draws.

At 10 kHz the model's noise is 1.7% under .noise at each corner. The output cell adds 1.4 to 1.5%
of the noise power of its own, and the model gives the amplifier 73 to 74% of it.
