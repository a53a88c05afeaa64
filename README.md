# Amavref

Amavref is a 600 mV current-mode bandgap reference for the receiver of a SKY130 radio
transceiver. It runs from 1.4 to 1.95 V over -20 to 85 C, biases the receiver's ADC and
synthesizer, and cancels its own error-amplifier offset at every power-up with a 6-bit SAR trim.

The core sums a CTAT and a PTAT current into one res_high_po resistor through lvt PMOS mirrors with
poly source degeneration, the Banba and Leung divider-tap family ("Design of a sub-1-volt bandgap
voltage reference source integrated in CMOS technology", Carrillo Castellanos, 2006, section 1.3.2).
An error amplifier holds the two divider taps equal. After reset a SystemVerilog sequencer holds the
mirror gates on a capacitor, ties both amplifier inputs to one tap, and decides one trim bit per
clock cycle from a StrongARM comparator on the first-stage outputs. While the gates are held, a
small tracker keeps the amplifier's output at their level, so the loop closes again without a kick.
The code then stays static. The VREF pin sits behind a 1 MOhm and 20 pF low-pass outside the loop,
which rejects supply ripple and noise above the loop's bandwidth. The filter is bypassed from
power-up until 16 clock cycles after the search, so the step to the trimmed level is not filtered,
and the pin is held low while the core starts, so VREF rises without overshoot. The core and the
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
in signoff/) in a clean clone on 2026-12-25, at commit 71217ba. The datasheet (doc/datasheet.md)
takes its table and curves from the same run. All three configurations ended in SIGNOFF PASS, and
every planted fault was caught. The core and the amplifier's input pair are simulated from their
extracted layouts (capacitance only) in every bench. The other blocks (start-up, trim DAC,
comparator, the rest of the amplifier and the sequencer's buffers) are schematics with junction
areas and estimated wire loads. signoff marks a row "met" when every block of its bench is
extracted and "met on the schematic" when some are still schematics, so the tc, psrr, loop and
model rows read "met" and the full-chip transients "met on the schematic". Mismatch rows use 40
fixed-seed samples. The model row and the stretch row tc_mismatch come from the model bench, and
the logic rows from the Icarus testbench and the OpenROAD flow. The rows after the locked ones are
the project's own (signoff/amavref.toml). The stretch row on noise is missed and stands in
signoff/pending with the project's own open items.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref after calibration, typical corner | at least 594, at most 606 | 599.41 | mV | tt | 599.41 | 599.41 | met on the schematic |
| Vref after calibration, every corner | at least 588, at most 612 | 597.71 | mV | fast_hot | 597.71 | 599.74 | met on the schematic |
| Vref after calibration, 40 mismatch runs, 1.8 V, 27 C, mean and 3 sigma | at least 588, at most 612 | 595.78 | mV | tt, 3sigma of 40 samples | 595.78 | 604.06 | met on the schematic |
| Vref before calibration (reset held, code 0), 40 mismatch runs, mean and 3 sigma | no limit | 575.54 | mV | tt, 3sigma of 40 samples | 575.54 | 619.56 | measured on the schematic (stretch) |
| Temperature coefficient, box method, -20 to 85 C, code found at 27 C (extracted core) | at most 60 | 22.911 | ppm/C | slow_cold | 19.191 | 22.911 | met |
| Temperature coefficient across mismatch runs (model) | at most 80 | 44.477 | ppm/C | slow_cold | 36.757 | 44.477 | met (stretch) |
| Start-up and calibration at 1.4 V, slow, -20 C, every one of 40 mismatch runs | at least 1 | 1 |  | slow_cold sample 1 | 1 | 1 | met on the schematic |
| Vref at 1.4 V against its own value at 1.8 V, slow, -20 C, 40 mismatch runs | at most 1 | 0.30693 | % | slow_cold sample 19 | 0.0041233 | 0.30693 | met on the schematic |
| PSRR at 1 kHz (extracted core) | at least 40 | 56.906 | dB | slow_cold | 56.906 | 70.936 | met |
| Supply current after calibration | at most 40 | 26.626 | uA | tt | 26.626 | 26.626 | met on the schematic |
| Supply ramp start to Vref within 0.5% with calibration done | at most 150 | 52.008 | us | slow_cold | 52.006 | 52.008 | met on the schematic |
| Output noise at 10 kHz, estimated from .noise with the code held | at most 1 | 1.1098 | uV/rtHz | fast_hot | 1.0507 | 1.1098 | missed (stretch) |
| Phase margin of the reference loop, code held | at least 45 | 64.602 | deg | fast_hot | 64.602 | 73.045 | met |
| Gain margin of the reference loop, code held | at least 10 | 12.983 | dB | slow_cold | 12.983 | 14.961 | met |
| The core and its amplifier start from zero on a 10 us supply ramp, reset held | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Model against the circuit, Vref from -20 to 85 C, largest difference | at most 0.5 | 0.054923 | mV | slow_cold | 0.043434 | 0.054923 | met |
| SAR sequencer, self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| SAR sequencer through the stock OpenROAD flow, routing and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow and fast corners, 5% derate | at least 0 | 96.622 | ns | tt | 96.622 | 96.622 | met |
| Worst hold slack at the slow and fast corners, 5% derate | at least 0 | 0.1257 | ns | tt | 0.1257 | 0.1257 | met |
| Change of the amplifier offset at code +3 from the calibration's decisions (43 to 51 us) to 150 us | at most 0.2 | 0.03491 | LSB | slow_cold | 0.00029664 | 0.03491 | met on the schematic |
| The analog top starts on the supply ramp with the code held at +31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| The analog top starts on the supply ramp with the code held at -31 | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Change of the trim step from -20 to 85 C against its value at 27 C, codes +16 and -16 held | at most 5 | 1.9207 | % | fast_hot | 0.60375 | 1.9207 | met |
| Temperature coefficient, box method, -20 to 85 C, code held at +16 and -16, the worse | at most 60 | 23.272 | ppm/C | fast_hot | 22.646 | 23.272 | met |
| DC line sensitivity of VREF from 1.4 to 1.95 V at the code found, code 0 and codes +31 and -31, the worst | at most 4 | 3.6656 | mV/V | slow_cold | 3.2745 | 3.6656 | met |
| PSRR at 1 kHz with the code held at +31 and -31, the worse | at least 40 | 44.985 | dB | slow_cold | 44.985 | 50.942 | met |
| Largest change of VDD - PG from just before CAL falls to 2.5 us after it | at most 10 | 1.1135 | mV | fast_hot | 0.50387 | 1.1135 | met on the schematic |
| Largest change of VDD - PG on leaving calibration, 40 mismatch runs | at most 10 | 8.6069 | mV | tt sample 7 | 0.99651 | 8.6069 | met on the schematic |
| Largest change of VDD - PG while CAL is high | at most 1 | 0.26691 | mV | fast_hot | 0.12978 | 0.26691 | met on the schematic |
| Largest change of VDD - PG while CAL is high, 40 mismatch runs | at most 1 | 0.14532 | mV | tt sample 35 | 0.089917 | 0.14532 | met on the schematic |

The drawn leaves have configurations of their own, and both ended in SIGNOFF PASS in the same run:

| Configuration | DRC | LVS | Row | Figure |
|---|---|---|---|---|
| amavref_core | no violation | 147 devices match | VREF of the analog top at code 0, extracted core | 597.71 to 599.66 mV (588 to 612) |
| amavref_core | | | wiring in series with R1, R3, TA and TB (layout estimate) | 2.27, 1.26, 0.32 and 0.73 Ohm (5 at most) |
| amavref_pair | no violation | 8 devices match | amplifier offset at the taps, code 0, extracted pair | 0.057 to 0.069 mV (-0.1 to 0.1) |

The drawn core covers 138,424 um², the pair 3,684 um², and the routed sequencer 8,100 um² (a
90 by 90 um die with 183 instances, 22 of them flops).

The same run printed these figures of the benches (nominal sample at each corner):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Vref after calibration (mV) | 599.41 | 599.74 | 597.71 |
| Code found | 0 | 0 | 0 |
| Amplifier offset left after trim (mV) | 0.062 | 0.061 | 0.057 |
| Supply current after calibration (uA) | 26.6 | 20.9 | 33.6 |
| Ramp start to settled and done (us) | 52.01 | 52.01 | 52.01 |
| Highest VREF on the power-up ramp (mV) | 627 | 600 | 718 |
| Change of VDD - PG on leaving calibration (mV) | 0.68 | 0.50 | 1.11 |
| Change of VDD - PG while CAL is high (mV) | 0.13 | 0.14 | 0.27 |
| Box TC at the code found (ppm/C) | 20.7 | 22.9 | 19.2 |
| Trim step per LSB at VREF (mV), -20 / 27 / 85 C | 1.494 / 1.497 / 1.503 | 1.587 / 1.576 / 1.574 | 1.412 / 1.426 / 1.439 |
| PSRR at 1 kHz, code found / +31 / -31 (dB) | 68.5 / 50.6 / 53.6 | 56.9 / 45.0 / 55.2 | 70.9 / 50.9 / 53.8 |
| Lowest PSRR from 10 Hz to 10 MHz (dB), at | -3.6 at 447 kHz | -2.6 at 447 kHz | -3.6 at 562 kHz |
| DC line sensitivity, code found / +31 / -31 (mV/V) | 0.11 / 3.27 / 2.17 | 0.25 / 3.67 / 2.13 | 0.17 / 3.44 / 2.28 |
| Output resistance at VREF, 10 Hz (kOhm) | 118.9 | 132.1 | 105.0 |
| Phase margin, code found / +31 / -31 (deg) | 69.0 / 70.6 / 66.7 | 75.6 / 76.8 / 73.0 | 66.8 / 68.4 / 64.6 |
| Gain margin, code found / +31 / -31 (dB) | 15.5 / 16.0 / 15.0 | 13.2 / 13.9 / 13.0 | 14.8 / 15.2 / 14.3 |
| Loop unity gain (MHz) and DC loop gain (dB), code found | 0.26, 70.5 | 0.22, 68.6 | 0.33, 69.1 |
| Output noise at 10 kHz (uV/rtHz), poly resistors' root-sum-square share of it | 1.077, 0.50 | 1.051, 0.49 | 1.110, 0.50 |
| Amplifier bias branch current once started (uA) | 0.249 | 0.195 | 0.324 |
| Model against circuit, largest difference over -20 to 85 C (mV) | 0.050 | 0.055 | 0.043 |
| Model's TC over 1000 draws, mean + 3 sigma / worst (ppm/C) | 39.7 / 49.6 | 44.5 / 53.5 | 36.8 / 47.4 |
| Model's trimmed VREF over 1000 draws, mean and 3 sigma (mV) | 595.52 to 604.70 | 595.97 to 605.40 | 595.12 to 604.33 |
| Model's output noise at 10 kHz (uV/rtHz) | 1.058 | 1.033 | 1.092 |
| Analysis time of the nominal calibrate transient (s) | 32.9 | 23.3 | 31.6 |

Across the 40 tt samples the code found spans -8 to +10, and VREF peaks at 612 to 654 mV on the
ramp. The sequencer's testbench ran 964 calibrations and 9,640 checks with no failure and no unknown
output, with an LSB of 135.0 uV and a half LSB of 76.7 uV from the model's DAC-step block. The flow
routed the sequencer with no violation, and its worst slacks with the 5% derate are 96.6 ns for
setup (slow corner, the bound on the reset release) and 0.126 ns for hold (fast corner, the reset
synchroniser). The longest analysis times, taken while up to eight simulations shared the machine's
eight cores, were 46.6 s for a calibrate transient (tt sample 33) and 105.1 s for a lowv transient
(slow_cold sample 19). The crossings of the ranges are in doc/design_notes.md.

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
every edge, the final code, its half LSB and DONE. A reset test asserts RST_N at 48 clock edges,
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

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V |
| VREF | out | 600 mV, into 2 pF and a MOS gate, no DC load |
| CLK | in | 1 MHz bench clock |
| RST_N | in | active low, released at the end of the supply ramp |
| DONE | out | high once the trim code is static |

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
