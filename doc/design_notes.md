# Design notes

Each design failure met on the way, with its cause and the fix. Unless a note says otherwise, the
figures come from block testbenches of the schematic at the corner named, with an ideal error
amplifier standing in for amavref_amp in the bench only.

## Core
- The divider pair of 40 and 38 units needed R1 of about 3.83 units for zero first-order TC. Four
  units gave -43 uV/C and 3.75 units +21 uV/C. We moved to 42 and 40 units (4.8% fewer on the
  B side, tap exactly at one half on both), where R1 is four whole units and R3 is 19 units for
  600 mV. The box TC is then 20 to 25 ppm/C at the three corners.
- Mirrors of W/L 84/6 gave gm Rs of 2.3 at fast_hot, because gm/ID fell to 10.6 there. W/L 200/4
  keeps gm/ID at 14 or more, so gm Rs is at least 3.1 at every corner.
- Units of L = 100 gave 5.5 uA per branch. L = 110 (6.3 kOhm at tt) gives 5.0 uA.
- The tap fraction of one half puts the amplifier inputs at 0.39 V at slow_cold and 0.30 V at
  fast_hot, lower than the 0.55 of VEB first planned. The pair and its load are sized for that range.

## Start-up
- A 3.0 MOhm sense load released the pull-down at 0.32 to 0.39 of the nominal current, too close
  to the start of the region where the divider asymmetry alone must carry the core. 3.6 MOhm
  releases at 0.27 to 0.32.
- The sense load is a poly resistor, not an NMOS. An NMOS load has no reference inside a block
  that sees only VDD, VSS and PG, so its trip point would move several-fold across corners, while
  the poly load tracks the core's resistors.
- At fast_hot the core starts by leakage alone (VREF passes 300 mV at 7.0 us without the start-up),
  so only tt and slow_cold show that the start-up is needed.

- With the DAC held at -31 (about 4.7 mV of offset towards less current) the analog top at tt
  cycled between 0.15 and 0.69 V instead of settling, and slow_cold failed at code 0 too. The cycle
  was large-signal: the amplifier's bias started late (below), the amplifier then drove PG to
  0.06 V, X2 wound to its rail, the overshoot turned the core off, and the start-up's unlimited
  pull-down slewed PG past its release point in 50 ns, faster than its sense node could follow.
  The pull-down has a 46 kOhm source resistor, so it sinks 8 to 14 uA, still above the amplifier's
  output pull-up.
- The amplifier's bias start-up used a pfet_01v8 pull-up gated by BN, which conducts only once
  VDD - BN exceeds about 1 V. The bias started at 1.76 V at tt and about 29 us into the run at
  slow_cold. An lvt pull-up and an MS2 four times MB3 start it at 0.65 to 1.0 V. That pull-up
  later held the bias on with fast transistors and high-value passives (Bias start-up).
- A start-up criterion read at one instant (40 us) passed an instance in such a cycle. The bench
  now requires VREF within 2% and TA - TB within 7 mV over the last 10 us.

## Testbenches
- A high-gain VCVS standing in for the amplifier found a false operating point at fast_hot (PG at
  -1400 V). The stand-in's output is limited with tanh.
- ngspice instance names are case-insensitive, so XRA_1 and XRa_1 collided.

## Amplifier
- A second-stage load copied from PG would have degenerated the second stage to a gain near 1,
  because OUT drives PG. The amplifier has its own beta-multiplier bias, which also keeps gm1 flat
  against the DAC's 1/R current over temperature.
- First-stage gain at fast_hot was 78.9 dB, set by the pair's gds. The pair went from L = 4 to L = 6.
- The pair's drain headroom at fast_hot was thin with the taps at 0.25 V. Its n-well is on VDD, and
  the body effect lifts the common source by about 0.2 V.
- S_hold's resistance formed a pole with the 12 pF on PG. Cc returns to PG instead of OUT, so S_hold
  sits outside the Miller loop.
- The bias start-up's pull-up with its gate on VSS fought the running bias (tail at four times its
  value). Its gate moved to BN, with two L = 20 devices in series.
- With the stage gate parked on VSS in calibration, the PG kick on leaving calibration was 69 mV.
  Parking it on X1 brought it to 18 to 31 mV, and lvt NMOS switches (below) to 3 to 4 mV at tt and
  fast_hot.
- At slow_cold (PG 0.64 V, VDD 1.4 V) the standard NMOS of each transmission gate was off and its
  PMOS barely on. S_hold, the stage-gate and the Cc switches use nfet_01v8_lvt.

## Calibration
- The first full-chip run ended at code -31 at tt with no mismatch. The StrongARM's reset threw
  about 30 fC onto each input, and because X1 is the low-impedance diode node and X2 is not, X2 ran
  up by 280 mV in every integration. The latch now sits behind a small resistor-loaded PMOS
  preamplifier, which nothing kicks back through (one stage of gain about 4 at first, two stages
  since attempt 3 under Calibration accuracy at the low supply).
- RDY falls on the same clock edge that resets the comparator and changes the DAC code, which
  injects charge into X2 (17 to 21 mV). EQ is released about 100 ns after RDY falls (140 ns at
  slow_cold) by an RC delay in the amplifier.
- The EQ transmission gate was almost off at slow_cold and its PMOS let go late, so its charge landed
  on one side. EQ is a single nfet_01v8_lvt.
- Parking Cc on X1 in calibration tripled the X1 time constant that the EQ hold must wait out. The
  Cc plate floats in calibration and keeps its charge.
- The DAC had a pole node per bit, each with two sign switches on X1 and X2. One shared pole and
  one pair of sign switches leave two switches on each node.

## Leaving calibration
- With S_hold open the second stage compared MCS against nine times MREP with nothing to close its
  loop, so OUT drifted to wherever mismatch sent it, up to 1 V from PG at fast_hot. An output tracker
  (a small PMOS pair with a mirror load, compensated by 100 fF from GATE to OUT) now drives the
  stage's gate while CAL is high, so the second stage follows PG. In a calibrate run at tt OUT stays
  within 0.3 mV of PG through calibration.
- CAL fell on the edge that dropped STROBE, while the comparator's ready signal still held X1 and X2
  shorted for about 100 ns, so S_hold reconnected OUT with the loop unable to answer. The sequencer
  now drops CAL, and raises DONE, on the falling clock edge half a cycle after the last decision.
- pg_kick_mv took its reference where CAL crossed VDD/2, after the switches had begun to act. It now
  takes the gate drive VDD - PG 0.1 us before the edge and looks 2.5 us past it. PG alone follows
  the supply's 2.4 mV bounce at each clock edge (about 240 uA through the bench's 10 Ohm source)
  through the hold capacitor, which the gate drive does not see.
- With OUT held, the exit still moved the gate drive by 5.0 mV at tt (signoff sim calibrate, tt, at
  the tracker commit). The stage-gate switch (W = 1) and the Cc switch (W = 2) drew enough channel
  charge as they closed to lift X2, GATE and the Cc plate by 12 to 14 mV. Both are now of minimum
  width: 1.5 mV at tt, 0.8 mV at slow_cold and 2.2 mV at fast_hot, with the gate drive held within
  0.16, 0.15 and 0.30 mV while CAL is high.
- Over mismatch the figure also holds the loop's move to its trimmed operating point, about 0.94 mV
  of gate drive per code step at tt (code +8 moved it 7.5 mV in sample 6 of a 6-sample run before
  the switch change). Codes beyond about 10 steps therefore read over the 10 mV of pg_kick_mv even
  with no transient at all.
- pg_kick_mv now reads the kick alone (review Q4). It is the largest excursion of VDD - PG outside
  the span from its held value, 0.1 us before CAL falls, to its settled value, the mean of the
  last 5 us of the run, up to 2.5 us after CAL falls. The move itself is printed as
  pg_trim_move_mv. The old figure read 12.1 mV in tt sample 9 of the clean-clone run at commit
  e7b6537, 11.66 mV of it the move to code -13, and the pg_kick rows now ask for 2 mV.
- At the nominal sample the kick is 0.62 mV at tt, 0.35 mV at slow_cold and 1.00 mV at fast_hot,
  all at code 0 (`signoff sim signoff/amavref.toml calibrate --corner tt,slow_cold,fast_hot
  --samples 0`, cell of commit e5dd401). Over the 40 tt samples it is 0.10 to 1.89 mV, the largest
  in sample 1 at code -4, with trim moves of -6.0 to +10.3 mV (`signoff sim signoff/amavref.toml
  calibrate --corner tt --samples 40 -j 2` at commit 543a0b9). The kick is a jump of the gate
  drive within 0.1 us of CAL's fall, up by as much as 1.9 mV or down by as much as 1.0 mV
  depending on the sample. A trim move in the same direction hides it, so the largest figures come
  from parts at code 0 or below, and sample 1 comes within 6% of the row's limit.
- The trim must leave the core well above its low-current region at either end of the range. The
  startup bench's analog tops at codes +31 and -31 put the core's output node, which carries M3's
  current into R3 and has no DC load, at 108.7% and 92.7% of the code-0 instance's level at tt,
  109.3% and 92.3% at slow_cold and 108.4% and 92.9% at fast_hot (`signoff sim
  signoff/amavref.toml startup --corner tt,slow_cold,fast_hot --samples 0`, commit e5dd401). Row
  core_current_code31 asks for at least 90% at the lower end.

