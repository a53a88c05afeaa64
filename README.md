# Amavref

Amavref is a 600 mV current-mode bandgap reference for the receiver of a SKY130 radio
transceiver. It runs from 1.4 to 1.95 V over -20 to 85 C, biases the receiver's ADC and
synthesizer, and cancels its own error-amplifier offset at every power-up with a 6-bit SAR trim.

The core sums a CTAT and a PTAT current into one res_high_po resistor through lvt PMOS mirrors with
poly source degeneration, the Banba and Leung divider-tap family ("Design of a sub-1-volt bandgap
voltage reference source integrated in CMOS technology", Carrillo Castellanos, 2006, section 1.3.2).
An error amplifier holds the two divider taps equal. After reset a SystemVerilog sequencer holds the
mirror gates on a capacitor, ties both amplifier inputs to one tap, and decides one trim bit per
clock cycle from a StrongARM comparator. While the gates are held, a small tracker keeps the
amplifier's output at their level, so the loop closes again without a kick, and it holds the second
stage's gate where the closed loop holds the first-stage output X2. For each decision X2 and a
matched capacitor are equalized to that gate and the comparator reads X2 against the capacitor, so
the search nulls the offset the closed loop sees. The code then stays static. The VREF pin sits
behind a 1 MOhm and 20 pF low-pass outside the loop, which rejects supply ripple and noise above the
loop's bandwidth. The filter is bypassed from power-up until 16 clock cycles after the search, so
the step to the trimmed level is not filtered, and DONE rises only once the filter is in, so the
clock may stop at DONE. The pin is held low while the core starts, after any loss of supply too, so
VREF rises without overshoot. The core and the
amplifier's input pair are drawn (doc/layout.md), and every bench simulates their extracted
netlists.

```
                     PG (mirror gates)
        +-----------+      +----------------------------------------------+      +--------------+
 VDD -->| startup   |----->| core: M1 M2 M3 degenerated mirror, Q1 (x1)  |----->| output: RC,  |--> VREF
        +-----------+      | Q2 (x8), R1, dividers on A and B, R3         | core | bypass, hold |    (2 pF load)
                           +----------------------------------------------+      +--------------+
                                                                                        ^ FILTER
                 OUT  [S_hold]  ^ PG              | TA, TB (taps at VEB/2)
        +------------------+----+                 v
        | amp: PMOS lvt pair, NMOS mirror load, Miller stage, cal switches |
        +------------------------------------------------------------------+
             ^ DAC current into X1/X2          | X1, X2 (first-stage outputs)
        +-----------+                    +------------+
        | trim DAC  |                    | comparator |  preamp, StrongARM, SR latch, ready
        +-----------+                    +------------+
             ^ SIGN, MAG[4:0]                  | CMP
        +--------------------------------------------------+
        | sequencer (SystemVerilog SAR)  CAL STROBE FILTER |<-- CLK (1 MHz), RST_N
        +--------------------------------------------------+--> DONE
```

## Results

All figures below come from one run of `.ci/run` (which runs `signoff run` on every configuration
in signoff/) in a clean clone on 2026-12-26, at commit 366d78a. The datasheet (doc/datasheet.md)
takes its table and curves from the same run. The drawn leaves amavref_core and amavref_pair ended
in SIGNOFF PASS. The main configuration ended in SIGNOFF OPEN, and every planted fault was caught.
Two project rows over 40 mismatch samples miss and stand in signoff/pending with their figures: the
trim step in 3 of its slow_cold samples (with three attempts in the design notes), and the kick of
VDD - PG on leaving calibration in one tt sample. Every row of the specification is met,
lowv_calibrated among them, at the three corners of the sign-off and at fast transistors with
high-value resistors and capacitors at 1.95 V, -20 and 85 C. The core and the amplifier's input
pair are simulated from their extracted layouts (capacitance only) in every bench. The other blocks
(start-up, output cell, trim DAC, comparator, the rest of the amplifier and the sequencer's
buffers) are schematics with junction areas and estimated wire loads. signoff marks a row "met"
when every block of its bench is extracted and "met on the schematic" when some are still
schematics. Mismatch rows use 40 fixed-seed samples. The model row, the stretch row tc_mismatch and
the codes to spare come from the model bench, and the logic rows from the Icarus testbench and the
OpenROAD flow. The rows after the locked ones are the project's own (signoff/amavref.toml).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref after calibration, typical corner | at least 594, at most 606 | 599.61 | mV | tt | 599.61 | 599.61 | met on the schematic |
| Vref after calibration, every corner | at least 588, at most 612 | 597.91 | mV | fast_hot | 597.91 | 600.09 | met on the schematic |
| Vref after calibration, 40 mismatch runs, 1.8 V, 27 C, mean and 3 sigma | at least 588, at most 612 | 604.68 | mV | tt, 3sigma of 40 samples | 595.69 | 604.68 | met on the schematic |
| Vref before calibration (reset held, code 0), 40 mismatch runs, mean and 3 sigma | no limit | 573.17 | mV | tt, 3sigma of 40 samples | 573.17 | 624.2 | measured on the schematic (stretch) |
| Temperature coefficient, box method, -20 to 85 C, code found at 27 C (extracted core) | at most 60 | 22.813 | ppm/C | slow_cold | 19.049 | 22.813 | met |
| Temperature coefficient across mismatch runs (model) | at most 80 | 44.519 | ppm/C | slow_cold | 36.465 | 44.519 | met (stretch) |
| Start-up and calibration at 1.4 V, slow, -20 C, every one of 40 mismatch runs | at least 1 | 1 |  | slow_cold sample 1 | 1 | 1 | met on the schematic |
| Vref at 1.4 V against its own value at 1.8 V, slow, -20 C, 40 mismatch runs | at most 1 | 0.24178 | % | slow_cold sample 23 | 0.00096126 | 0.24178 | met on the schematic |
| PSRR at 1 kHz (extracted core) | at least 40 | 56.66 | dB | slow_cold | 56.66 | 68.825 | met |
| Supply current after calibration | at most 40 | 27.063 | uA | tt | 27.063 | 27.063 | met on the schematic |
| Supply ramp start to Vref within 0.5% with calibration done | at most 150 | 90.008 | us | slow_cold | 90.006 | 90.008 | met on the schematic |
| Output noise at 10 kHz, estimated from .noise with the code held | at most 1 | 0.69512 | uV/rtHz | fast_hot | 0.47695 | 0.69512 | met (stretch) |
| Phase margin of the reference loop, code held | at least 45 | 61.738 | deg | fast_hot | 61.738 | 70.359 | met |
| Gain margin of the reference loop, code held | at least 10 | 13.145 | dB | fast_hot | 13.145 | 14.751 | met |
| The core and its amplifier start from zero on a 10 us supply ramp, reset held | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the circuit, Vref from -20 to 85 C, largest difference | at most 0.5 | 0.052946 | mV | fast_hot | 0.040298 | 0.052946 | met |
| SAR sequencer, self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer through the stock OpenROAD flow, routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 95.258 | ns | tt | 95.258 | 95.258 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1136 | ns | tt | 0.1136 | 0.1136 | met |
| Change of the amplifier offset at code +3 from the calibration's decisions (59 to 73 us) to 150 us | at most 0.2 | 0.092688 | LSB | fast_passives_high_hot | 0.018033 | 0.092688 | met on the schematic |
| The same after a 100 ns supply ramp, from the decisions (49 to 63 us) to 150 us | at most 0.2 | 0.17964 | LSB | fast_passives_high_hot | 0.043293 | 0.17964 | met on the schematic |
| Highest VREF on a 100 ns power-up ramp | at most 630 | 600.2 | mV | slow_cold | 597.98 | 600.2 | met on the schematic |
| The analog top starts on the supply ramp with the code held at +31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The analog top starts on the supply ramp with the code held at -31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Core current with the code held at +31 and at -31 against code 0, the lower, read as the level of the core's output node (M3's current into R3, no DC load) against the code-0 instance's, 95 to 100 us | at least 90 | 94.211 | % | slow_cold | 94.211 | 94.683 | met on the schematic |
| Peak-to-peak of the amplifier tail's gate drive VDD - BP from DONE to the end of the calibration run | at most 0.1 | 0.040388 | mV | fast_passives_high_hot | 0.0055908 | 0.040388 | met on the schematic |
| Amplifier offset left after trim, nominal part | at most 0.12 | 0.046118 | mV | fast_passives_high_cold | 0.038202 | 0.046118 | met on the schematic |
| Change of the trim step from -20 to 85 C against its value at 27 C, codes +16 and -16 held | at most 5 | 1.1214 | % | slow_cold | 0.12766 | 1.1214 | met |
| Temperature coefficient, box method, -20 to 85 C, code held at +16 and -16, the worse | at most 60 | 23.744 | ppm/C | slow_cold | 20.579 | 23.744 | met |
| DC line sensitivity of VREF from 1.4 to 1.95 V at the code found, code 0 and codes +31 and -31, the worst | at most 4 | 2.7773 | mV/V | fast_passives_high_cold | 2.1331 | 2.7773 | met |
| PSRR at 1 kHz with the code held at +31 and -31, the worse | at least 40 | 47.535 | dB | slow_cold | 47.535 | 54.621 | met |
| Largest excursion of VDD - PG outside the span from its held value before CAL falls to its settled value at the end of the run, up to 2.5 us after CAL falls | at most 2 | 0.89916 | mV | fast_hot | 0.32924 | 0.89916 | met on the schematic |
| Largest excursion of VDD - PG beyond the span from its held to its settled value on leaving calibration, 40 mismatch runs | at most 2 | 2.6504 | mV | tt sample 32 | 0.098633 | 2.6504 | missed on the schematic |
| Largest change of VDD - PG while CAL is high | at most 1 | 0.32618 | mV | fast_hot | 0.13066 | 0.32618 | met on the schematic |
| Largest change of VDD - PG while CAL is high, 40 mismatch runs | at most 1 | 0.16314 | mV | tt sample 15 | 0.10416 | 0.16314 | met on the schematic |
| Largest change of VREF at 27 C under a 1%/mm sheet-resistance gradient along x or y, code 0 held (extracted core) | at most 0.2 | 0.037112 | mV | tt | 0.022469 | 0.037112 | met |
| Largest change of the -20 to 85 C chord slope of VREF under the same gradients, code 0 held (extracted core) | at most 1 | 0.054046 | ppm/C | tt | 0.051651 | 0.054046 | met |
| Lowest PSRR from 10 Hz to 10 MHz at the code found and at codes +31 and -31 | at least 20 | 28.73 | dB | tt | 28.73 | 29.27 | met |
| Largest VREF excursion on a 100 mV supply step with 1 us edges, up and down, after the chip's own calibration with the clock stopped at DONE | at most 6 | 2.8018 | mV | slow_cold | 2.5782 | 2.8018 | met |
| Supply ramp start to Vref within 0.5% with calibration done, 40 mismatch runs | at most 150 | 90.007 | us | tt sample 24 | 90.006 | 90.007 | met on the schematic |
| Highest VREF on the 10 us power-up ramp | at most 630 | 600.2 | mV | slow_cold | 597.98 | 600.2 | met on the schematic |
| Highest VREF on the 10 us power-up ramp, 40 mismatch runs | at most 630 | 614.81 | mV | tt sample 17 | 597.63 | 614.81 | met on the schematic |
| Highest VREF from a 3 us dropout of VDD after DONE through a fresh 10 us ramp and the second calibration | at most 612 | 601.59 | mV | fast_passives_high_cold | 598.27 | 601.59 | met on the schematic |
| Size of the change of the code found between the calibrations before and after the dropout | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Amplifier offset left after trim, 40 mismatch runs at the typical corner | at most 0.12 | 0.080563 | mV | tt sample 39 | 0.0017629 | 0.080563 | met on the schematic |
| Amplifier offset left after trim, 40 mismatch runs at the fast corner, 1.95 V and 85 C | at most 0.12 | 0.093515 | mV | fast_hot sample 36 | 0.00050355 | 0.093515 | met on the schematic |
| Amplifier offset left after trim at 1.4 V, slow, -20 C, 40 mismatch runs | at most 0.12 | 0.10222 | mV | slow_cold sample 23 | 0.0026787 | 0.10222 | met on the schematic |
| Amplifier offset left after trim of the same parts at 1.8 V, slow, -20 C, 40 mismatch runs | at most 0.12 | 0.10842 | mV | slow_cold sample 36 | 0.0037799 | 0.10842 | met on the schematic |
| Largest step of the trim between neighbouring codes at the amplifier input | at most 0.13 | 0.1199 | mV | slow_cold | 0.11209 | 0.1199 | met |
| Largest step of the trim between neighbouring codes at the amplifier input, 40 mismatch runs | at most 0.13 | 0.13877 | mV | slow_cold sample 1 | 0.10899 | 0.13877 | missed |
| Decision error of the calibration at the amplifier input, the comparator's offset and hysteresis over the integrate gain | at most 0.03 | 0.0045871 | mV | slow_cold | 0.00024634 | 0.0045871 | met |
| Offset seen in calibration against the closed-loop offset, at the amplifier input | at most 0.015 | 0.0076163 | mV | slow_cold | 0.00024634 | 0.0076163 | met |
| Codes to spare at the end of the offset code over the model's 1000 parts, each trimmed by the model's search | at least 1 | 2 |  | fast_hot | 2 | 5 | met |
| Amplifier offset left after trim from a 100 ns supply ramp | at most 0.12 | 0.046118 | mV | fast_passives_high_cold | 0.038199 | 0.046118 | met on the schematic |
| VSD - VDSAT of the comparator preamplifier's tails at the operating point with the code held | at least 50 | 119.79 | mV | slow_cold | 119.79 | 119.79 | met |
| VSD - VDSAT of the amplifier's input pair at the operating point with the code held | at least 50 | 219.45 | mV | fast_hot | 219.45 | 219.45 | met |

