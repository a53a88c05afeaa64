Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand and with the kit's model files, and reported only faults they could show.
A second review of the plan and the specification added the cases R1 to R3, a review of the
first cut of the whole circuit added C1 to C9, a review of the design that first passed sign-off
added S1 to S7, a review of the plan's next steps added P1 to P5, a review of the quiet
reference added Q1 to Q5, and a run at the crossings of the ranges added X1. The table keeps each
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
       calibration; sar_bench checks the order of CAL, STROBE and the code at every edge over 964
       calibrations; the planted fault cmp_registered_late must fail logic_bench
     - yes
   * - DR4
     - A 15 mV/V line sensitivity and one code step of 2.65 mV spend 1.45% between 1.4 V and 1.8 V.
     - high
     - DC line sensitivity of 4 mV/V or less at slow_cold, and an LSB of 0.15 mV at the amplifier
       input (1.6 mV at VREF).
     - lowv rows; DC supply sweep in the psrr bench (row line_sensitivity)
     - yes
   * - DR5
     - Cascoding M3 alone lets I3 follow M1's VSD (38 dB), and plain mirrors matched to 0.13% load PG
       with 45 pF, which no affordable second stage drives at 0.5 MHz.
     - high
     - No cascode on M3 alone. lvt mirrors with res_high_po degeneration (I Rs about 0.2 V, gm Rs of
       3 or more).
     - psrr and loop rows; vref_trimmed_3sigma
     - yes
   * - DR6
     - The offset-to-VREF gain is 10.6, M2 errors count most, and a truncating search leaves LSB/sqrt 3,
       so the trimmed 3-sigma was 11.6 to 12.3 mV against 12.
     - medium
     - Degenerated mirrors, 0.1% resistor units, half an LSB of offset on the final code so that the
       search rounds, and the finer LSB of DR4.
     - vref_trimmed_3sigma and vref_untrimmed_3sigma rows; the model bench's trimmed spread over
       1000 draws, term by term (doc/model.md)
     - yes
   * - DR7
     - With the pair in weak inversion, gm1 goes as I/T. A flat LSB current against a flat tail moves
       I_LSB/gm1 by -16% and +19% over temperature, about 15 ppm/C per LSB of code.
     - medium
     - I_LSB/gm1 within 5% from -20 to 85 C by giving the tail or the LSB current the needed
       temperature dependence; systematic offset under 0.1 mV; the model carries the PNP XTI term.
     - tc bench at held codes of +16 and -16 (rows trim_drift and tc_code16); model bench's
       tc_mismatch with the PNP XTI term
     - yes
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
     - tests/test_measure.py (both orders); tests/test_model.py (largest absolute difference in
       both orders)
     - yes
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
     - tc and psrr benches on the extracted core and pair (Magic extracts capacitance only); the
       layout script's wiring estimate for R1, R3 and the taps as rows of signoff/amavref_core.toml;
       model bench on the extracted core and pair, which reads the core's unit counts from the
       extracted netlist
     - yes

   * - C1
     - In calibration OUT drifted wherever mismatch sent it (up to 1 V from PG at fast_hot), and CAL
       fell while EQ still shorted X1 and X2, so S_hold closed with the loop unable to answer. PG
       moved up to 16.8 mV, and S_hold's PMOS leaked up to 169 nA into the held PG.
     - high
     - An output tracker drives the second stage's gate while CAL is high, so OUT follows PG. CAL and
       DONE change on the falling clock edge half a cycle after the last decision. The stage-gate and
       Cc switches are of minimum width.
     - calibrate prints pg_kick_mv and pg_hold_mv; project rows pg_kick and pg_hold at every corner
       and over the 40 tt samples
     - yes
   * - C2
     - pg_kick_mv took its reference where CAL crossed VDD/2, after PG had moved (2.61 mV printed
       against 6.7 mV in the waveform at fast_hot).
     - medium
     - The reference is the gate drive VDD - PG 0.1 us before the edge, and the window reaches 2.5 us
       past it.
     - tests/test_measure.py (a step that starts before the crossing, a move 1.5 us after it)
     - yes
   * - C3
     - M1 to M3 were single 200 um fingers, which cannot be interdigitated and whose junction figures
       would not match a drawing.
     - high
     - Four W = 50, L = 4 two-finger units per mirror with shared-drain junction areas, drawn
       interdigitated with dummies.
     - vref_trimmed_3sigma on the extracted core; LVS of amavref_core (147 devices match)
     - yes
   * - C4
     - No row read the start-up figures at codes +31 and -31, and noise.py analysed whatever
       operating point it found.
     - medium
     - Project rows started_code_plus31 and started_code_minus31. The held-code benches fail when an
       operating point is off the started one.
     - the two rows; tests/test_held_code.py
     - yes
   * - C5
     - At codes +-31 PSRR at 1 kHz was 31.0 to 41.4 dB and the line sensitivity 9 to 20 mV/V, because
       the tail current followed the supply (16.4% from 1.4 to 1.95 V at slow_cold).
     - high
     - Cascoded beta multiplier and tail. The pair's body effect leaves about 3% of gm1 over the
       supply range (design notes, Supply rejection at large trim codes).
     - psrr bench at the code found and at +-31; project rows psrr_code31 and line_sensitivity
     - yes
   * - C6
     - Gain margin 10.6 dB at fast_hot and PSRR at 1 kHz 42.7 dB at slow_cold before any layout.
     - medium
     - Rz = 100 kOhm with Cc = 1.6 pF, and a supply feedforward into X1.
     - loop and psrr rows at every corner on the extracted core and pair
     - yes
   * - C7
     - The +16 and -16 steps drifted 6.3% and 6.0% from -20 to 85 C at slow_cold, and the two signs
       gave steps of different size.
     - medium
     - The bias fix of C5, whose drains had followed temperature too. The asymmetry is by design:
       the DAC copies the core current, so a code that raises VREF raises its own LSB (switch
       currents in the ratio 1.084 at +16 and -16 at tt), and code 0 with SIGN = 0 carries -0.5 LSB.
     - tc bench at held codes +16 and -16; project rows trim_drift and tc_code16
     - yes
   * - C8
     - VREF peaked at 742 mV (tt), 704 mV (slow_cold) and 947 mV (fast_hot) on the 10 us ramp.
     - medium
     - Not changed yet. calibrate prints vref_peak_mv at every corner, and the figure stands in
       signoff/pending as overshoot until a row comes with the fix.
     - calibrate's vref_peak_mv
     - partly
   * - C9
     - In lowv RST_N stayed high while VDD ramped down, the clock ran through the off time, and in
       the 1.8 V run the clock and RST_N highs were 1.4 V.
     - low
     - The clock and RST_N follow the supply, RST_N falls as the power-down begins, and the first run
       is read up to that edge.
     - lowv rows; tests/test_measure.py (split on RST_N)
     - yes

   * - S1
     - Above the loop's bandwidth the Miller loop held PG to ground, so supply ripple from 200 to
       800 kHz reached VREF with a gain above one (-3.6 dB at 447 kHz at tt), and a 100 mV supply
       step moved VREF by up to 68 mV.
     - high
     - An output cell between the core's output and the VREF pin: a 1 MOhm poly and 20 pF MIM
       low-pass, bypassed from power-up until 16 clock cycles after the search ends (the
       sequencer's FILTER output), so the step to the trimmed level is not filtered.
     - psrr bench's psrr_min_db and the supply_step bench at every corner, rows psrr_min and
       supply_step; fault bypass_gate_on_filter
     - yes
   * - S2
     - The amplifier's NMOS load gave 60% of the output noise power, and the noise at 10 kHz was
       1.08 uV/rtHz against 1 uV/rtHz.
     - medium
     - The output filter takes the noise above its pole of about 7 kHz. The amplifier is unchanged
       for noise, since low gm/ID loads would break its neighbours (P4).
     - noise stretch row at every corner; the noise bench prints its three largest contributors
     - yes
   * - S3
     - VREF overshot to 627 mV at tt and 718 mV at fast_hot on the 10 us ramp, and to 654 mV over the
       40 tt samples.
     - medium
     - The output cell holds the core's output at VSS until an RC timer from VDD has run out and PG
       has left VSS, then releases it through the closed bypass.
     - calibrate's vref_peak_mv, rows vref_peak and vref_peak_mismatch; 100 ns and 1 ms ramps once
       (design notes, Output filter)
     - yes
   * - S4
     - The 128 resistor units sat in one row 789 um long, so a gradient of 1%/mm moved VREF by
       -1.13 mV and the TC slope by 3.3 ppm/C, and no bench could see it.
     - high
     - Two rows joined column by column, common-centroid in x and y, dummies at the row ends,
       strapped guard rings, a dummy ring round the PNP array, both taps out on the left.
     - gradient bench on the extracted core, rows gradient_vref and gradient_tc; core DRC and LVS
     - yes
   * - S5
     - The model's blocks ran at the eleven temperatures at which it was compared, so it agreed
       with the circuit by construction, and its R(T) fit was never used.
     - medium
     - Blocks at -20, 27 and 85 C, a law in temperature for every block, and model_agreement read
       only at the eight temperatures no block saw. A resized resistor counts by its own resistance.
     - model_agreement; tests/test_model.py (laws against known curves, a resized unit)
     - yes
   * - S6
     - Two of 40 fast_hot samples ended beyond one LSB, and the integrate gain was about 32 against
       100.
     - medium
     - The comparator's latch tail switched with the strobe and threw the stored latch gates by
       0.4 to 0.5 V. It is now a current source that stays on. The integrate gain is still 26 to 42
       against 100 (pending, four attempts in the design notes).
     - calibrate's residual_lsb, row residual_lsb over 40 fast_hot samples
     - yes
   * - S7
     - In a clone under a path with capitals every calibrating command bench failed, because ngspice
       lowercased the absolute path in the d_cosim model line.
     - low
     - The command benches link the sequencer into the run folder under a lowercase name, as
       signoff does for decks.
     - tests/test_held_code.py (a co-simulation from a folder with capitals)
     - yes
   * - P1
     - Nulling the 27 to 85 C chord moves the parabola's peak to 56 C and leaves about 28 ppm/C.
     - high
     - The TC procedure will read at -20 and 85 C, the ends of the range.
     - the tc_trim bench, not built yet (the TC trim is later work)
     - no
   * - P2
     - Two power-ups that end one offset code apart differ by 1.5 mV, about 43 ppm/C over 58 C.
     - high
     - The sequencer will get test access to read the offset code and load it back.
     - sar_bench's read and load, not built yet
     - no
   * - P3
     - Four TC bits cannot cover the population, and a switch on R1 cannot be built at 1.4 V, slow,
       -20 C.
     - high
     - Re-centre the core, five bits or more, and a PTAT knob or a TC knob with a level knob.
     - model row on saturated codes, not built yet
     - no
   * - P4
     - First-stage loads at low gm/ID would lift X1 and X2 to about 0.97 V at slow_cold, where the
       comparator's preamplifier, the pair's drains at fast_hot and the second stage cannot follow.
     - high
     - Noise is taken down by the output filter; the loads stay as they are.
     - the noise bench's headroom figures, rows comparator_tail_headroom (slow_cold) and
       pair_headroom (fast_hot)
     - yes
   * - P5
     - A bypass that opens at DONE filters the step to the trimmed level (46 mV at +-31), and
       settling ends at 137 to 197 us.
     - medium
     - FILTER rises 16 cycles after the search ends, once the core's output has settled at the code
       found.
     - row settle_mismatch over 40 tt samples; the startup bench's settle figures at codes +31
       and -31
     - yes

   * - Q1
     - DONE rose 16 clock cycles before FILTER, and FILTER needed the clock, so a clock stopped at
       DONE kept the output filter bypassed (a 100 mV supply step moved VREF by about 20 mV).
     - high
     - DONE follows FILTER on the next falling edge, so nothing changes after DONE and CLK may stop.
     - supply_step runs the chip through its own calibration with the clock stopped at DONE (row
       supply_step); sar_bench checks DONE after FILTER
     - yes
   * - Q2
     - The power-up hold's timer discharged only through its 2 MOhm, so after a 3 us dropout the
       hold stayed off and VREF peaked at 771 mV at tt on the re-ramp.
     - high
     - The timer is emptied while VDD is low, from a charge stored at the supply, and while PG sits
       near VSS.
     - dropout deck (rows dropout_peak and dropout_code); planted fault store_cap_on_vdd
     - yes
   * - Q3
     - The trim's error budget did not close at 1.4 V, slow, -20 C: half a step of up to 0.105 mV,
       the comparator's decision error and an offset seen only in calibration added to more than
       0.15 mV, and one of 40 parts missed lowv_calibrated.
     - high
     - X2 and a matched REF are equalized to the second stage's gate, where the closed loop holds
       X2, and the comparator compares X2 with REF; the step is about 0.1 mV; the bias units are
       four times larger, so the step spreads less.
     - trim_budget benches (rows trim_step_max, decision_error, calibration_offset); offset-left rows
       over 40 samples at 1.4 and 1.8 V slow_cold, tt and fast_hot; model row offset_code_spare;
       lowv_calibrated
     - yes
   * - Q4
     - pg_kick counted the loop's intended move to its trimmed level (11.66 of 12.1 mV at code -13),
       so a part with a large code failed a row meant for the kick.
     - medium
     - The figure is the excursion of VDD - PG outside the span from its held to its settled value,
       at most 2 mV; the trim's move is printed beside it.
     - rows pg_kick and pg_kick_mismatch; unit tests of the figure; row core_current_code31
     - yes
   * - Q5
     - The calibration might depend on the supply ramp: the search began about 10 us sooner after a
       100 ns ramp, before the ladder had settled.
     - low
     - The sequencer waits 48 cycles; with the REF equalize, X1 is shorted to X2 while the supply
       ramps, which a 100 ns ramp needs to rise without overshoot.
     - fast_ramp deck (rows fast_ramp_offset_left and fast_ramp_peak); dac_settle_fast (row
       trim_settle_fast_ramp)
     - yes
   * - X1
     - ff, high passives, 1.95 V: the bias start-up never let go; calibration missed, PSRR 19.5 dB
       at +31.
     - high
     - Two pull-ups in series, MS2 at 16 times MB3's W/L, CKICK from VDD.
     - corners fast_passives_high_cold and _hot, row bias_settled
     - yes

Suspected, not shown
--------------------

- OUT at a rail may kick PG when S_hold closes. Shown and fixed as C1.
- With OUT floating in calibration, the second stage's Cgd is Miller-multiplied on X2. The second
  stage is disabled in calibration, and the output tracker now drives its gate.
- The tap node (about 60 kOhm against the pair's gate capacitance) adds a pole at 3 to 9 MHz. The
  loop bench reads the margins with the extracted core and pair in place.
- At fast_hot the pair's drain headroom against the NMOS load's VGS is thin. The calibrate bench at
  fast_hot covers it.
