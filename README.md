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
in signoff/) in a clean clone on 2026-12-26, at commit e7b6537. The datasheet (doc/datasheet.md)
takes its table and curves from the same run. The drawn leaves amavref_core and amavref_pair ended
in SIGNOFF PASS. The main configuration ended in SIGNOFF OPEN: two rows missed in one mismatch
sample each and stand in signoff/pending with their figures and causes, and every planted fault
was caught. The core and the amplifier's input pair are simulated from their extracted layouts
(capacitance only) in every bench. The other blocks (start-up, output cell, trim DAC, comparator,
the rest of the amplifier and the sequencer's buffers) are schematics with junction areas and
estimated wire loads. signoff marks a row "met" when every block of its bench is extracted and "met
on the schematic" when some are still schematics. Mismatch rows use 40 fixed-seed samples. The
model row and the stretch row tc_mismatch come from the model bench, and the logic rows from the
Icarus testbench and the OpenROAD flow. The rows after the locked ones are the project's own
(signoff/amavref.toml).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref after calibration, typical corner | at least 594, at most 606 | 599.41 | mV | tt | 599.41 | 599.41 | met on the schematic |
| Vref after calibration, every corner | at least 588, at most 612 | 597.71 | mV | fast_hot | 597.71 | 599.74 | met on the schematic |
| Vref after calibration, 40 mismatch runs, 1.8 V, 27 C, mean and 3 sigma | at least 588, at most 612 | 604.73 | mV | tt, 3sigma of 40 samples | 595.37 | 604.73 | met on the schematic |
| Vref before calibration (reset held, code 0), 40 mismatch runs, mean and 3 sigma | no limit | 578.32 | mV | tt, 3sigma of 40 samples | 578.32 | 623.76 | measured on the schematic (stretch) |
| Temperature coefficient, box method, -20 to 85 C, code found at 27 C (extracted core) | at most 60 | 23.118 | ppm/C | slow_cold | 19.244 | 23.118 | met |
| Temperature coefficient across mismatch runs (model) | at most 80 | 44.374 | ppm/C | slow_cold | 36.828 | 44.374 | met (stretch) |
| Start-up and calibration at 1.4 V, slow, -20 C, every one of 40 mismatch runs | at least 1 | 0 |  | slow_cold sample 9 | 0 | 1 | missed on the schematic |
| Vref at 1.4 V against its own value at 1.8 V, slow, -20 C, 40 mismatch runs | at most 1 | 0.36588 | % | slow_cold sample 33 | 0.00041399 | 0.36588 | met on the schematic |
| PSRR at 1 kHz (extracted core) | at least 40 | 56.883 | dB | slow_cold | 56.883 | 69.363 | met |
| Supply current after calibration | at most 40 | 27.408 | uA | tt | 27.408 | 27.408 | met on the schematic |
| Supply ramp start to Vref within 0.5% with calibration done | at most 150 | 52.008 | us | slow_cold | 52.006 | 52.008 | met on the schematic |
| Output noise at 10 kHz, estimated from .noise with the code held | at most 1 | 0.6922 | uV/rtHz | fast_hot | 0.4998 | 0.6922 | met (stretch) |
| Phase margin of the reference loop, code held | at least 45 | 62.173 | deg | fast_hot | 62.173 | 70.988 | met |
| Gain margin of the reference loop, code held | at least 10 | 13.269 | dB | slow_cold | 13.269 | 14.631 | met |
| The core and its amplifier start from zero on a 10 us supply ramp, reset held | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the circuit, Vref from -20 to 85 C, largest difference | at most 0.5 | 0.045512 | mV | tt | 0.034276 | 0.045512 | met |
| SAR sequencer, self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer through the stock OpenROAD flow, routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 95.816 | ns | tt | 95.816 | 95.816 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1251 | ns | tt | 0.1251 | 0.1251 | met |
| Change of the amplifier offset at code +3 from the calibration's decisions (43 to 51 us) to 150 us | at most 0.2 | 0.034869 | LSB | slow_cold | 0.00029838 | 0.034869 | met on the schematic |
| The analog top starts on the supply ramp with the code held at +31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The analog top starts on the supply ramp with the code held at -31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Change of the trim step from -20 to 85 C against its value at 27 C, codes +16 and -16 held | at most 5 | 1.9204 | % | fast_hot | 0.60436 | 1.9204 | met |
| Temperature coefficient, box method, -20 to 85 C, code held at +16 and -16, the worse | at most 60 | 23.532 | ppm/C | fast_hot | 22.633 | 23.532 | met |
| DC line sensitivity of VREF from 1.4 to 1.95 V at the code found, code 0 and codes +31 and -31, the worst | at most 4 | 3.6542 | mV/V | slow_cold | 3.2733 | 3.6542 | met |
| PSRR at 1 kHz with the code held at +31 and -31, the worse | at least 40 | 45.132 | dB | slow_cold | 45.132 | 51.009 | met |
| Largest change of VDD - PG from just before CAL falls to 2.5 us after it | at most 10 | 0.98143 | mV | fast_hot | 0.45078 | 0.98143 | met on the schematic |
| Largest change of VDD - PG on leaving calibration, 40 mismatch runs | at most 10 | 12.107 | mV | tt sample 9 | 0.70833 | 12.107 | missed on the schematic |
| Largest change of VDD - PG while CAL is high | at most 1 | 0.32495 | mV | fast_hot | 0.13312 | 0.32495 | met on the schematic |
| Largest change of VDD - PG while CAL is high, 40 mismatch runs | at most 1 | 0.14801 | mV | tt sample 26 | 0.11135 | 0.14801 | met on the schematic |
| Largest change of VREF at 27 C under a 1%/mm sheet-resistance gradient along x or y, code 0 held (extracted core) | at most 0.2 | 0.022499 | mV | slow_cold | 0.022476 | 0.022499 | met |
| Largest change of the -20 to 85 C chord slope of VREF under the same gradients, code 0 held (extracted core) | at most 1 | 0.054045 | ppm/C | tt | 0.051686 | 0.054045 | met |
| Lowest PSRR from 10 Hz to 10 MHz at the code found and at codes +31 and -31 | at least 20 | 28.854 | dB | tt | 28.854 | 29.362 | met |
| Largest VREF excursion on a 100 mV supply step with 1 us edges, up and down, code held | at most 6 | 2.7216 | mV | slow_cold | 2.5342 | 2.7216 | met |
| Supply ramp start to Vref within 0.5% with calibration done, 40 mismatch runs | at most 150 | 57.663 | us | tt sample 9 | 52.006 | 57.663 | met on the schematic |
| Highest VREF on the 10 us power-up ramp | at most 630 | 599.96 | mV | slow_cold | 597.77 | 599.96 | met on the schematic |
| Highest VREF on the 10 us power-up ramp, 40 mismatch runs | at most 630 | 621.01 | mV | tt sample 9 | 596.96 | 621.01 | met on the schematic |
| Amplifier offset left after trim, 40 mismatch runs at the fast corner, 1.95 V and 85 C | at most 1 | 0.82235 | LSB | fast_hot sample 1 | 0.0013638 | 0.82235 | met on the schematic |
| VSD - VDSAT of the comparator preamplifier's tails at the operating point with the code held | at least 50 | 117.57 | mV | slow_cold | 117.57 | 117.57 | met |
| VSD - VDSAT of the amplifier's input pair at the operating point with the code held | at least 50 | 218.84 | mV | fast_hot | 218.84 | 218.84 | met |

The two misses:

- lowv_calibrated. At 1.4 V, slow_cold sample 9 calibrates to code -11 with -0.150026 mV left,
  26 nV beyond the LSB of 0.15 mV that the row allows, while the same part ends at -12 with
  -0.071 mV at 1.8 V. The search's last decision is off by about 0.08 mV at the input, the
  comparator's residual offset over an integrate gain of 26 to 30 (design notes, Integrate gain,
  four attempts). Every sample starts, and VREF at 1.4 V stays within 0.26% of its value at 1.8 V.