The miss, trim_step_max_mismatch: the largest step between neighbouring codes at the amplifier
input reaches 0.139 mV in slow_cold sample 26 and exceeds 0.13 mV in 5 of the 40 samples, while the
nominal part's is 0.120 mV. The step is the DAC's current over gm1, and gm1 follows the amplifier's
tail current from part to part; a smaller step would leave the offset code too short for the
model's parts at fast_hot (design notes, Trim budget). Every part still ends its search within the
0.12 mV of the offset-left rows, 0.105 mV at most.

The drawn leaves have configurations of their own:

| Configuration | DRC | LVS | Row | Figure |
|---|---|---|---|---|
| amavref_core | no violation | 147 devices and 6 ports match | VREF of the analog top at code 0, extracted core | 597.66 to 599.21 mV (588 to 612) |
| amavref_core | | | wiring in series with R1, R3, TA and TB (layout estimate) | 1.46, 2.91, 2.57 and 0.86 Ohm (5 at most) |
| amavref_pair | no violation | 8 devices and 6 ports match | amplifier offset at the taps, code 0, extracted pair | 0.056 to 0.080 mV (-0.1 to 0.1) |

The drawn core covers 134,955 um² (428 by 316 um), the pair 3,684 um², and the routed sequencer
8,100 um² (a 90 by 90 um die).