## Held-code benches
- The tc, psrr, loop and noise benches calibrate at 27 C and then hold the code found. A `.temp 27`
  card placed after the corner's header wins over the header's own, and the bench fails unless every
  analysis in the calibration log ran at 27 C. Before this, noise.py calibrated at the corner's
  temperature, and it read -0 for a found +0 because it lost the sign of a zero magnitude.
- We first broke the reference loop at the core's mirror gates alone. That leaves the DAC's copy of
  PG on the driving side, a second loop through the amplifier that is positive feedback at positive
  codes. At code +31 at tt the return ratio at 10 Hz was -13.2, so the opened circuit was itself
  unstable and no margin could be read. The loop bench now breaks between the amplifier's PG pin and
  the PG net, so every loop passes the break while the Miller loop and the hold capacitor stay closed
  on the amplifier's side (loop bench at tt, commit 63d9846). The return ratio at 10 Hz is 68 to 70
  dB there, against 55.7 dB at the gate break.
- The +16 and -16 trim steps of C7 (25.33 and 23.45 mV at tt) are not set by the half LSB, because
  steps taken from the zero code of the same sign differ by as much. The DAC copies the core current,
  so a code that raises VREF raises its own LSB: the DAC's switch current was 41.78 nA at +16 and
  38.55 nA at -16 (ratio 1.084), against a VREF ratio of 626.45 to 575.94 mV (1.088), in a one-off
  operating point with the switch currents printed, copied from the tc deck at tt. The trim_drift_pct
  figure therefore takes the step as VREF(+16) - VREF(-16) over 33 LSB, since each code carries its
  half LSB.
- A `.dc temp` sweep in 1 C steps cost 18 s per analog top at tt and a supply `.dc` in 50 mV steps 67
  s, with gmin stepping failing at every point. Separate operating points with gminsteps=0 land on
  the same point within 20 uV in about 2.5 s each.

## Layout
- The first DRC of the core failed in the PNP area (ct.1_b, ct.4, li.3, li.6). The script placed the
  kit's PNP cell by its n-well corner, 0.765 um off its origin, so the collector contacts missed the
  local-interconnect ring. Only the MOS units take the well corner as origin now.
- `signoff run signoff/amavref_core.toml --only drc,lvs` then gave 216 ct.1_b errors (maximum
  length of mcon): contact centres on a half grid were rounded outwards to 0.175 um. The script
  rounds the centre to the grid first.
- The first wiring estimate was 11.7 Ohm in series with R1 and 10.3 Ohm with R3, against 5 Ohm. The
  first-metal bridges had been counted along their long side, and R1 sat 40 um from both the B
  divider and the emitters on 1.2 um tracks. R1 now starts beside the B divider's first unit, the
  PNP array sits over R1's far end, and the B and EMITTER2 tracks are 2 um wide: 2.27 Ohm for R1 and
  1.26 Ohm for R3 (wiring bench of signoff/amavref_core.toml).
- The extracted capacitance is far above the schematic's estimates: PG 210 fF, A 133 fF, B 141 fF,
  the three mirror sources 108 to 118 fF, VREF 160 fF and EMITTER2 34 fF, where the Cw_ lines had 5
  to 30 fF. These nodes sit at 5 to 45 kOhm, so their poles lie above 30 MHz.
- C3 re-run: with four W = 50 two-finger units per mirror and the extracted core and pair, the 40
  tt samples of vref_trimmed_3sigma gave 595.20 to 604.33 mV at 3 sigma (sigma 1.52 mV), against
  594.37 to 605.29 mV with the single W = 200 devices (signoff sim calibrate --samples 40 on the
  layout branch, before the changes of Leaving calibration).

- The one-row resistor array put R3 at x = 65.7 um, R1 at 137.2 and the two halves of divider A at
  276.9 and 537.4. A sheet-resistance gradient of 1% per mm along the row moved VREF by -1.138 mV
  and the -20 to 85 C chord slope by 3.23 ppm/C (signoff sim gradient --corner tt at commit 6afc728),
  against 0.2 mV and 1 ppm/C. We redrew the array as two rows joined column by column, with every
  ratio group centred within 3.3 um in x and 3.1 um in y: 0.022 mV and 0.054 ppm/C at tt, 0.022 mV
  and 0.053 ppm/C at slow_cold, and 0.029 mV and 0.052 ppm/C at fast_hot (signoff sim gradient at
  each corner, commit db350cf).
- With the gradient deck's tolerance tightened to reltol = 1e-6, source stepping failed at -20 C at
  tt and the nominal chord slope read +19.1 ppm/C instead of -12.9, while every point stayed inside
  the started-point window (working tree after commit a9da776). The deck keeps the benches'
  tolerance, which leaves about 6 uV of scatter at fast_hot, and the bench now fails when any
  stepping fails.
- A string of odd length cannot be split evenly between the rows. If A's last upper unit and first
  lower unit shared a column, the halves' centroids would lie 5.9 um apart across the rows, about
  0.45 ppm/C under a gradient across them. Both single units sit in the upper row instead, and the
  single units of the three degeneration strings fill the lower row under them.
- The first LVS of the two-row core found VDD shorted to TA (signoff run signoff/amavref_core.toml
  --only drc,lvs on the working tree before commit 4b72297). The script had stacked TA up to fourth
  metal on the pad of column 36, where VDD rises on third metal. TA now stacks at column 35.
- The same run gave 126 m1.3ab errors at the gaps of the guard-ring straps, which met the 0.28 um
  spacing of wide first metal with 0.2 um, mcon spacing errors (16 in the KLayout deck) where the strap's contacts met the
  generator's contacts at the ring's corners, and one via1 spacing error from rounding each cut's
  position on its own. The gaps are 0.3 um, the strap's contacts stop 0.3 um short of the ring's
  sides, and the cut rows are rounded once at their start.
- The first wiring estimate gave 4.06 Ohm for R3 and 7.48 Ohm for TA (make layout on the same
  working tree). The links between the rows had been counted along their 4 um width instead of their
  2.7 um length, and TA left on a fourth-metal strip only 1.5 um wide. With the links counted along
  their length, R3's one crossing lane 4 um wide and TA's strip 5 um wide, the estimate is 2.91 Ohm
  for R3 and 2.57 Ohm for TA.

## Supply rejection at large trim codes
Block testbenches of the analog top with the code held (schematic, .op checked on the started
point), and the psrr, loop and tc benches once they existed.
- The trim's input-referred size is I_DAC/gm1, and the tail followed the supply. In the first cut
  the drains of MB2 and MB4 in the beta multiplier moved with VDD: at slow_cold and code +31 the bias
  rose 12.9% and the tail 16.4% from 1.4 to 1.95 V, and the line sensitivity was 20.2 mV/V
  (14.9 mV/V at tt). Every PMOS of the bias and the tail now has a W=16 L=8 lvt cascode from VC,
  which a resistor holds 0.17 to 0.24 V below BP, and MB3 and MB4 are self-cascodes with lvt tops.
  The tail now moves 0.29 to 0.39% over the supply range, and the line sensitivity at codes +31 and
  -31 is 2.1 to 3.6 mV/V at the three corners.
- With the tail fixed, gm1 still rose 3.1% from 1.4 to 1.95 V at slow_cold. The pair's n-well is on
  VDD, so its body bias and slope factor follow the supply. With the body held at a fixed 1.4 V in a
  block bench, gm1 moved only 0.67%. Three remedies were tried and dropped, because each cost more
  elsewhere:
  - The well lifted above COMMON by a resistor in the tail gave 0.3 to 1.6 mV/V at +31, but the
    pair kept only 0.12 V of VSD at fast_hot and the DC loop gain fell from 69 to 48 to 51 dB.
  - lvt loads, an lvt second stage and the well on COMMON gave at most 0.92 mV/V, but the
    amplifier's DC gain at fast_hot was 70.6 dB, under its 80 dB budget.
  - A replica constant-gm bias with its PMOS pair at the COMMON level raised the bias current
    (+1.1% at slow_cold) instead of lowering it. A first version whose replica gate level came from
    the loop's own current latched at BP = 0.16 V with 37 to 190 uA of tail current.
  PSRR at 1 kHz at slow_cold and code +31 is therefore 45.0 dB, against the 46 dB we aimed at on the
  schematic (the row asks for 40 dB).
- At code 0 PSRR at 1 kHz was 43.8 dB at slow_cold, because the loop could make PG follow VDD only
  through an input error (0.59 mV at 1 kHz). A 1.6 pF capacitor in series with 1 MOhm now feeds the
  supply's current into X1, so the Miller integrator moves PG with VDD by itself: 57.4 dB, with no
  change to the margins. The branch is opened in calibration, as Cc is.
- The gain margin was 10.4 dB at fast_hot, code -31, with Rz = 220 kOhm and Cc = 1.25 pF, because
  the zero lifted the loop gain near 1.5 MHz. Rz = 100 kOhm with Cc = 1.6 pF gives 15.8 dB or more
  at every corner and at codes 0 and +-31.
- The same bias fix removed the trim step's drift at slow_cold (-6.3% to -0.8% from -20 to 85 C),
  since the drains of MB2 and MB4 had followed temperature as well as the supply.
