.subckt amavref_comp VDD VSS INP INN STROBE CMP RDY

* STROBE COMPLEMENT
XMsp STROBE_B STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn STROBE_B STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PREAMPLIFIER
* The latch is driven from a resistor-loaded preamplifier, not from X1/X2. The latch's reset throws
* about 30 fC onto its gates, and on the unequal X1/X2 loads that charge became an integration error.
* Two stages, because the latch's own offset is not stored and is divided only by their gain. One
* stage has a gain of 4.4 at slow_cold and 1.4 V, which left 1 to 3 mV of offset at X1/X2 and a
* window of inverted decisions at fast_hot; two stages leave about 1 mV or less (three mismatch seeds).
* The first pair's n-well is on PCOM. With it on VDD and the tail at W=4, PCOM sat so high at slow_cold
* that the tail kept only 47 mV of VSD - VDSAT (noise bench operating point).
XRPB PBIAS VSS VSS sky130_fd_pr__res_high_po_0p35 l=2000 $ 0.6 uA at tt
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W=4 for a low VDSAT in the tails it sets
XMP0 PCOM PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the bias; at W=4 it kept 47 mV of VSD - VDSAT at slow_cold
XMP1 MID1 INP PCOM PCOM sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, kept small for X2's capacitance since its offset is stored
XMP2 MID2 INN PCOM PCOM sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1, its match
XRL1 MID1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=960 $ 0.26 to 0.63 V over the corners, gain 4.4 at slow_cold
XRL2 MID2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=960 $ as XRL1
* The second stage is the first again, its gates crossed so that PRE2 - PRE1 keeps its sign.
* Its input pair sits at MID, 0.26 V at slow_cold and 1.4 V, which leaves its tail 0.4 V.
XMQ0 QCOM PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMP0
XMQ1 PRE1 MID2 QCOM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMP1; its offset is stored too
XMQ2 PRE2 MID1 QCOM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMQ1, its match
XRQ1 PRE1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=960 $ as XRL1
XRQ2 PRE2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=960 $ as XRQ1
XMPR LREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPB, half the tail: one side's current
XRLR LREF VSS VSS sky130_fd_pr__res_high_po_0p35 l=960 $ as XRQ1, so LREF tracks the PRE level over the corners

* OFFSET STORAGE
* The latch sees the preamplifier through series capacitors. While RDY is high, X1 and X2 are shorted
* by EQ and both latch gates are tied to LREF, so each capacitor stores its side's output and the
* preamplifier's offset never reaches the latch. The STROBE switch opens before the latch resets,
* because the reset pulls PRE1 and PRE2 about 0.4 V down through the capacitors.
* LREF is a replica of one preamplifier output, so the latch gates rest where PRE1 and PRE2 rest. Tied
* to PRE1 instead, the latch's kick at each decision landed on PRE1 alone and was still 2 to 14 mV
* of PRE2 - PRE1 when storage ended, a 1.5 mV offset at X1/X2 that followed the last decision.
XCS1 PRE1 LATCH1 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ about 100 fF, three times the latch gate
XCS2 PRE2 LATCH2 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ as XCS1
XSZ1 LATCH1 STROBE STORE1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, equal on both sides so the injected charge is common mode
XSR1 STORE1 RDY LREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSZ1
XSZ2 LATCH2 STROBE STORE2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSZ1
XSR2 STORE2 RDY LREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XSZ1

* TAIL
* A current source that stays on, so the input pair keeps its channel through the strobe. A switched
* tail lifted TAIL by about 1.5 V at each strobe, and the pair's gate charge threw the floating latch
* gates up by 0.4 to 0.5 V, the lower gate further, which erased all but a few mV of a 126 mV input
* (fast_hot, mismatch seed 4), so the decisions followed the latch's own mismatch, 1 to 2 LSB at the input.
XM0 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMPB; the latch decides 90 to 180 ns after the strobe, inside the half cycle before the next clock edge

* INPUT PAIR
* Gates crossed because the preamplifier inverts. 4 um2 each, its offset divided by the preamplifier gain
XM1 D1 LATCH2 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 D2 LATCH1 TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1, its match

* REGENERATIVE LATCH
* The lower gate of the PMOS pair wins, so OUT2 rises when INP > INN.
* 8 um2 lvt and 4 um2 nfet keep the latch share of the offset small, since only it is left after storage
XM3 OUT1 OUT2 D1 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 OUT2 OUT1 D2 VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM3, its match
XM5 OUT1 OUT2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 OUT2 OUT1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM5, its match

* RESET
* minimum switches, outputs and pair drains discharged while STROBE is low
XM7 OUT1 STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 OUT2 STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 D1 STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 D2 STROBE_B VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
XMip1 SET_B OUT2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin1 SET_B OUT2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip2 RESET_B OUT1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMin2 RESET_B OUT1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
XMlp1 CMP SET_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp2 CMP CMP_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln1 CMP SET_B LATCH_A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln2 LATCH_A CMP_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp3 CMP_B RESET_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlp4 CMP_B CMP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln3 CMP_B RESET_B LATCH_B VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMln4 LATCH_B CMP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* READY
* high once either side has regenerated past its inverter
XMrp1 RDY SET_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp2 RDY RESET_B VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn1 RDY SET_B READY_A VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn2 READY_A RESET_B VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
Cw_strobe_b STROBE_B VSS 4f
Cw_pbias PBIAS VSS 2f
Cw_pcom PCOM VSS 3f
Cw_pre1 PRE1 VSS 3f
Cw_pre2 PRE2 VSS 3f
Cw_mid1 MID1 VSS 2f
Cw_mid2 MID2 VSS 2f
Cw_qcom QCOM VSS 2f
Cw_lref LREF VSS 3f
Cw_tail TAIL VSS 3f
Cw_latch1 LATCH1 VSS 2f
Cw_latch2 LATCH2 VSS 2f
Cw_store1 STORE1 VSS 1f
Cw_store2 STORE2 VSS 1f
Cw_d1 D1 VSS 2f
Cw_d2 D2 VSS 2f
Cw_out1 OUT1 VSS 3f
Cw_out2 OUT2 VSS 3f
Cw_set_b SET_B VSS 3f
Cw_reset_b RESET_B VSS 3f
Cw_cmp_b CMP_B VSS 2f
Cw_latch_a LATCH_A VSS 1f
Cw_latch_b LATCH_B VSS 1f
Cw_ready_a READY_A VSS 1f

.ends amavref_comp