- pg_kick_mismatch. tt sample 9 finds code -13, and VDD - PG moves by 12.1 mV on leaving
  calibration. Nearly all of it is the loop's move to the trimmed point, about 0.9 mV per code
  through the degenerated mirrors, so the row as written cannot hold for a code beyond +-11. The
  kick itself is about 0.45 mV.

The drawn leaves have configurations of their own:

| Configuration | DRC | LVS | Row | Figure |
|---|---|---|---|---|
| amavref_core | no violation | 147 devices and 6 ports match | VREF of the analog top at code 0, extracted core | 597.70 to 599.26 mV (588 to 612) |
| amavref_core | | | wiring in series with R1, R3, TA and TB (layout estimate) | 1.46, 2.91, 2.57 and 0.86 Ohm (5 at most) |
| amavref_pair | no violation | 8 devices and 6 ports match | amplifier offset at the taps, code 0, extracted pair | 0.057 to 0.069 mV (-0.1 to 0.1) |

The drawn core covers 134,955 um² (428 by 316 um), the pair 3,684 um², and the routed sequencer
8,100 um² (a 90 by 90 um die with 206 instances, 28 of them flops).

The same run printed these figures of the benches (nominal sample at each corner):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Vref after calibration (mV) | 599.41 | 599.74 | 597.71 |
| Code found | 0 | 0 | 0 |
| Amplifier offset left after trim (mV) | 0.062 | 0.061 | 0.057 |
| Supply current after calibration (uA) | 27.4 | 21.3 | 34.8 |
| Ramp start to settled and done (us) | 52.01 | 52.01 | 52.01 |
| Highest VREF on the power-up ramp (mV) | 599.6 | 600.0 | 597.8 |
| Settling with the code held at +31 / -31, FILTER at 67.5 us (us) | 27.5 / 22.7 | 33.9 / 26.6 | 21.7 / 20.3 |
| Change of VDD - PG on leaving calibration / while CAL is high (mV) | 0.68 / 0.13 | 0.45 / 0.14 | 0.98 / 0.32 |
| Box TC at the code found (ppm/C) | 20.6 | 23.1 | 19.2 |
| Trim step per LSB at VREF (mV), -20 / 27 / 85 C | 1.494 / 1.498 / 1.503 | 1.586 / 1.576 / 1.574 | 1.411 / 1.425 / 1.439 |
| PSRR at 1 kHz, code found / +31 / -31 (dB) | 67.2 / 50.7 / 53.6 | 56.9 / 45.1 / 55.1 | 69.4 / 51.0 / 53.8 |
| Lowest PSRR from 10 Hz to 10 MHz, code found / +31 / -31 (dB) | 29.0 / 28.9 / 29.0 | 29.8 / 29.4 / 29.9 | 29.1 / 29.0 / 29.0 |
| Frequency of the lowest PSRR (kHz) | 224 | 141 | 355 |
| 100 mV supply step, VREF up / down (mV), back within 0.1% (us) | +2.59 / -2.71, 4.5 | +2.72 / -2.63, 5.8 | +2.43 / -2.53, 3.6 |
| DC line sensitivity, code found / +31 / -31 (mV/V) | 0.11 / 3.27 / 2.17 | 0.26 / 3.65 / 2.14 | 0.16 / 3.44 / 2.28 |
| Output resistance at VREF, 10 Hz (kOhm) | 1118 | 1209 | 1016 |
| Phase margin, code found / +31 / -31 (deg) | 66.7 / 68.2 / 64.3 | 73.6 / 74.7 / 71.0 | 64.3 / 65.9 / 62.2 |
| Gain margin, code found / +31 / -31 (dB) | 15.19 / 15.67 / 14.63 | 13.54 / 14.20 / 13.27 | 14.43 / 14.80 / 13.96 |
| Loop unity gain (MHz) and DC loop gain (dB), code found | 0.26, 70.5 | 0.21, 68.6 | 0.33, 69.1 |
| Output noise at 10 kHz (uV/rtHz) | 0.586 | 0.500 | 0.692 |
| Noise power shares at 10 kHz: amplifier load / core resistors / input pair | 0.59 / 0.24 / 0.11 | 0.60 / 0.24 / 0.11 | 0.58 / 0.25 / 0.12 |
| VSD - VDSAT, comparator preamplifier tails / input pair (mV) | 515 / 366 | 118 / 443 | 601 / 219 |
| Amplifier bias branch current once started (uA) | 0.249 | 0.195 | 0.324 |
| Gradient of 1%/mm: largest VREF change (mV) / chord change (ppm/C) | 0.022 / 0.054 | 0.022 / 0.053 | 0.022 / 0.052 |
| Model against circuit at the 8 unfitted temperatures / at -20, 27 and 85 C (mV) | 0.046 / 0.042 | 0.041 / 0.046 | 0.034 / 0.043 |
| Model's TC over 1000 draws, mean + 3 sigma / worst (ppm/C) | 39.7 / 49.7 | 44.4 / 53.4 | 36.8 / 47.5 |
| Model's trimmed VREF over 1000 draws, mean and 3 sigma (mV) | 595.52 to 604.70 | 595.97 to 605.40 | 595.13 to 604.34 |
| Model's output noise at 10 kHz (uV/rtHz) | 0.576 | 0.491 | 0.681 |