- With the bias units four times larger for the trim step's spread (Trim budget), PSRR at 1 kHz at
  code +31 and slow_cold rose from 45.0 to 47.5 dB on the extracted core and pair, above the 46 dB
  we had aimed at before drawing, and the line sensitivity at +31 fell from 3.65 to 2.59 mV/V
  (clean-clone .ci/run at commit b07cdab). The figures are of the nominal part, so the matching is
  not the cause; the longer units (L = 8 in place of 4 for the PMOS, 16 in place of 4 for the NMOS
  mirror) have a higher output resistance, and the tail follows the supply less, which we believe
  but have not isolated. psrr_code31_design left signoff/pending.

## Crossings of the ranges
Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow (`make crossings`, scripts/crossings.toml, on the circuit of commit d74f988). The
slow and cold crossing (ss, -20 C, 1.4 V) is the slow_cold corner itself. The others
are fast transistors at 85 C and 1.4 V with low-value passives, and slow transistors with low
passives at -20 C and 1.4 V. Fast transistors with high-value resistors and capacitors at 1.95 V
broke the amplifier's bias start-up (Bias start-up, below), so they are now two corners of the
main configuration, at -20 and 85 C, where every row runs. The core and the input pair are
extracted, the other blocks schematic. The comparator and the sequencer have no bench of their
own and are judged in calibrate.

| Bench | Figure | fast_hot_lowv | slow_passives_low |
|---|---|---|---|
| startup | started | 1 | 1 |
| startup | started_code_plus31 | 1 | 1 |
| startup | started_code_minus31 | 1 | 1 |
| startup | vref_mv | 598.01 | 599.61 |
| untrimmed | vref_mv | 597.85 | 599.47 |
| dac_settle | trim_settle_lsb | 0.020487 | 0.0092757 |
| calibrate | vref_mv | 598.01 | 599.6 |
| calibrate | done | 1 | 1 |
| calibrate | code | 0 | 0 |
| calibrate | residual_mv | 0.029257 | 0.035474 |
| calibrate | settle_us | 90.007 | 90.008 |
| calibrate | pg_kick_mv | 0.64997 | 0.59289 |
| calibrate | pg_hold_mv | 0.11102 | 0.15154 |

## Bias start-up
- With fast transistors, high-value resistors and capacitors and 1.95 V the amplifier's bias
  start-up never let go. Its one lvt pull-up (W=0.42 L=20, gate on BN) drew a current that grows
  with VDD - BN, while MS2, at four times MB3's W/L, sank one that follows the bias, which the
  high-value resistors make lowest. At -20 C the bias cycled: VDD - BP swung by 24.6 mV peak to
  peak after DONE, and the nominal part's search ended at code +8 with 0.667 mV of offset left. At
  85 C the bias rested with MS3 on, the tail followed the supply, and PSRR at 1 kHz at code +31 fell
  to 19.5 dB (signoff sim of calibrate and psrr at the corners fast_passives_high_cold and
  fast_passives_high_hot on the circuit of commit c53984e). The sign-off corners hid it, because
  fast_hot has low-value passives and code 0 carries no trim current.
- `make bias-crossings` simulates the bias alone at five processes, three passive corners, -20, 27
  and 85 C, 1.4 and 1.95 V, on 10 us and 100 ns ramps and through a 3 us dropout. On the old
  circuit KICK ended above 50 mV in 28 of the 180 runs on the two ramps, up to 651 mV.
- MS2 four times wider (W=32) with the one pull-up held KICK at 11 mV, but a pull-up four times
  wider lifted it to 0.5 V again. Four pull-ups in series held it within 3 mV, and within 25 mV
  with pull-ups eight times wider, but the bias started later in the ramp (9.2 us against 6.6 us)
  and overshot further, so the trim settled to 0.181 LSB of the 0.2 allowed at
  fast_passives_high_hot on the 100 ns ramp (dac_settle_fast).
- Two pull-ups in series with MS2 at W=32 L=4, sixteen times MB3's W/L, held KICK within 6.0 mV
  over the 180 runs, but MS2 then lets go while the bias is still low. After a 3 us dropout the
  supply's fall leaves BP and VC below VSS, the bias re-ramps partly on, MS2 holds KICK low, and
  the bias took tens of us to grow. The dropout bench's re-ramp then peaked at 621.3 mV at tt
  (clean-clone .ci/run at commit d7b4916), against 599.8 mV before.
- We kept those sizes and added CKICK, 0.5 pF from VDD to KICK, which lifts KICK while the supply
  ramps. The re-ramp peaks at 599.8 mV at tt again (clean-clone .ci/run at commit c968062). `make
  bias-crossings` on
  the circuit of commit c968062 gives KICK within 6.0 mV after the 10 us and 100 ns ramps and
  within 27.5 mV with the pull-ups four times wider, VDD - BP within 0.041 mV from 90 to 150 us,
  and the bias started by 6.2 us on the 10 us ramp and by 0.11 us on the 100 ns ramp (6.6 and
  0.19 us before). Seven us after a dropout's re-ramp the bias is still up to 167 mV of VDD - BP
  from its final value (ss, low passives, 85 C, 1.4 V), as it was on the circuit of commit c53984e
  (146 mV).
- In the clean-clone .ci/run at commit c968062 every row holds at the two new corners. The
  nominal part finds code 0 there with 0.046 and 0.042 mV left, VDD - BP moves by 0.014 and
  0.040 mV after DONE, and PSRR at 1 kHz at the worse of codes +31 and -31 is 53.7 and 54.6 dB.
  Over 21 mismatch samples at fast_passives_high_cold every part found the code that its offset
  asks for within one, with at most 0.070 mV left, VDD - BP moving by at most 0.018 mV
  after DONE, and VREF at 600.1 mV mean and 1.54 mV sigma (signoff sim calibrate --samples 21 on
  the circuit of commit c968062).
- CKICK also lets the amplifier catch the core on a re-ramp without the output cell's hold. The
  planted fault store_cap_on_vdd, which keeps the hold's timer charged through a dropout, took
  VREF to 770.6 mV at tt before (Power-up hold after a dropout, below), and now to 599.8 mV at tt
  and 629.9 mV at fast_passives_high_hot, under the 630 mV that dropout_peak allowed (the same
  .ci/run). A dropout can
  come while the receiver runs, so dropout_peak now holds VREF inside the 2% window of
  vref_corners (612 mV), where the healthy cell peaks at 598.3 to 601.6 mV.
- The devices added to the start-up move the mismatch draws, so each 40-sample row now sees other
  parts. In that run tt sample 32 kicks VDD - PG by 2.65 mV on leaving calibration (row
  pg_kick_mismatch, at most 2 mV), and with CKICK shrunk to 1 um sides, which keeps the draws, the
  sample gives 2.653 mV (signoff sim calibrate --samples 40 on that circuit). The tail is the
  part's own, and the row stands in signoff/pending.
- Over 21 mismatch samples at fast_passives_high_hot, PSRR at 1 kHz at codes +31 and -31 is 52.9
  to 56.3 dB and at the code found 60.7 to 65.2 dB (signoff sim psrr --samples 21 on the circuit of
  commit d74f988). That covers 14 samples. The other 7 stop at the bench's check that the code found
  leaves TA - TB within 1 mV. Each held top in the psrr deck draws its own mismatch, so the code
  that the chip's calibration found does not null that top's offset (TA - TB of -0.81 to 1.34 mV
  at the found code over fast_hot samples 1 to 7, with the same 2 of 7 stopped). No CI row runs the
  psrr bench with mismatch.
- The bias still overshoots as it starts and returns over some 20 us with high-value passives at
  85 C, so the trim settles to 0.180 LSB of the 0.2 allowed on the 100 ns ramp at
  fast_passives_high_hot (0.093 LSB on the 10 us ramp, and 0.051 LSB or less at the three sign-off
  corners, the same run).
- At fast_passives_high_cold source stepping fails on the four held tops of the psrr and loop
  decks, and ngspice's 10 us transient fallback stopped before the bias and the core had settled
  (TA - TB 17.4 mV at code -31, against 3.07 mV when that top alone converges by source
  stepping). Those decks set a 300 us fallback, which lands on the started point.

## Sequencer and chip testbench
- With two adc_bridge thresholds, every clock edge that fell between two timepoints passed an
  unknown state, and Verilog counts both 1-x and x-0 as an edge. The sequencer saw doubled edges,
  entered calibration after 25 cycles and lost its strobes. The bridge has one threshold at VDD/2.
- A pfet_01v8_lvt at L = 0.15 gave "could not find a valid modelname": its minimum L is 0.35 um.
- A wide, short comparator tail decided during the 2 ns STROBE edge and inverted both signs at
  fast_hot with 0.35 V inputs. A weak tail (W/L 1/1) moves the decision after the edge.
- The d_cosim instance cannot be restarted after an ngspice reset (the co-simulator reports 0 ports),
  so the lowv bench runs both supplies in one transient with a power cycle between them.
- A 200 us chip transient took 48 s at tt with reltol = 1e-4. Each clock edge costs about 20
  timepoints because of the pulse source's breakpoints. reltol = 1e-3 halves the time.

## Model
- The DC loop that holds the amplifier block at its operating point first had the wrong sign, and
  the point landed with 958 mV across the amplifier's inputs (model bench at tt, first run). The
  loop's sign is reversed.