The same run printed these figures of the benches (nominal sample at each corner):

| Figure | tt | slow_cold | fast_hot | fast_passives_high_cold | fast_passives_high_hot |
|---|---|---|---|---|---|
| Vref after calibration (mV) | 599.61 | 599.96 | 597.91 | 600.09 | 598.08 |
| Code found | 0 | 0 | 0 | 0 | 0 |
| Amplifier offset left after trim (mV) | 0.043 | 0.041 | 0.038 | 0.046 | 0.042 |
| Supply current after calibration (uA) | 27.1 | 21.1 | 34.2 | 23.9 | 25.2 |
| Ramp start to settled and done (us) | 90.01 | 90.01 | 90.01 | 90.01 | 90.01 |
| Highest VREF on the power-up ramp (mV) | 599.8 | 600.2 | 598.0 | 600.1 | 598.1 |
| Amplifier tail gate drive VDD - BP after DONE, peak to peak (mV) | 0.0056 | 0.0062 | 0.0080 | 0.0138 | 0.0404 |
| Trim step at the amplifier input, mean / largest (mV) | 0.102 / 0.114 | 0.108 / 0.120 | 0.097 / 0.112 | 0.103 / 0.113 | 0.102 / 0.120 |
| Decision error / offset seen in calibration against the closed loop (mV) | 0.0002 / -0.0002 | 0.0046 / 0.0076 | 0.0025 / -0.0057 | 0.0029 / 0.0070 | 0.0028 / 0.0054 |
| Integrate gain in calibration | 40.2 | 33.5 | 46.2 | 35.8 | 32.0 |
| 100 ns ramp: offset left (mV) / highest VREF (mV) | 0.043 / 599.8 | 0.041 / 600.2 | 0.038 / 598.0 | 0.046 / 600.1 | 0.042 / 598.1 |
| 3 us dropout: highest VREF on the re-ramp (mV), codes before / after | 599.8, 0 / 0 | 600.2, 0 / 0 | 598.4, 0 / 0 | 601.6, 0 / 0 | 598.3, 0 / 0 |
| Settling with the code held at +31 / -31 (us) | 36.1 / 32.6 | 42.2 / 38.0 | 32.5 / 29.2 | 41.0 / 36.8 | 42.7 / 36.9 |
| Core current at code +31 / -31 against code 0 (%) | 106.3 / 94.5 | 106.7 / 94.2 | 106.1 / 94.7 | 106.3 / 94.5 | 106.4 / 94.4 |
| PG kick beyond the trim's move / trim's move / change while CAL is high (mV) | 0.62 / -0.07 / 0.13 | 0.33 / -0.12 / 0.14 | 0.90 / 0.02 / 0.33 | 0.45 / 0.65 / 0.21 | 0.75 / 0.04 / 0.31 |
| Box TC at the code found (ppm/C) | 20.7 | 22.8 | 19.0 | 19.6 | 19.6 |
| Trim step per LSB at VREF (mV), -20 / 27 / 85 C | 1.105 / 1.104 / 1.104 | 1.167 / 1.159 / 1.154 | 1.048 / 1.053 / 1.058 | 1.106 / 1.111 / 1.115 | 1.106 / 1.111 / 1.115 |
| PSRR at 1 kHz, code found / +31 / -31 (dB) | 66.8 / 53.7 / 55.8 | 56.7 / 47.5 / 58.6 | 68.8 / 53.9 / 56.2 | 64.5 / 53.7 / 55.6 | 63.9 / 54.6 / 56.4 |
| Lowest PSRR from 10 Hz to 10 MHz, code found / +31 / -31 (dB) | 28.8 / 28.7 / 28.8 | 29.6 / 29.3 / 29.6 | 28.9 / 28.9 / 28.8 | 29.2 / 29.0 / 29.2 | 29.3 / 29.1 / 29.3 |
| Frequency of the lowest PSRR (kHz) | 224 | 141 | 355 | 158 | 141 |
| 100 mV supply step, clock stopped at DONE, VREF up / down (mV), back within 0.1% (us) | +2.66 / -2.76, 4.5 | +2.80 / -2.68, 5.7 | +2.49 / -2.58, 3.6 | +2.65 / -2.76, 5.8 | +2.66 / -2.75, 6.2 |
| DC line sensitivity, code found / +31 / -31 (mV/V) | 0.12 / 2.33 / 1.58 | 0.29 / 2.59 / 1.46 | 0.18 / 2.49 / 1.67 | 0.40 / 2.78 / 1.62 | 0.20 / 2.13 / 1.47 |
| Output resistance at VREF, 10 Hz (kOhm) | 1118 | 1209 | 1016 | 1285 | 1356 |
| Phase margin, code found / +31 / -31 (deg) | 65.9 / 67.1 / 64.0 | 72.5 / 73.4 / 70.4 | 63.5 / 64.7 / 61.7 | 69.6 / 70.7 / 67.8 | 68.9 / 70.1 / 67.2 |
| Gain margin, code found / +31 / -31 (dB) | 14.17 / 14.49 / 13.73 | 13.87 / 14.36 / 13.57 | 13.51 / 13.74 / 13.14 | 15.23 / 15.51 / 14.75 | 14.89 / 15.11 / 14.48 |
| Loop unity gain (MHz) and DC loop gain (dB), code found | 0.25, 70.4 | 0.21, 68.5 | 0.32, 69.1 | 0.20, 70.1 | 0.19, 68.7 |
| Output noise at 10 kHz (uV/rtHz) | 0.590 | 0.503 | 0.695 | 0.477 | 0.544 |
| Noise power shares at 10 kHz: amplifier load / core resistors / input pair | 0.59 / 0.24 / 0.11 | 0.60 / 0.23 / 0.11 | 0.58 / 0.24 / 0.12 | 0.58 / 0.24 / 0.11 | 0.56 / 0.26 / 0.13 |
| VSD - VDSAT, comparator preamplifier tails / input pair (mV) | 515 / 366 | 120 / 443 | 601 / 219 | 603 / 420 | 632 / 229 |
| Amplifier bias branch current once started (uA) | 0.256 | 0.207 | 0.333 | 0.201 | 0.245 |
| Gradient of 1%/mm: largest VREF change (mV) / chord change (ppm/C) | 0.037 / 0.054 | 0.022 / 0.053 | 0.022 / 0.052 | 0.022 / 0.053 | 0.022 / 0.053 |
| Model against circuit at the 8 unfitted temperatures / at -20, 27 and 85 C (mV) | 0.047 / 0.045 | 0.042 / 0.046 | 0.053 / 0.043 | 0.040 / 0.045 | 0.040 / 0.045 |
| Model's TC over 1000 draws, mean + 3 sigma / worst (ppm/C) | 39.8 / 49.6 | 44.5 / 53.3 | 36.5 / 47.0 | 39.5 / 49.6 | 39.5 / 49.6 |
| Model's trimmed VREF over 1000 draws, mean and 3 sigma (mV) | 595.55 to 604.66 | 596.16 to 605.25 | 595.21 to 604.25 | 595.54 to 604.62 | 595.54 to 604.62 |
| Model's codes over 1000 draws, codes to spare | -22 to 27, 4 | -21 to 26, 5 | -23 to 29, 2 | -21 to 27, 4 | -21 to 27, 4 |
| Model's output noise at 10 kHz (uV/rtHz) | 0.579 | 0.494 | 0.684 | 0.464 | 0.535 |

