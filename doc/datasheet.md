# Amavref datasheet

Amavref is a 600 mV bandgap reference on SKY130 for the ADC and synthesizer of a receiver. It runs
from 1.4 to 1.95 V over -20 to 85 C and draws about 27 uA. The core sums a CTAT and a PTAT current
into one res_high_po resistor through lvt PMOS mirrors, so VREF is a current-mode output with no DC
load allowed. An error amplifier holds two divider taps equal. At every power-up a 6-bit SAR trims
the amplifier's offset, after which the code stays static, the output filter goes in and DONE rises.
The VREF pin sits behind
a 1 MOhm and 20 pF low-pass outside the loop, which rejects supply ripple and noise above the
loop's bandwidth. The filter is bypassed from power-up until the loop has settled at the trimmed
level, and the pin is held low while the core starts, so VREF rises without overshoot.

## Block diagram

```
        +-----------+   PG    +---------------------------------------------+        +--------------+
 VDD -->| start-up  |-------->| core: M1 M2 M3 mirrors, Q1 (x1), Q2 (x8),    |------->| output: RC,  |--> VREF
        +-----------+         | R1, dividers A and B, R3                     | core   | bypass, hold |
                              +---------------------------------------------+        +--------------+
                                                                                          ^ FILTER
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
 CLK -->| sequencer (SAR)     CAL, STROBE, FILTER      |--> DONE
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
| DONE | out | high once the reference is final: trim code static and output filter in; CLK may stop |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.4 | 1.8 | 1.95 | V |
| Temperature | -20 | 27 | 85 | C |
| Supply ramp | | 10 | | us |
| CLK frequency | | 1 | | MHz |
| Load at VREF | | 2 | | pF |
| DC load at VREF | | | 0 | A |

VREF comes from a resistor fed by a current mirror through the output filter's 1 MOhm, so its
output resistance is about 1.1 MOhm once the filter is in (the table below gives it). Any DC load
moves VREF by the load current times that resistance.

## Calibration

RST_N low holds the sequencer in reset with code 0 and the loop closed. After RST_N rises the
sequencer waits 48 clock cycles, so that the trim DAC and the amplifier's bias have settled whatever
the supply ramp, then raises CAL. The mirror gates are held on a capacitor, both amplifier inputs
move to one tap, and after two settling cycles six decisions are made, the sign first and then
magnitude bits 4 to 0, each on a trial code held for two cycles. For each decision the first stage's output X2 and a matched capacitor are
equalized to the level at which the closed loop holds X2, and the comparator reads X2 against that
capacitor after 400 ns of integration, so the search nulls the amplifier's offset as the closed
loop sees it. CAL falls half a cycle after the last decision, about 64 cycles after reset is
released. The final code carries half an LSB, so the search rounds to the nearest step. The core's
output then moves to the trimmed level, by about 1.1 mV per code, while the output filter is still
bypassed. The sequencer's FILTER output rises 16 cycles after the search ends (15.5 us after CAL
falls), and DONE rises half a cycle later, about 80 cycles after reset is released (90 us after the
start of a 10 us ramp). From DONE on nothing changes, so CLK may stop. One LSB is 0.095 to 0.106 mV
at the amplifier input and about 1 mV at VREF over the corners. A stuck comparator ends the search
at code +31 or -31, and DONE still rises.

## Electrical characteristics

Figures are over the three corners of the sign-off (tt at 1.8 V and 27 C, ss with high resistors at
1.4 V and -20 C, ff with low resistors at 1.95 V and 85 C), and over 40 fixed-seed mismatch runs
where stated. Two rows hold the crossing of fast transistors with high-value resistors and
capacitors at 1.95 V, -20 and 85 C, where the amplifier's bias start-up is weakest, and every row
of the sign-off is also held there. The core and the amplifier's input pair are simulated from their extracted layouts
(capacitance only), the other analog blocks as schematics with junction areas and estimated wire
loads (the output cell among them). Typ is the tt figure, or the mean for a spread. Rows marked
model come from the Python model (doc/model.md), fitted at each corner from block benches of the
same run. Every figure comes from the run named above the table.

<!-- BEGIN TABLE: written by scripts/datasheet_table.py from one sign-off run; do not edit by hand -->
Run: the clean-clone .ci/run at commit 366d78a on 2026-12-26.

| Parameter | Conditions | Min | Typ | Max | Unit | Run and netlist |
|---|---|---|---|---|---|---|
| VREF after calibration | corners | 597.9 | 599.6 | 600 | mV | calibrate; extracted core and pair, other blocks schematic |
| VREF after calibration, mean and 3 sigma | tt, 40 mismatch runs | 595.7 | 600.2 | 604.7 | mV | calibrate; extracted core and pair, other blocks schematic |
| VREF after calibration, mean and 3 sigma | 1000 mismatch draws, each trimmed by the model's search | 595.2 | 600.1 | 605.3 | mV | model, fitted from block benches at each corner |
| VREF before calibration, mean and 3 sigma | tt, reset held, code 0, 40 mismatch runs | 573.2 | 598.7 | 624.2 | mV | untrimmed; extracted core and pair, other blocks schematic |
| Temperature coefficient, box | -20 to 85 C, code found at 27 C held | 19.05 | 20.67 | 22.81 | ppm/C | tc; extracted core and pair |
| Temperature coefficient, box, 3 sigma | 1000 mismatch draws, trimmed at 27 C | 36.47 | 39.78 | 44.52 | ppm/C | model |
| Temperature coefficient, box, worst draw | 1000 mismatch draws, trimmed at 27 C | 46.99 | 49.64 | 53.3 | ppm/C | model |
| Temperature coefficient, box | codes +16 and -16 held, the worse | 20.58 | 20.92 | 23.74 | ppm/C | tc; extracted core and pair |
| Trim step drift | -20 to 85 C against 27 C, codes +16 and -16 | 0.1277 | 0.1277 | 1.121 | % | tc; extracted core and pair |
| Line sensitivity | 1.4 to 1.95 V, code found, 0 and +-31, the worst | 2.328 | 2.328 | 2.59 | mV/V | psrr; extracted core and pair |
| VREF at 1.4 V against 1.8 V | slow_cold process and temperature, 40 mismatch runs | 0.0009613 |  | 0.2418 | % | lowv; extracted core and pair, other blocks schematic |
| PSRR at 1 kHz | code found | 56.66 | 66.76 | 68.83 | dB | psrr; extracted core and pair |
| PSRR at 1 kHz | codes +31 and -31, the worse | 47.53 | 53.66 | 53.91 | dB | psrr; extracted core and pair |
| PSRR at 1 kHz | codes +31 and -31, the worse; ff, high passives, 1.95 V, -20 and 85 C | 53.66 |  | 54.62 | dB | psrr; extracted core and pair |
| Amplifier offset left after trim | nominal part; ff, high passives, 1.95 V, -20 and 85 C | 0.0422 |  | 0.04612 | mV | calibrate; extracted core and pair, other blocks schematic |
| PSRR, lowest from 10 Hz to 10 MHz | code found and +-31, the worst | 28.73 | 28.73 | 29.27 | dB | psrr; extracted core and pair |
| Frequency of the lowest PSRR | code found and +-31 | 141.3 | 223.9 | 354.8 | kHz | psrr; extracted core and pair |
| VREF excursion on a supply step | 100 mV up and down in 1 us, clock stopped at DONE | 2.578 | 2.761 | 2.802 | mV | supply_step; extracted core and pair |
| Recovery from a supply step | back within 0.1% | 3.65 | 4.55 | 5.74 | us | supply_step; extracted core and pair |
| Output resistance at VREF | 10 Hz, code found, filter in | 1,016 | 1,118 | 1,209 | kOhm | psrr; extracted core and pair |
| Output noise density | 10 kHz, code held | 0.5028 | 0.5897 | 0.6951 | uV/rtHz | .noise in noise; extracted core and pair |
| Output noise density | 10 Hz, code held | 9.226 | 9.288 | 9.412 | uV/rtHz | model |
| Output noise density | 10 kHz, code held | 0.494 | 0.5792 | 0.6836 | uV/rtHz | model |
| Output noise density | 1 MHz, code held, loop roll-off left out | 0.004903 | 0.006189 | 0.007944 | uV/rtHz | model |
| Model against circuit | VREF from -20 to 85 C, largest difference | 0.04223 | 0.04705 | 0.05295 | mV | model against tc's sweep; extracted core and pair |
| Trim step at VREF | one LSB at 27 C | 1.053 | 1.104 | 1.159 | mV | tc; extracted core and pair |
| Trim step at the amplifier input | one LSB at 27 C | 95.09 | 99.73 | 104.7 | uV | model's DAC-step block |
| Phase margin | reference loop, the worst of code found and +-31 | 61.74 | 63.98 | 70.36 | deg | loop; extracted core and pair |
| Gain margin | reference loop, the worst of code found and +-31 | 13.14 | 13.73 | 13.73 | dB | loop; extracted core and pair |
| Supply current | after calibration | 21.12 | 27.06 | 34.23 | uA | calibrate; extracted core and pair, other blocks schematic |
| Ramp start to VREF within 0.5%, DONE high | 10 us ramp | 90.01 | 90.01 | 90.01 | us | calibrate; extracted core and pair, other blocks schematic |
| Ramp start to VREF within 0.5%, DONE high | 10 us ramp, tt, 40 mismatch runs | 90.01 |  | 90.01 | us | calibrate; extracted core and pair, other blocks schematic |
| VREF peak on power-up | 10 us ramp | 598 | 599.8 | 600.2 | mV | calibrate; extracted core and pair, other blocks schematic |
| VREF peak on power-up | 10 us ramp, tt, 40 mismatch runs | 597.6 |  | 614.8 | mV | calibrate; extracted core and pair, other blocks schematic |
| Offset left after calibration | at the amplifier input, tt, 40 mismatch runs | 0.001763 |  | 0.08056 | mV | calibrate; extracted core and pair, other blocks schematic |
| Offset left after calibration | fast_hot, 40 mismatch runs | 0.0005035 |  | 0.09351 | mV | calibrate; extracted core and pair, other blocks schematic |
| Offset left after calibration | 1.4 V, slow, -20 C, 40 mismatch runs | 0.002679 |  | 0.1022 | mV | lowv; extracted core and pair, other blocks schematic |
| Offset left after calibration | the same parts at 1.8 V | 0.00378 |  | 0.1084 | mV | lowv; extracted core and pair, other blocks schematic |
| Offset left after calibration | 100 ns supply ramp | 0.0382 | 0.0427 | 0.0427 | mV | fast_ramp; extracted core and pair, other blocks schematic |
| Largest trim step at the amplifier input | between neighbouring codes | 0.1121 | 0.1144 | 0.1199 | mV | trim_step; extracted core and pair, other blocks schematic |
| Largest trim step at the amplifier input | slow_cold, 40 mismatch runs | 0.109 |  | 0.1388 | mV | trim_step; extracted core and pair, other blocks schematic |
| Decision error of the calibration | at the amplifier input | 0.0002463 | 0.0002463 | 0.004587 | mV | decision; extracted core and pair, other blocks schematic |
| Offset seen in calibration against the closed loop | at the amplifier input | 0.0002463 | 0.0002463 | 0.007616 | mV | decision; extracted core and pair, other blocks schematic |
| VREF peak on power-up | 100 ns ramp | 598 | 599.8 | 600.2 | mV | fast_ramp; extracted core and pair, other blocks schematic |
| VREF peak after a supply dropout | 3 us at 0 V, then a 10 us ramp | 598.4 | 599.8 | 600.2 | mV | dropout; extracted core and pair, other blocks schematic |
| Area, core | drawn |  | 134,955 |  | um2 | layout script |
| Area, input pair | drawn |  | 3,684 |  | um2 | layout script |
| Area, sequencer | placed and routed, sky130hd |  | 8,100 |  | um2 | sar_flow |
<!-- END TABLE -->

Above the reference loop's bandwidth (0.2 to 0.3 MHz) the loop no longer rejects the supply, and
the core's output follows it with a gain near one. The output filter takes that to the PSRR floor in
the table, which is lowest at code +31 between 0.1 and 0.3 MHz. On power-up the output cell holds
the core's output low until an RC timer has run out, then lets the pin follow through the closed
bypass, on supply ramps from 100 ns to 1 ms (design notes, Output filter). The timer runs only once
PG has left VSS and starts afresh whenever VDD drops, so a short loss of supply is followed by the
same clean start and a new calibration.

## Curves

The curves are drawn by scripts/datasheet_plots.py from the run named above.

![VREF against temperature](plots/vref_temperature.png)

![VREF against supply](plots/vref_supply.png)

![PSRR against frequency](plots/psrr.png)

![Output noise](plots/noise.png)

The model's spectrum runs from 10 Hz to 1 MHz, the .noise runs from 1 to 100 kHz.

![Model against circuit](plots/model_agreement.png)

![Power-up and calibration](plots/calibration.png)

![Offset left after the power-up trim](plots/offset_left.png)

![Supply step](plots/supply_step.png)

![Spread over mismatch](plots/spread.png)

## Layout

![core](amavref_core.png)

![input pair](amavref_pair.png)

![sequencer](amavref_seq.png)

The core and the input pair are drawn (doc/layout.md), and the sequencer is placed and routed by the
stock OpenROAD flow on sky130hd. The start-up circuit, trim DAC, comparator, output cell and the
rest of the amplifier are not drawn yet.