- A fixed PG sweep of 0.70 to 1.45 V in the mirror block missed PG at slow_cold, and the first
  slow_cold run failed with no operating point at -20 C. The sweep now runs from VDD - 1.25 V to
  VDD - 0.35 V.
- Operating points of every amplifier instance at 11 temperatures took 41 s of analysis, each .op
  needing source stepping, and a .dc temp sweep ran past 10 minutes before it was stopped. The
  amplifier block now reads the code found at all 11 temperatures and the trim codes and slopes at
  -20, 27 and 85 C only, about 17 s at tt.
- The first reader of the extracted core's resistor strings found no TA or TB string, because it did
  not end a string at a subcircuit port. It does now.
- Agreement by construction. The blocks ran at the same eleven temperatures at which the model was
  compared with the circuit, the amplifier's offset was read at each of them, and the fitted R(T)
  was never used (replacing it changed VREF by nothing). The blocks now run at -20, 27 and 85 C,
  every block follows a law in temperature between them (doc/model.md), and model_agreement is
  read only at the eight temperatures of the sweep that no block saw. At tt that difference is
  0.051 mV, and 0.052 mV at the fitted temperatures (signoff sim model --corner tt at commit
  eb28b14 with this change), so the laws add nothing visible to the constant offset the model
  already had. A resistor of another size in a string now counts by its own resistance, which a
  block reads, where before every unit counted as one.

## Sequencer testbench and flow
- In Icarus 13, `$isunknown` of a concatenation that holds a wire returned 1 with every bit known.
  The trim-loop model then answered X, and every calibration of the first sweep ended at an unknown
  code (sar_bench, first run of rtl/tb/amavref_seq_tb.sv). The bits now pass through a function
  argument before the test.
- Releasing RST_N exactly on a rising clock edge is a race in zero-delay simulation, which moved the
  CAL edge by one cycle at random. The testbench releases reset 1 ps before or after an edge, or
  mid-phase, and never on it.
- The flow's worst setup slack (96.6 ns at the slow corner, sar_flow at commit 108cdd9) is the
  100 ns bound on the reset release, not a clocked path. The tightest figure is hold at the fast
  corner, 0.126 ns on the synchroniser's two flops, above the 0.1 ns margin given to the flow.
- Synthesis places a conb_1 tie cell for the synchroniser's first stage. The closing notes of signoff
  report that this cell can break npc.2 in a GDS DRC that the router's own check does not see. No
  GDS DRC of the sequencer is run here.

## Calibration accuracy at the low supply
The lowv_calibrated row needs the amplifier offset left after trim within one LSB (0.15 mV) in
every one of 40 samples at slow_cold, at 1.4 V and again at 1.8 V. We record each attempt here.

- Attempt 1 (the design as first joined, signoff run of 2026-12-25 at commit 5758e75): 14 of 40
  samples calibrated. Every run started, DONE rose and every code stayed inside its range, but the
  offset left reached 0.58 mV at 1.4 V and 0.42 mV at 1.8 V, with a sigma of about 0.25 mV. The
  comparator offset (4 to 6 mV sigma) over an integrate gain of 30 to 50 and DAC steps about
  0.5 LSB off account for most of it.
- Attempt 2 (commit 1fe4142): measured on the first 8
  lowv samples at slow_cold, the residual sigma fell from 0.25 to 0.12 mV at 1.4 V and from 0.17 to
  0.11 mV at 1.8 V, and 6 of 8 samples calibrated against 4 before. The changes:
  - The comparator's 4 um2 preamplifier pair gave 6.8 mV of offset sigma, about one LSB after the
    integrate gain of 45. The latch now sees the preamplifier through two 100 fF MIM capacitors,
    with its gates tied to PRE1 while STROBE and RDY are high (EQ has X1 and X2 shorted then), so
    the preamplifier's offset is stored. 2.2 mV sigma is left.
  - The storage switch must open before the latch resets, because the reset pulls PRE1 and PRE2
    down by about 0.4 V through the capacitors. Opening it on a delayed RDY gave a 17 mV offset.
  - DAC branches parked on VDD put 0.4 to 0.9 fC into X1/X2 with every trial code (3 to 4 fC at
    1.8 V, where one LSB integrates about 0.8 fC). They now park on a node 5 to 10 mV below X1,
    a diode fed with a copy of the core current, and inject 0.01 to 0.13 fC.
  - The standard NMOS sign switches dropped 85 mV, so every new trial current started short for
    100 to 300 ns. lvt sign switches settle in under 50 ns.
  - Still open: the stored-offset comparator shows about 1.5 mV of hysteresis towards its last
    decision, and up to 0.45 LSB of offset differs between calibration and normal mode (the
    second stage's replica is the suspect). Together they fail sample 6.
  - In the clean-clone CI run of this commit, 28 of 40 samples calibrated. The offset left after
    trim reached 0.32 mV at 1.4 V and 0.17 mV at 1.8 V.
- Attempt 3 (commits 34af868, 5c97905 and the equalize commit after them): each step was measured
  with `signoff sim` on the 40 lowv samples at slow_cold. The offset left after trim was first
  compared, sample by sample, with DC operating points of the analog top at held codes (the code the
  search should have found) and with the X1/X2 waveforms of the decisions.
  - At slow_cold and 1.4 V one step of the DAC is 0.17 mV at the amplifier input (0.21 mV in
    sample 6), not 0.15 mV, so rounding alone leaves up to 0.085 to 0.105 mV and only about
    0.05 mV is left for every decision error.
  - The comparator, alone on a bench with its input stepped around zero after a forced 1 and after a
    forced 0, tripped at +1 to +2 mV at X1/X2 with 0.25 to 0.75 mV of hysteresis, also with no
    mismatch. While
    RDY was high both latch gates were tied to PRE1, so the latch's kick at each decision landed on
    PRE1 alone, and 2 to 14 mV of PRE2 - PRE1 was still left when storage ended. The latch gates
    now rest on LREF, a replica of one preamplifier output: trip point within 0.25 mV of zero, 0.25
    mV of hysteresis (tt at 1.8 V and slow_cold at 1.4 V). 32 of 40 calibrated (working tree, not
    committed alone).
  - With mismatch (three seeds) the comparator still tripped 0.7 to more than 3 mV from zero, the
    latch's own offset over a preamplifier gain of 4.4 (slow_cold, 1.4 V), and at fast_hot its
    decisions inverted within 1 mV of zero. A second preamplifier stage leaves about 1 mV or less
    and no inverted window, with 0.5 to 0.8 mV of hysteresis at slow_cold. 35 of 40 (commit
    34af868).
  - The trim DAC had not settled when calibration began. After the supply ramp the ladder's nodes
    are pulled far above their operating point while its bias rises, and the low end, at 1 to 2 nA,
    discharges them slowly. In a block bench of the DAC at slow_cold and 1.4 V, 45 us after the
    start of the ramp (the first decision), code +1 (one LSB and the half LSB) gave 18% of its final
    current and code +16 gave 96%, and the half LSB alone settled about 70 us after the ramp. Ladder
    units of W=2 L=8 in place of W=4 L=16 reach 99.8% 35 us after the start of the ramp, at twice
    the mismatch (MSB step sigma 0.29 against 0.14 LSB in 30 DC samples). The new dac_settle bench holds this (2.47 LSB before,
    0.0002 LSB after). 36 of 40 (commit 5c97905); all four misses were at 1.8 V, 0.16 to 0.20 mV
    high, and the offset left at 1.8 V averaged +0.047 mV.
  - The equalize switch's release put X2 2 to 4 mV off X1, which the mirror returns only over about
    150 ns; the charge grows with the gate swing, hence the bias at 1.8 V. The switch is now of
    minimum width (W = 1 to 0.42).
  - With the minimum-width switch all 40 samples calibrated: the offset left after trim stays within
    0.117 mV at 1.4 V and 0.114 mV at 1.8 V (sigma 0.063 and 0.050 mV), and the shift between the
    supplies within 0.30% (signoff sim of the equalize commit). The clean-clone .ci/run at commit
    2a17a1c gave the same figures, and lowv_calibrated is met on the schematic.

## Output filter
The core's M3 drains into R3 at the core's output node, and the VREF pin now sits behind an output
cell (amavref_out) between that node and the pin. Above the loop's bandwidth (0.22 to 0.33 MHz) the
Miller loop holds PG to ground, so the supply reached the core's output with a gain above one from
200 to 800 kHz (lowest PSRR -3.6 dB at 447 kHz at tt, psrr bench at commit 71217ba). The cell has
three parts:

- A low-pass outside the loop, 1 MOhm of res_high_po_0p35 into 20 pF of cap_mim_m3_1. With the
  core's own 120 kOhm the pole sits near 7 kHz, well above 1 kHz, so the psrr row at 1 kHz is held
  by the loop as before.
- A bypass transmission gate across the resistor, closed while the sequencer's new FILTER output
  is low. FILTER rises on the 16th rising clock edge after the search ends, 15.5 us after CAL falls. The
  core's output moves to the trimmed level only as CAL falls, by about 1.5 mV per code step (46 mV
  at +-31), and it settles with about 3 us (R3 against the 22 pF). Sixteen cycles leave e^-5 of
  that step, 0.3 mV at +-31, for the filter to finish. With FILTER at eight cycles, as first
  planned, 3.8 mV would be left at slow_cold, above the settle band of 3 mV, and the filter's
  25 to 53 us would then set the settling.
