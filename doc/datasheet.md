# Amavref datasheet

Amavref is a 600 mV bandgap reference on SKY130 for the ADC and synthesizer of a receiver. It runs
from 1.4 to 1.95 V over -20 to 85 C and draws about 27 uA. The core sums a CTAT and a PTAT current
into one res_high_po resistor through lvt PMOS mirrors, so VREF is a current-mode output with no DC
load allowed. An error amplifier holds two divider taps equal. At every power-up a 6-bit SAR trims
the amplifier's offset, after which the code stays static and DONE rises.

## Block diagram

```
        +-----------+   PG    +---------------------------------------------+
 VDD -->| start-up  |-------->| core: M1 M2 M3 mirrors, Q1 (x1), Q2 (x8),    |--> VREF
        +-----------+         | R1, dividers A and B, R3                     |
                              +---------------------------------------------+
                          PG ^                      | TA, TB
        +--------------------+----------------------v----------------------+
        | amplifier: PMOS lvt pair, NMOS load, Miller stage, CAL switches  |
        +------------------------------------------------------------------+
             ^ trim current into X1, X2          | X1, X2
        +-----------+                     +------------+
        | trim DAC  |                     | comparator |
        +-----------+                     +------------+
             ^ SIGN, MAG[4:0]                   | CMP
        +----------------------------------------------+
 CLK -->| sequencer (SAR)            CAL, STROBE       |--> DONE
 RST_N->|                                              |
        +----------------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.4 to 1.95 V |
| VSS | supply | ground |
| VREF | out | 600 mV reference, into a capacitive load of up to 2 pF and MOS gates |
| CLK | in | 1 MHz calibration clock, digital levels on VDD |
| RST_N | in | active-low reset, released at the end of the supply ramp |
| DONE | out | high once the trim code is static |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.4 | 1.8 | 1.95 | V |
| Temperature | -20 | 27 | 85 | C |
| Supply ramp | | 10 | | us |
| CLK frequency | | 1 | | MHz |
| Load at VREF | | 2 | | pF |
| DC load at VREF | | | 0 | A |

VREF comes from a resistor fed by a current mirror, so its output resistance is about that of R3
(the table below gives it). Any DC load moves VREF by the load current times that resistance.

## Calibration

RST_N low holds the sequencer in reset with code 0 and the loop closed. After RST_N rises the
sequencer waits 32 clock cycles for the core to settle, then raises CAL. The mirror gates are held
on a capacitor, both amplifier inputs move to one tap, and after two settling cycles six decisions
are made, the sign first and then magnitude bits 4 to 0. CAL falls and DONE rises half a cycle
after the last decision, about 42 cycles after reset is released. The final code carries half an
LSB, so the search rounds to the nearest step. One LSB is 0.13 to 0.14 mV at the amplifier input
and 1.4 to 1.6 mV at VREF over the corners. A stuck comparator ends the search at code +31 or -31,
and DONE still rises.

## Electrical characteristics

Figures are over the three corners of the sign-off (tt at 1.8 V and 27 C, ss with high resistors
at 1.4 V and -20 C, ff with low resistors at 1.95 V and 85 C), and over 40 fixed-seed mismatch runs
where stated. The core and the amplifier's input pair are simulated from their extracted layouts
(capacitance only), the other analog blocks as schematics with junction areas and estimated wire
loads. Typ is the tt figure. Every figure comes from the run named above the table.

<!-- BEGIN TABLE: written by scripts/datasheet_table.py from one sign-off run; do not edit by hand -->
<!-- END TABLE -->

## Curves

![VREF against temperature](plots/vref_temperature.png)

![VREF against supply](plots/vref_supply.png)

![PSRR against frequency](plots/psrr.png)

![Output noise](plots/noise.png)

![Power-up and calibration](plots/calibration.png)

![Spread over mismatch](plots/spread.png)

## Layout

![core](amavref_core.png)

![input pair](amavref_pair.png)

The core and the input pair are drawn (doc/layout.md). The start-up circuit, trim DAC, comparator,
the rest of the amplifier and the sequencer are not drawn yet.
