# Amavref

Amavref is a 600 mV current-mode bandgap reference for the receiver of a SKY130 radio
transceiver. It runs from 1.4 to 1.95 V over -20 to 85 C, biases the receiver's ADC and
synthesizer, and cancels its own error-amplifier offset at every power-up with a 6-bit SAR trim.

The core sums a CTAT and a PTAT current into one res_high_po resistor through lvt PMOS mirrors with
poly source degeneration, the Banba and Leung divider-tap family ("Design of a sub-1-volt bandgap
voltage reference source integrated in CMOS technology", Carrillo Castellanos, 2006, section 1.3.2).
An error amplifier holds the two divider taps equal. After reset a SystemVerilog sequencer holds the
mirror gates on a capacitor, ties both amplifier inputs to one tap, and decides one trim bit per
clock cycle from a StrongARM comparator on the first-stage outputs. The code then stays static.

```
                     PG (mirror gates)
        +-----------+      +----------------------------------------------+
 VDD -->| startup   |----->| core: M1 M2 M3 degenerated mirror, Q1 (x1)  |--> VREF (2 pF load)
        +-----------+      | Q2 (x8), R1, dividers on A and B, R3         |
                           +----------------------------------------------+
                 OUT  [S_hold]  ^ PG              | TA, TB (taps at VEB/2)
        +------------------+----+                 v
        | amp: PMOS lvt pair, NMOS mirror load, Miller stage, cal switches |
        +------------------------------------------------------------------+
             ^ DAC current into X1/X2          | X1, X2 (first-stage outputs)
        +-----------+                    +------------+
        | trim DAC  |                    | comparator |  StrongARM, SR latch, ready
        +-----------+                    +------------+
             ^ SIGN, MAG[4:0]                  | CMP
        +------------------------------------------------+
        | sequencer (SystemVerilog SAR)  CAL STROBE      |<-- CLK (1 MHz), RST_N
        +------------------------------------------------+--> DONE
```

## Results

RESULTS_TABLE

## Getting started

Two commands do all the set-up in a fresh clone. The first runs the calibration testbench at the
typical corner and prints its figures, the second runs the tests:

```
make calibrate
make test
```

`signoff` is a required tool. It runs every bench at the typical, slow and fast corners, with
fixed-seed mismatch where a row asks for it, and holds each figure to the specification
(`make signoff`, or `signoff run signoff/amavref.toml`). Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
signoff/pending, which also holds every part not built yet.

The other tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Python 3 with NumPy and
pytest, and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs what is missing from the package
registries and runs the whole check.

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
| cells/ | one hand-written SPICE subcircuit per block |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks, the chip testbench, and the measurement scripts |
| signoff/ | the configuration, the locked limits copy and the pending list |
| scripts/ | gm/ID table generator, kit corner headers, CPU report |
| tests/ | unit tests of the measurement code |
| doc/ | gm/ID tables, design review, design notes |