Across the 40 tt samples the code found spans -12 to +14, VREF peaks at 597.6 to 614.8 mV on the
ramp, and the ramp start to settled and done takes 90.01 us in every sample. The offset left after
trim is at most 0.081 mV over the 40 tt samples, 0.094 mV over the 40 fast_hot samples, and 0.102
and 0.108 mV over the 40 slow_cold samples at 1.4 and 1.8 V (doc/plots/offset_left.png). The kick
of VDD - PG beyond the trim's move is at most 1.90 mV over the 40 tt samples but one, which reaches
2.65 mV. The sequencer's testbench ran 14,124 checks with no failure and no unknown output, with an
LSB of 99.6 uV and a half LSB of 57.1 uV from the model's DAC-step block. The flow routed the
sequencer with no violation, and its worst slacks with the 5% derate are 95.3 ns for setup (slow
corner) and 0.114 ns for hold (fast corner). The longest analysis times, taken while up to eight
simulations shared the machine's eight cores, were 61.9 s for a calibrate transient (fast_hot
sample 19), 91.9 s for the startup transient, 74.1 s for the dropout transient, 81.4 s for the psrr
bench at fast_passives_high_cold and 86.3 s for a lowv transient (slow_cold sample 39). The whole
.ci/run took 30 minutes 57 seconds. The crossings of the ranges are in doc/design_notes.md.

