.subckt amavref_out VDD VSS CORE VREF FILTER PG

* LOW-PASS
* The pole sits outside the reference loop, so it attenuates the supply ripple and noise that the
* loop no longer rejects above its bandwidth.
XRF1 CORE F1 VSS sky130_fd_pr__res_high_po_0p35 L=250 $ 1 MOhm in four, pole near 7 kHz with the core's 120 kOhm
XRF2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 L=250
XRF3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 L=250
XRF4 F3 VREF VSS sky130_fd_pr__res_high_po_0p35 L=250
XCF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 20 pF in four, a kick of 1 fC stays under 0.1 mV
XCF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* BYPASS
* Closed while FILTER is low, so VREF follows the core through start-up, calibration and the step
* to the trimmed level. Both halves are small, so their channel charge on opening stays tiny.
XIFN BYPASS FILTER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIFP BYPASS FILTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMBN CORE BYPASS VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt: 0.8 V of drive at 1.4 V, slow, -20 C
XMBP CORE FILTER VREF VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMBN, its charge cancels part of the NMOS's

* POWER-UP HOLD
* HOLD keeps CORE, and VREF through the closed bypass, at VSS while the RC timer from VDD is low or
* the amplifier still has PG near VSS. The timer covers fast ramps, where the core overshoots before
* the amplifier catches up. PG covers slow ones, where the timer follows VDD and the amplifier holds
* PG at its rail below about 1.1 V. Neither needs RST_N, which the untrimmed reference must not wait for.
XRT1 VDD T1 VSS sky130_fd_pr__res_high_po_0p35 L=500 $ 2 MOhm in four with 5 pF, 10 us
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 L=500
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 L=500
XRT4 T3 TIMER VSS sky130_fd_pr__res_high_po_0p35 L=500
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XITP HOLD TIMER VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so HOLD follows VDD from about 0.5 V
XIGP1 HOLD PG PULLUP VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two in series, weak against XIGN
XIGP2 PULLUP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITN HOLD TIMER STACK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIGN STACK PG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trips at PG of 0.40 V at 1.4 V, slow, -20 C, where PG sits at 0.48 V
XMH CORE HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks the core's full current from 0.7 V of VDD, and off leaks pA into 120 kOhm

* WIRE LOADS
Cw_BYPASS BYPASS VSS 3f
Cw_TIMER TIMER VSS 3f
Cw_HOLD HOLD VSS 3f
Cw_STACK STACK VSS 2f
Cw_PULLUP PULLUP VSS 2f

.ends amavref_out