- A power-up hold. An NMOS with 120 kOhm in series pulls the core's output to half its level, and
  the pin with it through the closed bypass, until an RC timer from VDD (2 MOhm and 5 pF) has run
  out. The timer covers fast ramps, where the core overshoots before the amplifier catches up. A
  ratioed gate on PG keeps the timer empty while the amplifier holds PG near VSS, as it does on slow
  ramps until VDD reaches about 1.1 V, and a stored charge empties the timer whenever VDD drops
  (Power-up hold after a dropout, below). The hold needs no reset, because the untrimmed reference
  must reach the pin with RST_N held. On the 10 us ramp it lets go at 11.0 us at tt, 13.1 us at
  slow_cold and 9.7 us at fast_hot, and the pin then rises with about 3.5 us to the core's level.

The hold took four attempts:

- The first hold had the timer alone. On a 1 ms ramp at tt the timer followed VDD, let go at about
  0.5 V, and VREF peaked at 685.8 mV with VDD near 0.9 V, where the amplifier still held PG at
  0.002 V and the core ran at the current its headroom allowed (calibrate deck with a 1 ms ramp,
  outside CI, at commit 5116197). The hold now also stays on while PG is near VSS.
- The first PG gate (one L = 8 PMOS against a W = 1, L = 1 lvt NMOS) kept the pin at 13.3 mV through
  a whole calibrate run at slow_cold (signoff sim calibrate --corner slow_cold at commit fea7d57).
  PG sits at 0.48 V there, and the gate's trip point was within 40 mV of it.
- The second (two L = 20 PMOS against a W = 8, L = 0.5 lvt NMOS, trip at 0.40 V at slow_cold) still
  left the hold half on at slow_cold with the code held at +31, where PG is lower. VREF crept from
  630 to 648 mV between 30 and 40 us, so started_code_plus31 read 0 (signoff sim startup --corner
  slow_cold at commit 3cbded2), and the held bench of the drawn core read 594.9 mV at code 0.
- The gate now has three L = 20 PMOS in series against a W = 40, L = 0.5 lvt NMOS, and two inverters
  after it, so HOLD is either on or off. DC sweeps of the gate alone put its trip point at 0.34 V at
  slow_cold and 1.4 V, 0.32 V at tt and 0.25 V at fast_hot, and at 0.13 to 0.27 V with VDD at 0.6
  to 1.0 V, where PG stays under 0.08 V while the amplifier is railed. The extra gate area on PG is
  about 0.4 pF, against some 20 pF of mirror gates.
- With that gate the +31 instance at slow_cold still crept from 634 to 649 mV between 30 and 40 us
  (startup at slow_cold, first with the core node held at VSS and then through a resistor). The
  same run with the hold disabled crept as much, and VREF trailed the core node by 10 mV. The
  minimum-width bypass had about 250 kOhm at slow_cold, where body effect leaves the NMOS near its
  threshold, so the 22 pF followed the core's own slow approach at +31 with another 5 us. At W = 4
  the window reads 6.5 mV and started_code_plus31 is 1 (signoff sim startup --corner slow_cold
  on the cell of commit 1850566), and the opening kick is 0.06 mV at slow_cold and 0.12 mV at tt and fast_hot.
- The hold first shorted the core node to VSS, which puts M3 into triode and changes its gate charge
  on PG as it lets go. It now pulls the node through 120 kOhm, about R3, which halves it and keeps
  M3 saturated (0.36 V at the largest overshoot current). The slow_cold runs above showed the same
  creep either way, so this change is a precaution, not a repair.

We chose the filter over a stage that makes PG follow VDD, because the amplifier belongs to another
block and the review's figures for a feedforward resistor of 100 kOhm alone (27.3 dB at 100 kHz, but
still 3 dB of gain at 631 kHz) left the peak in place. The review's ideal 1 MOhm and 20 pF gave 28
to 31 dB, and 500 kOhm with 20 pF 23.1 dB.

Figures with the filter in, at the nominal sample of each corner (`signoff sim signoff/amavref.toml
BENCH --corner CORNER --samples 0` at commit 1850566; the commits after it change comments and
documents only). The psrr, supply_step, loop and noise benches simulate the extracted core and pair,
the transients the schematics.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Lowest PSRR, 10 Hz to 10 MHz, code found and +-31 (dB) | 29.3 | 29.7 | 29.5 |
| where (kHz), code | 200, +31 | 126, +31 | 282, +31 |
| PSRR at 1 kHz, code found (dB) | 68.3 | 57.0 | 70.7 |
| PSRR at 1 kHz, the worse of +31 and -31 (dB) | 50.7 | 45.1 | 51.0 |
| DC line sensitivity, the worst code (mV/V) | 3.27 | 3.63 | 3.44 |
| Output resistance at 10 Hz (kOhm) | 1118 | 1209 | 1016 |
| 100 mV supply step, largest excursion, up / down (mV) | 2.47 / -2.60 | 2.60 / -2.52 | 2.32 / -2.42 |
| Supply step, back within 0.1% (us) | 4.6 | 5.7 | 3.6 |
| Output noise at 10 kHz (uV/rtHz) | 0.586 | 0.500 | 0.692 |
| Phase margin, worst of the code found and +-31 (deg) | 66.4 | 72.8 | 64.3 |
| Gain margin, worst of the code found and +-31 (dB) | 14.95 | 13.02 | 14.31 |
| Highest VREF on the 10 us ramp (mV) | 599.6 | 600.0 | 597.8 |
| Ramp start to settled and done (us) | 52.0 | 52.0 | 52.0 |
| Supply current after calibration (uA) | 26.64 | 20.88 | 33.64 |
| Settling with the code held at +31 / -31, FILTER at 67.5 us (us) | 27.5 / 22.7 | 34.0 / 26.7 | 21.8 / 20.3 |
| Untrimmed VREF at 40 us, reset held (mV) | 599.38 | 599.52 | 597.71 |

Over the 40 tt samples (`signoff sim signoff/amavref.toml calibrate --corner tt --samples 40` at
commit 738cb14) VREF peaks at 597.6 to 619.0 mV and settles at 52.0 to 57.4 us. Both extremes are
sample 14, which ends at code -12. Its peak is its untrimmed level during calibration, 18 mV above
the trimmed 600.8 mV, and its settling is the step to the trimmed level after DONE.

The output resistance at the pin is now the filter's 1 MOhm, which the pin's load (2 pF and a MOS
gate) does not mind, but a user who puts a DC load on VREF would see it. The supply current rose by
about 0.01 uA at tt, the PG gate's pull-up. The gain margin at slow_cold and code -31 moved from
13.03 to 13.02 dB with the PG gate's area on PG.