## Getting started

Two commands do all the set-up in a fresh clone. The first builds the sequencer and the layout and
runs the calibration testbench at the typical corner, the second runs the tests:

```
make calibrate          # CORNER=slow_cold or SAMPLES=40 to change the run
make test
```

`signoff` is a required tool. It runs every bench at the typical, slow and fast corners and at
fast transistors with high-value resistors and capacitors at 1.95 V, -20 and 85 C, with
fixed-seed mismatch where a row asks for it, and holds each figure to the specification
(`make signoff`, or `signoff run signoff/amavref.toml`). The drawn core and pair have their own
configurations (signoff/amavref_core.toml and signoff/amavref_pair.toml) with DRC, LVS and one row
each. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending, which also holds every part not built yet.

Other targets:

| Target | Does |
|---|---|
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, timed at the slow and fast corners |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and process ranges, outside CI |
| `make bias-crossings` | the amplifier's bias start-up alone at every process, passive, supply and temperature corner on both ramps, outside CI (`PULLUP_SCALE=4` for its margin) |
| `make pictures` | the layout pictures of the core and pair in doc/ |
| `make sequencer-picture` | the routed sequencer's picture, after `make flow` |
| `make datasheet RUN_LABEL=...` | the datasheet's table and curves from the sign-off run in build/signoff/amavref |

