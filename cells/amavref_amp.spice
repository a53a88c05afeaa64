.subckt amavref_amp VDD VSS TA TB PG X1 X2 REF CAL EQ

* CONTROL INVERTERS
XICAL_N CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICAL_P CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT SELECT
* The G1 switch is always on and only matches the G2 path.
XSIN1 G1 VDD TA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN2 G2 CALB TB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCAL G2 CAL TA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BETA MULTIPLIER
* The amplifier has its own constant-gm bias, because any load current derived from PG would
* collapse the second stage gain. It also tracks gm1 against the DAC's 1/R current over temperature.
* Every PMOS is cascoded from VC, which RC sets 0.17 to 0.24 V below BP, so each bottom unit sits at the
* same VSD whatever VDD is. The NMOS are self-cascodes whose lvt tops leave the bottoms 0.16 V.
* With single devices the drains of MB2 and MB4 followed VDD, the tail rose 16% from 1.4 to 1.95 V
* at slow_cold, and the trim's input-referred size moved with it (20 mV/V at VREF at code +31).
* The trim's step at the input is the DAC's current over gm1, so the tail's mismatch is the step's.
* With units of W=4 L=4 (W=2 L=4 for the NMOS) the tail spread by 13% sigma over 40 slow_cold samples
* and the step by as much; at four times the area it spreads by 6% (trim_step bench). The larger
* gates slow the bias at power-up, which the sequencer's 48-cycle wait covers.
XMB1 BP1 BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.24 uA at tt; four times the first W=4 L=4 at the same W/L, for the tail spread (see BETA MULTIPLIER)
XMBC1 BP VC BP1 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode at twice the bottom's W/L, L=8 for gm/gds
XRC BP VC VSS sky130_fd_pr__res_high_po_0p35 l=800 $ 0.17 V at slow_cold: bottoms saturated, 0.16 V left for the tail cascode at 1.4 V
XMB2A MID2 BP RSRC VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units against XMB1, the multiplier's K of 4
XMB2B MID2 BP RSRC VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMB2A
XMB2C MID2 BP RSRC VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMB2A
XMB2D MID2 BP RSRC VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMB2A
XMBC2A BN VC MID2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMBC1
XMBC2B BN VC MID2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMBC1
XMBC2C BN VC MID2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMBC1
XMBC2D BN VC MID2 VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMBC1
XRB VDD RSRC VSS sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kOhm, the tail of the first cut at tt (1.93 uA)
XMB3 BN1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 NMOS mirror of the multiplier; 128 um2, since its ratio error enters the bias current over ln 4
XMBC3 BN BN BN1 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt top at eight times the W/L
XMB4 MID4 BN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMB3, its match
XMBC4 VC BN MID4 VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMBC3

* BIAS START-UP
* The pull-up is lvt so that it conducts from VDD - BN of about 0.5 V, where a pfet_01v8 needed about
* 1 V. Its current grows with VDD - BN, while MS2's follows the bias, which is lowest with fast
* transistors and high-value resistors at 1.95 V. Two pull-ups in series against MS2 at sixteen times
* MB3's W/L hold KICK within 7 mV at every crossing of process, passives, supply and temperature, and
* within 30 mV with the pull-up four times wider. MS2 then lets go while the bias is still low, and
* after a dropout the bias re-ramps from such a low current, which alone takes tens of us to grow.
* CKICK lifts KICK while the supply ramps, so the bias is kicked then too (design notes, Bias start-up).
XMS1A KS1 BN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ longest lvt bin; two in series, see above
XMS1B KICK BN KS1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMS1A
XMS2 KICK BN VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 times MB3's W/L
XCKICK VDD KICK sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.5 pF, 90 nA on a 10 us ramp to 1.8 V
XMS3 BP KICK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TAIL
XMT1 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight bias units at XMB1's W/L, VDSAT 0.09 V as at W=4 L=4 (gm/ID table, pfet_01v8_lvt, slow_cold)
XMT2 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT3 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT4 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT5 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT6 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT7 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMT8 TAILMID BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMT1
XMTC1 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMBC1
XMTC2 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC3 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC4 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC5 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC6 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC7 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1
XMTC8 COMMON VC TAILMID VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XMTC1

* SUPPLY FEEDFORWARD
* CFF matches Cc and feeds the supply's current into the mirror input, so the Miller integrator
* moves PG with VDD by itself and the loop needs no input error for it. At slow_cold this lifted
* PSRR at 1 kHz at code 0 from 44 to 57 dB. RFF isolates the capacitor from X1 above 100 kHz,
* where it would lower the mirror pole. The branch is opened in calibration, as Cc is, so X1 carries
* the load it had when calibration was tuned. Each trial code moves X1 by about a mV, and RFF and
* CFF (1.6 us) would then feed X1 a current of the order of one LSB for the next decisions (estimate).
XSFF FTOP CAL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, in series with 1 MOhm
XRFF FTOP FEED VSS sky130_fd_pr__res_high_po_0p35 l=1000 $ 1 MOhm
XCFF FEED X1 sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 $ 1.6 pF, as Cc