### Supply ramps of 100 ns and 1 ms
We ran the calibrate deck once with each ramp at each corner, outside CI (the deck signoff writes for
calibrate at commit 1850566, with the ramp and the run's length changed). VREF never passed 630 mV:

| Ramp | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 ns, highest VREF (mV) | 599.6 | 601.5 | 597.8 |
| 100 ns, VREF after calibration (mV) | 599.41 | 601.52 | 597.71 |
| 1 ms, highest VREF (mV) | 608.3 | 602.2 | 600.5 |
| 1 ms, VREF after calibration (mV) | 599.41 | 599.74 | 597.71 |

With the 1 ms ramp VREF passes 300 mV at 430 us (tt), 673 us (slow_cold) and 304 us (fast_hot),
where VDD is 0.77, 0.94 and 0.59 V. The 100 ns ramp at slow_cold ends 1.8 mV higher than the
10 us ramp, at code 0 with -0.10 mV of amplifier offset left against +0.06 mV. The design before the output cell
ends the same way with the same 100 ns ramp (601.52 mV and -0.10 mV at commit a0c538d, where VREF
peaked at 643.9 mV on the way), so this comes from the calibration, not from the filter. We have not
found its cause. The calibration waits 32 cycles after reset whatever the ramp, so with a 100 ns
ramp it begins about 10 us sooner after the supply rose.

We could not reproduce that figure from a clean deck. benches/fast_ramp.sp (calibrate.sp with the
bench's ramp parameter at 100 ns, so that RST_N and the clock follow the fast ramp) on the cells of
commit 08cb964 ends at slow_cold at code 0 with +0.0612 mV left and VREF at 599.74 mV, the same to
the last digit as the 10 us ramp (signoff sim fast_ramp calibrate --corner slow_cold in a worktree of
that commit), and at tt and fast_hot as well. The recorded -0.10 mV therefore came from the set-up
of that run, not from the calibration. The fast ramp did show two faults of the new trim:
- With X2 equalized to GATE alone (commit 504a335), VREF peaked at 624 mV at tt and 796 mV at fast_hot
  on the 100 ns ramp. HOLD starts at VSS, so EQ is on for about 200 ns while the supply ramps, and the
  old equalize to X1 had clamped X2 at the diode's level while the tail came up. X1 is now shorted to
  X2 by a switch gated from a NOR of HOLD and CAL, which never moves in calibration: 597.99 to 600.18
  mV. Two switches in series, one gated by CALB, left 0.021 to 0.061 mV of offset in calibration
  through their middle node, and an lvt switch leaked 0.10 mV into X2 at fast_hot.
- With the bias units four times larger (Trim budget, below), the bias settles more slowly after the
  ramp. At the 32-cycle wait, code +3 still drifted by 0.25 LSB of 0.1 mV at slow_cold after a 10 us
  ramp and by 0.49 LSB after a 100 ns one. The sequencer now waits 48 cycles: 0.047 and 0.051 LSB
  at the worst corners (rows trim_settle and trim_settle_fast_ramp, signoff sim dac_settle
  dac_settle_fast at the three corners at commit 0ba0fcc). The search then starts 50 us after a 100
  ns ramp, later than it did after a 10 us ramp before. With the two-cycle trials of the next section,
  DONE rises 90 us after the start of a 10 us ramp.

## DONE after the output filter
DONE rose with CAL's fall, while FILTER, which opens the output filter's bypass, followed 15.5
cycles later and only if the clock kept running. A user who stopped CLK at DONE kept the bypass
closed for good. The held-code benches drive FILTER high themselves, so no bench saw this. The
new supply_step bench below, run at tt with the sequencer of commit 4c68f92 compiled in, stopped
the clock at DONE (52.0 us after the ramp starts), and a 100 mV supply step then moved VREF by
+19.37 / -20.20 mV, against the 6 mV of the supply_step row.

- DONE now follows FILTER on the next falling clock edge, 68.0 us after the ramp starts, so the
  bypass has been open for half a cycle when DONE rises and no output of the sequencer changes after
  it. CLK may stop at DONE. CAL has its own falling-edge flop and falls exactly as before, 52.0 us
  after the ramp starts, and the code is static from the rising edge before.
- The sequencer testbench checks FILTER 15.5 cycles after CAL's fall, DONE half a cycle after FILTER
  with FILTER already high, and no change of CAL, STROBE or the code after CAL's fall nor of any
  output after DONE. sar_bench ran 12012 checks with 0 failed and 0 unknown outputs, and the flow
  closed with 0 violations, 95.47 ns of setup slack and 0.115 ns of hold slack at the fast corner
  (`signoff sim signoff/amavref.toml sar_bench` and `sar_flow` at commit 0f98fea).
- supply_step no longer holds a code. It runs benches/calibrate.sp at the corner with the bench
  clock gated off at the first clock low after DONE, steps the supply up 20 us after DONE (88 us)
  and down 25 us later, and fails on any crossing of VDD/2 by CLK after DONE. The gate is a latch
  in the bench that sets once DONE is high and the clock's phase source has reached 0 V, so the
  last pulse is whole and CLK keeps its 1 kOhm source and 5 ns edges. The pulse train itself ends
  at 72 us, because its breakpoints cost about 15 timepoints a cycle even with the gate shut.
- The calibration in supply_step now runs at the corner's temperature, as a user's would, where
  the held-code bench calibrated at 27 C. The held-code benches (tc, psrr, noise, loop and the
  others that calibrate first) stop their calibration at 72 us in place of 56 us.

Figures with the clock stopped at DONE, nominal sample of each corner (`signoff sim
signoff/amavref.toml supply_step --corner CORNER -j 2` at commit dcd42a7, extracted core and pair).
The filter-driven bench gave 2.5 to 2.7 mV before.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| 100 mV supply step, up / down (mV) | +2.60 / -2.71 | +2.72 / -2.63 | +2.45 / -2.53 |
| Back within 0.1%, up / down (us) | 4.33 / 4.54 | 5.23 / 5.74 | 3.49 / 3.66 |
| Code found | 0 | 0 | 0 |
| VREF before the step (mV) | 599.35 | 599.71 | 597.65 |
| DONE after the ramp starts (us) | 68.006 | 68.008 | 68.006 |
| Clock edges after DONE | 0 | 0 | 0 |
| Transient, CPU (s) | 23.5 | 16.2 | 21.7 |

A calibrate run at tt takes 51.1 s of CPU for its 200 us (`signoff sim signoff/amavref.toml
calibrate --corner tt --samples 0` at commit dcd42a7). It now reads settle_us = 68.006 us, which is
DONE itself, with VREF at 599.41 mV, code 0 and 27.41 uA after DONE.

## Power-up hold after a dropout
The timer first discharged only through its own 2 MOhm into VDD. After a dropout of VDD to 0 V in
100 ns, 3 us off and a fresh 10 us ramp, TIMER still held 1.33 V, so only the PG gate could hold
the pin. PG came up with VDD through the hold capacitor, the hold never came on, and VREF peaked
at 770.7 mV at tt on the new ramp (the dropout bench below on the cell of commit 4c68f92).

The hold now restarts with the supply and with the core:

- The PG gate no longer sits in series with the timer's inverter. Its output drives an NMOS across
  the timer capacitor, so the timer stays empty while PG is near VSS and runs only once the core is
  under control. The hold is the timer's inverter alone. The gate's trip is unchanged, 0.337 V
  against 0.339 V at slow_cold and 1.4 V (DC sweep of the cell alone).
- A store node (a diode-connected lvt PMOS from VDD onto 0.2 pF) keeps a charge while the supply
  is up. When VDD falls below it, a PMOS with its gate on VDD passes that charge to the gate of a
  second NMOS across the timer capacitor, which empties the timer within 0.14 to 0.31 us of the
  start of the fall and holds it empty while the supply is off. A weak NMOS with its gate on VDD
  pulls that gate low again on the next ramp once VDD passes about 0.6 V.

We tried a PMOS from TIMER to VSS with its gate on VDD first. It stops near its own threshold: it
left 0.28 V on the timer at tt for W = 1, L = 0.5, which leaks 65 nA at fast_hot, and 0.43 V for
W = 4, L = 4, which leaks under 1 nA. With 0.43 V left the hold let go before the end of the new
ramp and VREF reached 648.0 mV at tt (trial cell, not committed). The store leaves the timer at
0 V at every corner, and the new devices add 6 pA of supply current at tt and 21 pA at fast_hot
(operating point of the cell alone against the cell of commit 4c68f92).

The dropout bench (benches/dropout.sp) calibrates, drops VDD at 100 us, ramps it again from 103.1 to
113.1 us with RST_N low from the start of the dropout to the end of the new ramp, and calibrates a
second time. It runs to 180 us, so that a DONE 16 cycles later than today still rises with margin.
Figures at the nominal sample of each corner (`signoff sim signoff/amavref.toml dropout --corner
tt,slow_cold,fast_hot --samples 0` at commit 543a0b9, whose cell is that of commit e5dd401; the
hold's release from the same deck with TIMER and HOLD saved, outside CI):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Highest VREF from the dropout on (mV) | 599.87 | 599.91 | 597.88 |
| Code before and after the dropout | 0, 0 | 0, 0 | 0, 0 |
| Timer below 50 mV after VDD starts to fall (us) | 0.14 | 0.31 | 0.14 |
| Hold lets go, first ramp and new ramp (us) | 11.0, 114.5 | 13.1, 124.6 | 9.7, 113.1 |
| Analysis time of the 180 us transient (s) | 62.3 | 43.3 | 49.6 |

At slow_cold the amplifier pulled PG down to 0.31 V 2 us after the new ramp, which emptied the
timer again, so the hold let go 11.5 us after the ramp, still well before the second search starts
at 145 us. The highest VREF there, 599.91 mV, is within 0.1 mV of the first run's. With the new
cell the calibrate bench still peaks at 599.58, 599.96 and 597.77 mV and settles at 52.0 us at the
three corners, and every startup row holds (`signoff sim signoff/amavref.toml calibrate` and
`startup`, `--corner tt,slow_cold,fast_hot --samples 0`, cell of commit e5dd401). Over the 40 tt
samples VREF peaks at 597.3 to 613.6 mV and settles at 52.0 to 57.5 us (`signoff sim
signoff/amavref.toml calibrate --corner tt --samples 40 -j 2` at commit 543a0b9). The new devices
change the mismatch draws, so these samples end at codes -7 to +11, not the -13 of the earlier
sample 9.

The planted fault store_cap_on_vdd puts the store capacitor on VDD instead of VSS. The store then
falls with the supply, the timer keeps 1.33 V through the dropout, and VREF reaches 770.6 mV at tt,
which the dropout_peak row catches (`signoff sim signoff/amavref.toml dropout --corner tt
--samples 0` on the patched cell of commit 543a0b9).

## Loop margins after the output cell and the redrawn core
With the redrawn core, the output cell's PG gate and the comparator repair in place, the gain
margin at slow_cold and code -31 fell to 12.81 dB against the 13 dB we design for (signoff run at
commit cc8b687), while the phase margin kept 63.8 deg at fast_hot. Rz of 80, 85 and 88 kOhm in
place of 100 gave 13.41, 13.27 and 13.18 dB at slow_cold and 61.6, 62.2 and 62.5 deg at fast_hot,
the worst codes of each (signoff sim loop at the three corners on the cells of commit 4ef23f2 with
Rz changed). We took 85 kOhm. With it the lowest PSRR from 10 Hz to 10 MHz is 28.9 to 29.4 dB and
PSRR at 1 kHz 56.9 dB or more (signoff sim psrr, the same cells).

## Calibration accuracy at fast_hot
Review S6 found 2 of 40 fast_hot samples more than one LSB off after trim. The project row
residual_lsb now holds the offset left after trim, TA - TB at the end of the calibrate run, to one
LSB over the 40 fast_hot samples. It divides by the design LSB of 0.15 mV at the amplifier input.
The real step at fast_hot is about 0.135 mV (0.132 to 0.149 mV between the samples of one run).
The row offset_left_fast_hot, at most 0.12 mV, has since replaced it (Trim budget).

- At the commit before this work (signoff sim calibrate --corner fast_hot --samples 40 at a0c538d,
  stopped after 16 samples), sample 4 ended at code +1 with -0.227 mV (1.51 LSB), where +0 leaves
  -0.03 mV. Four other samples in those 16 ended one code off with 0.08 to 0.11 mV.
- Waveforms of samples 3 and 4 showed a comparator fault, not an integration fault. X2 - X1 at the
  strobe followed the trial code in a straight line (5.75 mV per code at the nominal fast_hot
  sample), but in sample 4 the comparator answered as if the input were positive for every value
  below about +7 to +13 mV, and in sample 3 for every value above about -9 to -2 mV.
- The cause was the latch's switched tail. At each strobe it lifted TAIL by about 1.5 V, and the
  input pair's gate charge threw both floating latch gates up by 0.4 to 0.5 V, the lower gate
  further. A latch input of -126 mV was down to -5 mV within 0.8 ns, so the decision followed the
  latch's own mismatch. The stored preamplifier offset (-587 mV in sample 4, +367 mV in sample 3 at
  the preamplifier's output) set which way.
- The latch's tail is now a current source from the preamplifier's bias that stays on, so the
  input pair keeps its channel through the strobe. Samples 3 and 4 then ended at +5 (-0.030 mV)
  and -0 (+0.104 mV). Sample 4 still misses the better code +0 by its sign decision. The offset
  in calibration differs from the closed-loop offset by about 0.05 mV there. The supply current
  rises by 0.6 uA at tt (27.2 uA, signoff sim calibrate at commit 4ef83ab). The latch now decides
  90 to 180 ns after the strobe, where the switched tail took about 5 ns, which leaves at least
  320 ns of offset storage before the next clock edge (nominal decks at the three corners).
- With that change alone the 40 fast_hot samples ended within 0.69 LSB (0.104 mV, sample 4), with
  VREF within 594.1 to 602.0 mV at 3 sigma (signoff sim calibrate --corner fast_hot --samples 40 at
  commit 4ef83ab). With the comparator's headroom change below they end within the same 0.69 LSB
  (sample 4 again), and VREF within 593.7 to 602.3 mV at 3 sigma (the same run at commit 09002cc).
- The other calibrating rows hold with both comparator changes. All 40 lowv samples calibrate at
  slow_cold, with the offset left within 0.105 mV at 1.4 V and 0.108 mV at 1.8 V and a shift of at
  most 0.33% (signoff sim lowv --corner slow_cold --samples 40 at commit 09002cc). The 40 tt samples
  end within 0.67 LSB, with VREF within 595.6 to 604.1 mV at 3 sigma, PG's kick at most 8.6 mV (the
  trim move of code +9) and its hold at most 0.15 mV (signoff sim calibrate --corner tt --samples 40
  at commit dccd3e5).
- The offset left is still skewed. Eleven of those 40 samples end beyond half an LSB, ten of them
  one code off with +0.08 to +0.10 mV left, whatever the sign of the code. Calibration therefore
  sees an offset about 0.035 mV (a quarter LSB, about 1.5 mV at X2 - X1) below the closed-loop
  one. The half LSB cannot cause it, since it would skew the two signs opposite ways, nor can the
  DAC's settling. A systematic offset of the stored comparator is the likely cause and is not
  isolated yet.

## Integrate gain
Our calibration budget asks for an integrate gain of 100 or more, so that a comparator offset of 10 mV at X1/X2
costs 0.1 mV at the input. We read it from the decisions of one calibrate run as the move of
X2 - X1 at the strobe per trial code, over the step at the input. The gain is set by gm1, the
400 ns between the equalize release and the strobe, and about 155 fF on X2, most of it on the
drawn input pair's drains (estimate from the charge of one step).

| Corner | X2 - X1 per code (mV) | Step at the input (mV) | Integrate gain |
|---|---|---|---|
| tt | 5.09 | 0.141 | 36 |
| slow_cold (1.4 V) | 4.46 | 0.15 to 0.17 | 26 to 30 |
| fast_hot | 5.80 | 0.137 | 42 |

The moves come from the nominal calibrate decks of signoff sim calibrate, rerun at commit 09002cc
with X1, X2 and the comparator's nodes saved. The steps at the input are the trim step at VREF
over the offset-to-VREF gain of 10.6 at tt, the lowv samples at slow_cold (Calibration accuracy at
the low supply) and 40 fast_hot samples. Three attempts to raise the gain, each on the same decks:

- Attempt 1 (comparator of commit a0c538d). An equalize release about 75 ns earlier, with a hold
  resistor of 135 kOhm in place of 270. The move per code rose from 4.42 to 4.89 mV at slow_cold
  and from 5.75 to 6.01 mV at fast_hot (+11% and +5%). Dropped, because the hold lets the DAC's
  code change settle on X1 before X2 integrates.
- Attempt 2 (the same comparator). Twice the tail (16 units and 16 cascodes), Cc and CFF of
  3.2 pF, Rz of 55 kOhm, and the DAC's current copy 1.8 times larger so that the step at the input
  stays near 0.15 mV. The move per code rose to 7.99 mV at slow_cold and 8.65 mV at fast_hot (1.8
  and 1.5 times). If gm1 rose as much, the gain is about 47 to 53 and 63. Dropped for now. The
  budget needs about four times the tail (8 uA more at tt), and the loop, supply and trim rows
  would all need to be shown again.
- Attempt 3 (commit 09002cc). Less capacitance on X2. The preamplifier's input pair at W = 2,
  L = 0.5 in place of W = 4, L = 1, and the DAC's sign switches at W = 0.42 in place of 1. The move
  per code rose from 4.46 to 4.62 mV at slow_cold and from 5.80 to 6.16 mV at fast_hot (+4% and
  +6%), since the pair's drains hold most of X2. Dropped.

With the comparator repaired, the 40 fast_hot samples end within 0.69 LSB at a gain of about 42,
so the budget of 100 stays open in signoff/pending with these three attempts.

After the output cell and the comparator repair were merged, the mismatch draws of the 40 lowv
samples changed, and slow_cold sample 9 ended its 1.4 V calibration at code -11 with -0.150026 mV
left, 26 nV beyond the LSB of 0.15 mV, where the 1.8 V calibration of the same part ended at -12
with -0.071 mV (signoff run of signoff/amavref.toml at commit cc8b687). Three more samples ended
between 0.115 and 0.123 mV. The search's last decision there is off by about 0.08 mV at the input,
about 2 mV at X2 - X1 with an integrate gain of 26 to 30, which is the size of the comparator's
residual offset. lowv_calibrated therefore stands in signoff/pending until the gain is raised.

- Attempt 4 (a trial of the cells on top of commit cc8b687, not kept). Attempt 2 built whole:
  sixteen tail units and cascodes, Cc and CFF of 3.2 pF, RFF of 500 kOhm (the same 1.6 us), Rz of 55
  kOhm, and the DAC's current copy and parking copy 1.8 times wider with their degeneration scaled
  to match. The first-stage loads were left as they are. At the nominal samples (signoff sim
  calibrate loop psrr at the three corners) the supply current rose from 27.4 to 34.7 uA at tt and
  to 45.3 uA at fast_hot, because X1 rose and took the second stage's current with it. The gain
  margin fell to 8.2 dB at slow_cold (the row asks for 10), the line sensitivity rose to 4.4 to 5.1
  mV/V (the row asks for 4), and the nominal slow_cold part ended with -0.10 mV left against +0.06
  mV. Dropped. A second try would widen the loads with the tail, so that X1 and the second stage
  stay where they are, and move Rz and Cc for the margin at slow_cold.

The budget of an integrate gain of 100 was set for an unstored comparator offset of 10 mV. With the
offset stored, the figure that counts is the decision error at the input, which the decision bench
now prints at every corner (Trim budget, below), so integrate_gain left signoff/pending. The gain
itself is 34, 41 and 47 at slow_cold, tt and fast_hot with the REF scheme.

## Trim budget
Review Q3 restated the calibration's budget at the amplifier input: half the real step, the decision
error (the comparator's offset and hysteresis over the integrate gain) and the offset that
calibration sees against the closed loop's must stay within 0.12 mV in every part. Before this work
the 40 lowv samples at slow_cold ended with -0.150 to +0.116 mV at 1.4 V (sigma 0.064 mV) and -0.119
to +0.095 mV at 1.8 V, and sample 9 missed lowv_calibrated (signoff sim lowv --corner slow_cold
--samples 40 at commit 4c68f92). The trim_budget command bench measures the terms one by one:
- trim_step holds the analog top's amplifier and DAC in a DC loop of the bench's own at the core's TA
  and PG and steps through all 64 codes. It prints the real step between neighbouring codes, the
  largest of them and the half LSB.
- decision runs the same blocks in calibration, with the comparator, STROBE on the clock and the
  code at -0, and steps a bench current into X2 by 0.004 mV of input a cycle, up through zero and
  back. The current's size at the input comes from the closed loop. It prints where X2 integrates to
  zero against the closed loop's own zero (the calibration-mode offset) and where the comparator's
  decisions flip going up and going down (the decision error).

### Offset seen in calibration
- Cause. The search equalized X2 to X1 and nulled the pair's current at X2 = X1, while the closed
  loop holds X2 where the second stage balances with OUT at PG: X2 - X1 = -2.37, -1.99 and -2.44
  mV at slow_cold, tt and fast_hot, against a first-stage DC gain of 129, 136 and 118, which is 0.018
  to 0.021 mV at the input (DC runs of the amplifier block with the DAC removed). The decision bench
  read 0.0175 mV at slow_cold, and over six slow_cold samples 0.004 to 0.045 mV, since the second
  stage's replica mismatch moves X2 - X1 too (signoff sim decision at commit 08cb964).
- Attempt 1, X2 equalized to GATE, which the output tracker holds at the closed loop's X2 level in
  calibration, and the comparator reading X2 against GATE. 0.023 to 0.026 mV at the three corners:
  X2 kept about 1 mV of the equalize switch's release and of the preamplifier's kickback, while GATE,
  driven by the tracker, lost its share. A slower release edge (inverter NMOS at L = 4 and 8) changed
  nothing. Not committed alone.
- Attempt 2, a half-size dummy switch on X2 driven by the inverted EQ: +0.004, -0.021 and -0.024 mV.
  The dummy's charge grows with the supply and the switch's residue does not, so no one size serves
  the three corners.
- Attempt 3, kept: REF, a capacitor the size of X2's load behind a switch like X2's, equalized to
  GATE with X2, and the comparator reads X2 against REF, so the release and the kickback land on both
  inputs. Sides of 6, 8.66 and 11 um gave up to 0.047, 0.020 and 0.009 mV. With 11 um, and REF
  following GATE out of calibration (a REF left floating threw the first equalize onto GATE and the
  held PG moved 0.85 mV at fast_hot), the decision bench reads 0.0077, 0.0002 and 0.0057 mV at
  slow_cold, tt and fast_hot (row calibration_offset, 0.015 mV).

### Decision error
With the REF scheme the nominal decision error is 0.0045, 0.0003 and 0.0025 mV at the three corners,
with no hysteresis the 0.004 mV steps resolve, and the integrate gain is 34, 41 and 47 (row
decision_error, 0.03 mV). Over six slow_cold samples with X2 equalized to GATE alone, the
comparator still tripped 0.11 to 1.3 mV from zero at X2, 0.003 to 0.05 mV at the input, the latch's
own offset over the preamplifier's gain (signoff sim decision --samples 6 on the cells of commit 08cb964
with attempt 1 in place, not committed). The offset-left rows below hold the whole budget over 40 parts, which the
decision error of the nominal part cannot.

### Real step
- The M-2M ladder divides by a little less than two at each node in the kit's models (a ratio of
  0.975 a stage at every unit size we tried, W/L from 1/8 to 8/8), so the lowest bit is 8% above the
  mean step and the MSB 14.6 times it. At slow_cold the step was 0.147 mV on average and 0.162 mV at
  its largest (signoff sim trim_step on the cells of commit 08cb964). A ladder termination on PARK in place of VDD
  changed nothing. Series units 5% narrower made the ladder binary at slow_cold, but left a step of
  1.19 LSB at the major carries at fast_hot, and the compression is what keeps those carries small
  under mismatch, so we kept the ladder.
- Attempt 1, kept: a fourth reference unit and a copy of a twenty-fourth in place of a
  twenty-second. The mean step is 0.106, 0.099 and 0.095 mV at slow_cold, tt and fast_hot and the
  largest, the sign step of twice the half LSB, 0.117, 0.112 and 0.110 mV, with 3.33, 3.12 and
  2.99 mV of range. The model's 1000 parts need codes -21 to +26, -22 to +27 and -23 to +29 at the
  three corners (row offset_code_spare). Over 40 slow_cold samples, though, the step ran from 0.083
  to 0.146 mV on average and 0.095 to 0.163 mV at its largest, 6 samples over 0.13 mV: the
  amplifier's tail current spread from 1.11 to 2.01 uA between samples, and gm1 with it.
- Attempt 2, kept: bias units four times larger at the same W/L (the multiplier, the tail and the
  tracker's tail; the multiplier's NMOS mirror at W = 8, L = 16). The largest step over the 40
  slow_cold samples is 0.106 to 0.135 mV, 5 samples over 0.13 mV, with the mean step spread to 6%
  sigma in place of 13% (signoff sim trim_step --corner slow_cold --samples 40 at commit 0ba0fcc).
  The bias then settled too slowly for the 32-cycle wait (Supply ramps, above).
- Attempt 3, not kept: the copy 3.5% narrower (W = 8.2, with its degeneration scaled). The largest
  step is 0.105 to 0.134 mV over the 40 slow_cold samples, 3 over 0.13 mV, and the model's parts at
  fast_hot reach code +30, one code from the end (signoff sim trim_step --corner slow_cold --samples
  40 and signoff sim model --corner fast_hot in a worktree of commit fe7114e with the copy changed).
  The row trim_step_max_mismatch stays in signoff/pending. The spread is gm1's, and a step that held
  0.13 mV in every sample would leave the range short of the model's parts; a DAC current taken from
  the amplifier's own bias would track gm1 but drift as T (review DR7).

### Positive trials and the slow X1
The first signoff run with the REF scheme (signoff run signoff/amavref.toml at commit 0ba0fcc) met
lowv_calibrated in every sample, but one part missed the offset-left rows at every corner: tt sample
22 ended at code +16 with -0.198 mV left where code +14 was expected, fast_hot sample 22 at +16 with
-0.133 mV, and the same part at 1.8 V and slow_cold at +14 with -0.121 mV. Its offset, about 1.5 mV,
lies just under the trim of code +16, and the search kept the MSB. A positive code sinks its current
from X1, the diode of the first stage's mirror, whose load gates (about 2.7 pF) follow a new current
with a time constant of about 135 ns. The first decision on a new code, 140 to 500 ns after it was
applied, integrated about 12% too little of the change, 2 LSB of the MSB's 16. Against X1 as the
reference, before the REF scheme, part of it had cancelled. The static decision bench cannot see it:
at code +16 held, calibration and the closed loop agree within 0.008 mV at tt.

The sequencer now holds each trial code for two cycles and reads the second decision, so X1 has
settled for more than a microsecond (six cycles more, DONE 90 us after the start of a 10 us ramp).
The sequencer testbench's comparator model decides the first strobe after a code change on the code
before it, so a sequencer that reads the first decision fails the trials check, and the planted fault
cmp_registered_late, which then reads the first decision of each trial, is still caught by it.

## Headroom of the comparator and the input pair
Review P4 asked for the headroom of the comparator preamplifier's tail at slow_cold and of the input
pair at fast_hot. The noise bench reads VSD - VDSAT of both preamplifier tails and of every input
device of the pair at its operating point, with the code found held, and prints the least of each.
The project rows ask for 50 mV at slow_cold and fast_hot respectively.

- The first preamplifier stage's tail kept 47 mV at slow_cold (0.170 V of VSD against 0.123 V of
  VDSAT, signoff sim noise at commit 4ef83ab with the new figures of the noise bench). Its input
  pair's n-well is now on its own common source, and the comparator's bias devices are twice as
  wide (same ratios). That gives 118 mV at slow_cold.