The other tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic (the kit's device
generators), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, KLayout (pictures
only), Python 3 with NumPy, gdstk, Matplotlib and pytest, and the SKY130 PDK under `$PDK_ROOT`.
`.ci/run` installs what is missing from the package registries and runs the whole check.

## Model

A Python model of VREF over temperature, its spread and its noise (model/amavref_model.py,
doc/model.md) is fitted at each corner from block benches of the PNP groups, one resistor unit, the
mirrors, the amplifier with its DAC, and the amplifier's noise. The model bench then compares it with
the extracted core and pair over -20 to 85 C at the code found (row model_agreement). The same
bench draws 1000 mismatch parts, trims each with the model's own SAR search, and prints their TC
(the stretch row tc_mismatch), their trimmed spread and the output noise from 10 Hz to 1 MHz.

## Sequencer

rtl/amavref_seq.sv runs the power-up search. Its testbench (rtl/tb/amavref_seq_tb.sv, run by
benches/sar_bench.py) wraps it in a model of the trim loop, whose LSB and half LSB come from the
model's DAC-step block at tt. It sweeps the amplifier offset from -36 to +36 LSB in eighths of an
LSB, adds comparators stuck at 0 and at 1, and checks the order of CAL, STROBE and the code at
every edge, the final code, its half LSB, FILTER and DONE after it. The sequencer waits 48 cycles
after reset, so the trim DAC and the amplifier's bias have settled whatever the supply ramp, and
each trial code is held for two cycles, of which the second decision is read, and DONE rises half
a cycle after FILTER, about 80 cycles after reset. A reset test asserts RST_N at 88 clock edges,
each at 8 points of the cycle, and counts every unknown or undriven output from the first reset
on. The stock OpenROAD flow (flow/, benches/sar_flow.py) places and routes the sequencer on
sky130hd with the slow (ss, 1.40 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, a 1 MHz clock and
a 5% derate, and times each corner in a session of its own.

## Planted faults

Each is a patch in tests/faults/ that signoff applies to a copy and that must fail the row named.

| Fault | Slip | Must fail |
|---|---|---|
| startup_pulldown_on_sense | the start-up pull-down driven from SENSE, as if the inverter were forgotten | startup (amavref) |
| dac_msb_inverted | the DAC's MSB switches driven from the wrong phase of MAG4; the model's fitted LSB falls from 99.6 to 3.5 uV (tests/test_model_fault.py) | vref_typical (amavref) |
| divider_wrong_string | one B divider unit wired into the A string in the layout | LVS (amavref_core) |
| cmp_registered_late | CMP registered one cycle late in the sequencer | logic_bench (amavref) |
| bypass_gate_on_filter | the output filter's bypass NMOS gated from FILTER instead of its inverse, so the bypass never opens | psrr_min (amavref) |
| store_cap_on_vdd | the output cell's store capacitor on VDD instead of VSS, so the power-up timer keeps its charge through a dropout | dropout_peak (amavref) |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V |
| VREF | out | 600 mV, into 2 pF and a MOS gate, no DC load |
| CLK | in | 1 MHz bench clock |
| RST_N | in | active low, released at the end of the supply ramp |
| DONE | out | high once the reference is final: trim code static and output filter in; CLK may stop |

## Files

| Folder | Holds |
|---|---|
| cells/ | one SPICE subcircuit per block |
| rtl/ | the sequencer, its co-simulation wrapper and its testbench (tb/) |
| benches/ | ngspice decks, the chip testbench, the held-code command benches and the measurement scripts |
| layout/ | the gdstk script that draws the core and the pair, and the Magic script for its unit devices |
| model/ | the Python model of VREF, its spread and its noise |
| flow/ | the OpenROAD configuration, constraints and run script of the sequencer |
| signoff/ | the configurations, the locked limits copy and the pending list |
| scripts/ | gm/ID table generator, kit corner headers, crossing runs, bias start-up sweep, CPU report, datasheet table and plots |
| tests/ | unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet and its plots, gm/ID tables, design review, design notes, model and layout notes, pictures |
