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

## Testbenches
- A high-gain VCVS standing in for the amplifier found a false operating point at fast_hot (PG at
  -1400 V). The stand-in's output is limited with tanh.
- ngspice instance names are case-insensitive, so XRA_1 and XRa_1 collided.
