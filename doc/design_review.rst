Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand and with the kit's model files, and reported only faults they could show.
A second review of the plan and the specification added the cases R1 to R3. The table keeps each
fault, how the plan was changed, and the test or run that covers it. "Exists" says whether that test
is in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR1
     - At ss, 1.4 V, -20 C a long pfet_01v8 needs 1.2 to 1.4 V of VSG, so PG sits near ground and
       the pair's tail node is above the supply.
     - high
     - pfet_01v8_lvt for the mirrors, the pair, its tail, the second-stage load and the start-up
       sense. Degeneration and pair area pay for its larger mismatch.
     - gm/ID tables at slow_cold (doc/gmid.md); lowv rows
     - yes
   * - DR2
     - Below about half the nominal current the PNPs are off and the amplifier sees only its own
       offset, so a start-up released at a quarter of nominal parks about half the samples near
       150 mV.
     - high
     - The B divider has about 5% fewer units at the same tap fraction, which drives PG down with
       several mV from 0.25 to 0.9 of nominal. TC is re-zeroed with R1.
     - startup bench with the DAC held at +31 and -31 (figures of their own); 40-sample lowv rows
     - yes
   * - DR3
     - Applying the next trial code on the edge that strobed the comparator made every magnitude bit
       take the previous decision (+5.3 LSB ended at code -0 or +16).
     - high
     - One bit per cycle on both edges. The rising edge registers CMP and applies the next code,
       STROBE rises at the falling edge, and the comparator's ready signal starts EQ only after it
       has decided.
     - calibrate bench prints the code found against the code expected from the offset before
       calibration; logic bench (not built); planted late-CMP fault (not built)
     - partly
   * - DR4
     - A 15 mV/V line sensitivity and one code step of 2.65 mV spend 1.45% between 1.4 V and 1.8 V.
     - high
     - DC line sensitivity of 4 mV/V or less at slow_cold, and an LSB of 0.15 mV at the amplifier
       input (1.6 mV at VREF).
     - lowv rows; DC supply sweep in the psrr bench (not built)
     - partly
   * - DR5
     - Cascoding M3 alone lets I3 follow M1's VSD (38 dB), and plain mirrors matched to 0.13% load PG
       with 45 pF, which no affordable second stage drives at 0.5 MHz.
     - high
     - No cascode on M3 alone. lvt mirrors with res_high_po degeneration (I Rs about 0.2 V, gm Rs of
       3 or more).
     - psrr and loop rows (not built); vref_trimmed_3sigma
     - partly
   * - DR6
     - The offset-to-VREF gain is 10.6, M2 errors count most, and a truncating search leaves LSB/sqrt 3,
       so the trimmed 3-sigma was 11.6 to 12.3 mV against 12.
     - medium
     - Degenerated mirrors, 0.1% resistor units, half an LSB of offset on the final code so that the
       search rounds, and the finer LSB of DR4.
     - vref_trimmed_3sigma and vref_untrimmed_3sigma rows; the model's error budget (not built)
     - partly
   * - DR7
     - With the pair in weak inversion, gm1 goes as I/T. A flat LSB current against a flat tail moves
       I_LSB/gm1 by -16% and +19% over temperature, about 15 ppm/C per LSB of code.
     - medium
     - I_LSB/gm1 within 5% from -20 to 85 C by giving the tail or the LSB current the needed
       temperature dependence; systematic offset under 0.1 mV; the model carries the PNP XTI term.
     - tc bench at held codes of +16 and -16 (not built); model tc_mismatch (not built)
     - no
   * - DR8
     - About 180 full-chip transients, 80 at slow_cold, take 95 minutes on 2 cores at 60 s each.
     - medium
     - Each full-chip transient under 25 s of one core at slow_cold, the untrimmed deck ends at 40 us.
     - calibrate prints cpu_s; .ci/run prints each bench's longest analysis time
     - yes
   * - R1
     - A signed shift_pct passes any fall of Vref at 1.4 V (a drop to 570 mV prints -5%, under the
       1.0 maximum), and a signed model error passes a model that reads low.
     - high
     - shift_pct is the magnitude of the relative change. The model's vref_error_mv must be the
       largest absolute difference.
     - tests/test_measure.py (both orders); model bench (not built)
     - partly
   * - R2
     - DONE rises after a fixed count whatever the comparator does, so a stuck comparator ends at
       code 31, Vref is wrong by the same amount at both supplies, and a bench that reads DONE prints
       calibrated = 1.
     - high
     - calibrated is 1 only if, at both supplies, the core started, DONE rose, the code ended inside
       its range and the amplifier input offset left with the final code (TA - TB, loop closed) is
       within one LSB.
     - lowv bench; tests/test_measure.py
     - yes
   * - R3
     - A model fitted to and compared with the schematic misses wiring in series with R1 (100 ohm
       moves VREF by more than 1 mV) while LVS still matches.
     - high
     - The tc, psrr and model benches instantiate the extracted amavref_core and amavref_pair with
       wiring resistance, and fail when either extracted netlist is missing.
     - tc, psrr and model benches (not built)
     - no

Suspected, not shown
--------------------

- OUT at a rail may kick PG when S_hold closes. The calibrate bench prints pg_kick_mv, the largest
  PG move in the 0.2 us after CAL falls, against a 10 mV budget.
- With OUT floating in calibration, the second stage's Cgd is Miller-multiplied on X2. The second
  stage is disabled in calibration.
- The tap node (about 60 kOhm against the pair's gate capacitance) adds a pole at 3 to 9 MHz. The
  loop bench is not built yet.
- At fast_hot the pair's drain headroom against the NMOS load's VGS is thin. The calibrate bench at
  fast_hot covers it.
