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
  slow_cold. An lvt pull-up and an MS2 four times MB3 start it at 0.65 to 1.0 V.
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
  preamplifier (gain about 4), which nothing kicks back through.
- RDY falls on the same clock edge that resets the comparator and changes the DAC code, which
  injects charge into X2 (17 to 21 mV). EQ is released about 100 ns after RDY falls (140 ns at
  slow_cold) by an RC delay in the amplifier.
- The EQ transmission gate was almost off at slow_cold and its PMOS let go late, so its charge landed
  on one side. EQ is a single nfet_01v8_lvt.
- Parking Cc on X1 in calibration tripled the X1 time constant that the EQ hold must wait out. The
  Cc plate floats in calibration and keeps its charge.
- The DAC had a pole node per bit, each with two sign switches on X1 and X2. One shared pole and
  one pair of sign switches leave two switches on each node.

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
