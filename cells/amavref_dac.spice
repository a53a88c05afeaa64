.subckt amavref_dac VDD VSS PG CAL SIGN MAG4 MAG3 MAG2 MAG1 MAG0 X1 X2

* CONTROL INVERTERS
XISIGN_N SIGNB SIGN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XISIGN_P SIGNB SIGN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMAG4_N MAG4B MAG4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMAG4_P MAG4B MAG4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMAG3_N MAG3B MAG3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMAG3_P MAG3B MAG3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMAG2_N MAG2B MAG2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMAG2_P MAG2B MAG2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMAG1_N MAG1B MAG1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMAG1_P MAG1B MAG1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIMAG0_N MAG0B MAG0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIMAG0_P MAG0B MAG0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XICAL_N CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICAL_P CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CORE CURRENT COPY
* A twenty-fourth of a core branch at the mirror's density, with 24 times its degeneration. With the
* fourth reference unit it sets the step at the amplifier input to 0.106, 0.099 and 0.095 mV at
* slow_cold, tt and fast_hot (trim_step bench), so the largest step, the sign step of twice the half
* LSB, stays under 0.13 mV. The copy was a twenty-second of a branch, with three reference units.
XRCOPY VDD SOURCE VSS sky130_fd_pr__res_high_po_0p35 l=1038 $ 24 times the mirror's degeneration
XMCOPY BIAS PG SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=8.5 L=4 nf=1 ad=2.47 as=2.47 pd=17.58 ps=17.58 $ the core mirror's density, a twenty-fourth of its 200 um

* LADDER REFERENCE
* The units are W=2 L=8. At W=4 L=16 the ladder's low end took 70 us after the supply ramp to reach its
* current: its nodes are pulled far above their operating point while BIAS rises, and the LSB and
* half-LSB branches, at 1 to 2 nA, discharge them slowly. In a block bench at slow_cold and 1.4 V, 45 us
* after the ramp began (the first decision), code +1 gave 18% of its final current and code +16 96%.
* A quarter of the area reaches 99.8% 35 us after the ramp began, at twice the mismatch: the MSB step
* has a sigma of 0.29 LSB against 0.14 (30 DC samples).
XMREFA BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, weak inversion, 16 um2: settles inside the 32-cycle wait (see LADDER REFERENCE)
XMREFB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMREFA
XMREFC BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMREFA
XMREFD BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMREFA; the fourth unit sets the step with the copy

* M-2M LADDER
* Every unit shares BIAS and every branch ends saturated, so each node splits its current in half
* at any inversion level, to within about 2.5% in the kit's models: each bit weighs a little less than
* twice the one below (the MSB 14.6 times the lowest bit), so the steps at the major carries are small, never large.
* The ladder carries about a fifth of the copy, 32 LSB in all.
XML4A MID4 BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML4B BRANCH4 BIAS MID4 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMSTEP2 STEP2 BIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML3A MID3 BIAS STEP2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML3B BRANCH3 BIAS MID3 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMSTEP3 STEP3 BIAS STEP2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML2A MID2 BIAS STEP3 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML2B BRANCH2 BIAS MID2 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMSTEP4 STEP4 BIAS STEP3 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML1A MID1 BIAS STEP4 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML1B BRANCH1 BIAS MID1 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMSTEP5 STEP5 BIAS STEP4 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML0A MID0 BIAS STEP5 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XML0B BRANCH0 BIAS MID0 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMSTEP6 STEP6 BIAS STEP5 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMLHA MIDH BIAS STEP6 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMLHB BRANCHH BIAS MIDH VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMLTA MIDT BIAS STEP6 VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA
XMLTB VDD BIAS MIDT VSS sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ladder unit, as XMREFA

* PARKING LEVEL
* Off branches sink from PARK, an NMOS diode near the density of the amplifier's mirror load, so a
* branch node moves only a few mV when its bit turns on. Parked on VDD the node swung 0.1 to 0.5 V and
* threw 0.4 to 0.9 fC into X1 or X2 at every trial code (3 to 4 fC at 1.8 V), about one LSB of charge.
XRPARK VDD PARKSOURCE VSS sky130_fd_pr__res_high_po_0p35 l=980 $ as XRCOPY, so XMPARK copies the core current as XMCOPY does
XMPARK PARK PG PARKSOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=9 L=4 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ same copy as XMCOPY, about three times the ladder current
XMPARKD PARK PARK VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one square, so PARK sits within about 20 mV of X1

* MAGNITUDE STEERING
XSON4 BRANCH4 MAG4 POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFF4 BRANCH4 MAG4B PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin
XSON3 BRANCH3 MAG3 POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFF3 BRANCH3 MAG3B PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin
XSON2 BRANCH2 MAG2 POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFF2 BRANCH2 MAG2B PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin
XSON1 BRANCH1 MAG1 POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFF1 BRANCH1 MAG1B PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin
XSON0 BRANCH0 MAG0 POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFF0 BRANCH0 MAG0B PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin

* HALF LSB
* On only while CAL is low, so the truncating search rounds.
XSONH BRANCHH CALB POLE VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it carries nA and its charge lands on X1/X2
XSOFFH BRANCHH CAL PARK VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as its XSON twin

* SIGN STEERING
* The magnitude and the half LSB share one pole, so only these two switches load X1 and X2. They are
* lvt. Standard devices dropped 85 mV at slow_cold, and after every code change POLE then took 100 to
* 300 ns to settle while the DAC current fell short.
XSX1 POLE SIGN X1 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W=1: under about 1 mV drop at the full-scale 70 nA (estimate)
XSX2 POLE SIGNB X2 VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XSX1

* WIRE LOADS
Cw_SIGNB SIGNB VSS 2f
Cw_CALB CALB VSS 2f
Cw_SOURCE SOURCE VSS 2f
Cw_BIAS BIAS VSS 5f
Cw_STEP2 STEP2 VSS 2f
Cw_STEP3 STEP3 VSS 2f
Cw_STEP4 STEP4 VSS 2f
Cw_STEP5 STEP5 VSS 2f
Cw_STEP6 STEP6 VSS 2f
Cw_MIDT MIDT VSS 2f
Cw_MAG4B MAG4B VSS 2f
Cw_MAG3B MAG3B VSS 2f
Cw_MAG2B MAG2B VSS 2f
Cw_MAG1B MAG1B VSS 2f
Cw_MAG0B MAG0B VSS 2f
Cw_MID4 MID4 VSS 2f
Cw_BRANCH4 BRANCH4 VSS 2f
Cw_MID3 MID3 VSS 2f
Cw_BRANCH3 BRANCH3 VSS 2f
Cw_MID2 MID2 VSS 2f
Cw_BRANCH2 BRANCH2 VSS 2f
Cw_MID1 MID1 VSS 2f
Cw_BRANCH1 BRANCH1 VSS 2f
Cw_MID0 MID0 VSS 2f
Cw_BRANCH0 BRANCH0 VSS 2f
Cw_MIDH MIDH VSS 2f
Cw_POLE POLE VSS 3f
Cw_BRANCHH BRANCHH VSS 2f
Cw_PARK PARK VSS 3f
Cw_PARKSOURCE PARKSOURCE VSS 2f

.ends amavref_dac