Across the 40 tt samples the code found spans -13 to +10, VREF peaks at 597.0 to 621.0 mV on the
ramp, and the ramp start to settled and done takes 52.0 to 57.7 us. Over the 40 fast_hot samples
the offset left after trim is at most 0.82 LSB. The sequencer's testbench ran 12,012 checks with no
failure and no unknown output, with an LSB of 135.0 uV and a half LSB of 76.7 uV from the model's
DAC-step block. The flow routed the sequencer with no violation, and its worst slacks with the 5%
derate are 95.8 ns for setup (slow corner) and 0.125 ns for hold (fast corner). The longest
analysis times, taken while up to eight simulations shared the machine's eight cores, were 55.9 s
for a calibrate transient (tt), 85.2 s for the startup transient and 88.6 s for a lowv transient
(slow_cold sample 31). The whole .ci/run took 20 minutes 22 seconds. The crossings of the ranges
are in doc/design_notes.md.

## Getting started

Two commands do all the set-up in a fresh clone. The first builds the sequencer and the layout and
runs the calibration testbench at the typical corner, the second runs the tests:

```
make calibrate          # CORNER=slow_cold or SAMPLES=40 to change the run
make test
```

`signoff` is a required tool. It runs every bench at the typical, slow and fast corners, with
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
| dac_msb_inverted | the DAC's MSB switches driven from the wrong phase of MAG4; the model's fitted LSB falls from 135 to 4.6 uV (tests/test_model_fault.py) | vref_typical (amavref) |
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
| scripts/ | gm/ID table generator, kit corner headers, crossing runs, CPU report, datasheet table and plots |
| tests/ | unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | datasheet and its plots, gm/ID tables, design review, design notes, model and layout notes, pictures |