| Corner | Preamplifier tails (mV) | Input pair (mV) |
|---|---|---|
| tt | 515 | 366 |
| slow_cold | 118 | 443 |
| fast_hot | 601 | 219 |

The table comes from signoff sim noise at the three corners at commit dccd3e5 (extracted core and
pair, code found held). The tail that limits is the first stage's (XMP0). The pair's least margin is
at fast_hot, where the taps sit at about 0.3 V.

## Noise contributors
The noise bench groups ngspice's per-device terms at 10 kHz by the block and the units that act as
one device (the four first-stage load units, the input pair, the core's poly units, the core's
PNPs, and so on), sums their power, and prints the share of the three largest. It fails unless the
devices add up to the total within 2%, so no term can be lost to the grouping. Each device's total
is used, not its parts (thermal, flicker and the series resistances), which ngspice writes beside it.

| Corner | Output noise at 10 kHz (uV/rtHz) | First-stage load | Core poly resistors | Input pair |
|---|---|---|---|---|
| tt | 1.077 | 0.597 | 0.248 | 0.115 |
| slow_cold | 1.051 | 0.605 | 0.240 | 0.108 |
| fast_hot | 1.110 | 0.587 | 0.250 | 0.125 |

The shares are of the noise power (signoff sim noise at the three corners at commit dccd3e5, code
found held, extracted core and pair). The PNPs follow with about 3%, and everything else is under
1%. We left the amplifier as it is, since a low-pass filter between the core and the VREF pin
attenuates every one of these sources above its pole. Twice the tail would lower the amplifier's
thermal part by about 3 dB (estimate), but the loop, supply and trim rows would all need to be
shown again (attempt 2 under Integrate gain).