* INPUT PAIR
* The pair's n-well is on VDD, not on COMMON. Body effect lifts COMMON by about 0.2 V at fast_hot,
* which keeps the pair saturated against the load's VGS with the taps at 0.25 V. The same body
* effect leaves the one large term of supply sensitivity at large codes: gm1 rises about 3% more
* than the tail from 1.4 to 1.95 V, 3.6 mV/V at VREF at code +31 at slow_cold.
XPAIR COMMON G1 G2 X1 X2 VDD amavref_pair

* MIRROR LOAD
XML1A X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 20 (gm/ID table, nfet_01v8 L=8, tt), 160 um2 a side
XML1B X1 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2A X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML2B X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SECOND STAGE
* The load is set by a ninth-size replica of MCS whose gate is on X1, so MCS balances exactly when
* X2 equals X1 at every corner and the second stage adds no systematic offset.
XMCS OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=27 L=1 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ 3.9 uA at tt, gm/ID 21 (gm/ID table, nfet_01v8 L=1, tt)
XMREP LOAD X1 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMLD0 LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10 (gm/ID table, pfet_01v8_lvt L=8, tt), high gm/gds
XMLD1 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD2 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD3 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD4 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD5 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD6 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD7 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD8 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLD9 OUT LOAD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* STAGE GATE SWITCH
* In calibration the stage's gate leaves X2 and is driven by the output tracker below. This switch and
* the Cc switch are of minimum width. At W = 1 and 2 the channel charge they draw as they close put
* X2, GATE and the Cc plate 12 to 14 mV up on leaving calibration, and the gate drive of the mirrors
* moved 5 mV at tt (3.5 mV less at minimum width).
XSGN X2 CALB GATE VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, see above
XSGP X2 CAL GATE VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as XSGN
XSGTRACK GATE CAL TRACK VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, GATE sits near 0.4 V

* OUTPUT TRACKER
* While S_hold is open the second stage follows PG, so OUT stays at the level of PG through
* calibration. S_hold then closes across a few mV and leaks nothing into the held PG. Left free, OUT
* ran up to 1 V from PG and S_hold's PMOS leaked up to 169 nA into PG at fast_hot.
* A PMOS pair compares OUT with PG and drives the stage's gate, a follower loop around the second
* stage that CTRACK compensates. Outside calibration the tracker's output is left open and sits
* wherever the pair's offset sends it, so the follower loop settles in the two cycles after CAL rises
* (PG held within 0.15 mV over the 40 tt samples, entry included).
XMTT TCOMMON BP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one bias unit, as XMT1
XMTP1 TDIODE OUT TCOMMON VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ non-inverting input; 4 um2, a few mV of offset is a few fC at S_hold
XMTP2 TRACK PG TCOMMON VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMTP1, its match
XMTN1 TDIODE TDIODE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 um2: its offset only places OUT a few mV from PG in calibration
XMTN2 TRACK TDIODE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMTN1, its match
XCTRACK GATE OUT sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ about 100 fF, follower bandwidth near 5 MHz against the OUT pole above 100 MHz

* MILLER COMPENSATION
* Cc returns to PG, not OUT, so S_hold sits outside the Miller loop and its resistance adds no pole
* against the mirror gates. Rz is 85 kOhm, above 1/gm of MCS. Its zero buys phase against the
* core's own lag, but it also lifts the gain near 1.5 MHz: at 220 kOhm with 1.25 pF the gain margin
* was 10.4 dB at fast_hot, and at 100 kOhm 12.8 dB at slow_cold once the drawn core and the output
* cell's PG gate were in. In calibration the Cc plate floats and keeps its charge. Parked on X1 it
* tripled the X1 time constant that the equalize hold has to wait out.
XRZ PG MILLER VSS sky130_fd_pr__res_high_po_0p35 l=85 $ 85 kOhm: gain margin 13.3 dB at slow_cold, phase margin 62 deg at fast_hot, the worst codes
XCC MILLER ZERO sky130_fd_pr__cap_mim_m3_1 W=28.3 L=28.3 $ 1.6 pF
XSCN ZERO CALB X2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum as XSGN; tens of kOhm in series with Rz
XSCP ZERO CAL X2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as XSCN

* OUTPUT HOLD
XSHN OUT CALB PG VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSHP OUT CAL PG VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHOLD PG VDD sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF

* EQUALIZE HOLD
* EQ is set at once but released about 100 ns after RDY falls (140 ns at slow_cold). RDY falls at the CLK edge that resets
* the comparator and changes the DAC code, and X1/X2 must stay shorted until the charge that both
* inject has settled on the slow X1 node, or X2 integrates the mirror's transient imbalance.
XHOLDN HOLD EQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHOLDP RAMP EQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHOLDR RAMP HOLD VSS sky130_fd_pr__res_high_po_0p35 l=270 $ 270 kOhm, RC about 150 ns with XHOLDC, robust to the corners
XHOLDC HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16 $ 0.55 pF
XIEQ_N EQD HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEQ_P EQD HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* EQUALIZE
* X2 and REF, the comparator's other input, are shorted to GATE. In calibration the output tracker
* holds GATE where the closed loop holds X2, the level at which the second stage balances with OUT at
* PG, so the search nulls the pair's current exactly where the closed loop does. Equalized to X1, it
* nulled it at X2 = X1, and the second stage's ratio error and mismatch (X2 - X1 of -2.4 mV nominal
* at the three corners against a first-stage gain of about 130) were left after trim.
* REF is a capacitor the size of X2's load behind a switch like X2's, so the release's channel charge
* and the preamplifier's kickback land on both comparator inputs alike. Against GATE directly, X2
* alone kept about 1 mV of them, 0.023 mV at the input at every corner (decision bench, nominal).
* Minimum width. Equalized to X1 at W = 1, the release put X2 2 to 4 mV off X1 (-3.4 mV at slow_cold and 1.4 V, +2.4 mV
* at fast_hot and 1.8 V), the mirror returned it only over about 150 ns, and the codes found at 1.8 V
* came out a third of an LSB low. At W = 0.42 the on-resistance, some tens of kOhm against about
* 150 fF at X2, still shorts the pair in about 10 ns (estimate).
XSEQ GATE EQD X2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSEQR GATE EQD REF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSEQ, its twin
* While the supply ramps, HOLD starts at VSS and EQ is on for about 200 ns. X1 must then be shorted to X2
* as well, or X2 rises with the tail, the second stage pulls PG to about 0.3 V and VREF peaked at 624 and
* 796 mV at tt and fast_hot on a 100 ns ramp (fast_ramp bench). That switch takes its gate from a NOR of
* HOLD and CAL, so it never moves in calibration. Two switches in series, one gated by CALB, left 0.02 to
* 0.06 mV of offset in calibration through their middle node.
XIEQP_P1 EQPA HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR of HOLD and CAL, minimum, as the other control gates
XIEQP_P2 EQP CAL EQPA VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIEQP_N1 EQP HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEQP_N2 EQP CAL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSEQX X1 EQP X2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum; not lvt, whose leakage at fast_hot fed X2 with 0.1 mV of offset in calibration
XCREF REF VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ about X2's load: 8.7 and 6 um sides left 0.020 and 0.047 mV at fast_hot, 11 um within 0.009 mV at every corner
* Out of calibration REF follows GATE, so that the first equalize of a search does not dump a floating
* REF's charge onto GATE, which the tracker then passed on to the held PG.
XSREF GATE CALB REF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, not lvt, as XSEQX

* WIRE LOADS
Cw_X1 X1 VSS 10f
Cw_X2 X2 VSS 10f
Cw_G1 G1 VSS 10f
Cw_G2 G2 VSS 10f
Cw_COMMON COMMON VSS 10f
Cw_OUT OUT VSS 5f
Cw_GATE GATE VSS 3f
Cw_REF REF VSS 2f
Cw_EQP EQP VSS 2f
Cw_EQPA EQPA VSS 1f
Cw_TRACK TRACK VSS 2f
Cw_TDIODE TDIODE VSS 2f
Cw_TCOMMON TCOMMON VSS 2f
Cw_LOAD LOAD VSS 5f
Cw_BP BP VSS 5f
Cw_BN BN VSS 3f
Cw_RSRC RSRC VSS 3f
Cw_VC VC VSS 5f
Cw_BP1 BP1 VSS 2f
Cw_MID2 MID2 VSS 3f
Cw_BN1 BN1 VSS 2f
Cw_MID4 MID4 VSS 2f
Cw_TAILMID TAILMID VSS 5f
Cw_FEED FEED VSS 3f
Cw_FTOP FTOP VSS 2f
Cw_KICK KICK VSS 2f
Cw_KS1 KS1 VSS 1f
Cw_MILLER MILLER VSS 3f
Cw_ZERO ZERO VSS 3f
Cw_CALB CALB VSS 2f
Cw_EQD EQD VSS 2f
Cw_HOLD HOLD VSS 2f
Cw_RAMP RAMP VSS 2f

.ends amavref_amp
