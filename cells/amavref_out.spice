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
* to the trimmed level. At minimum width it was about 250 kOhm at slow_cold, and VREF trailed the core
* by 10 mV 20 us after the hold let go. At W = 4 the opening kick is 0.06 to 0.12 mV.
XIFN BYPASS FILTER VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter, it drives one gate
XIFP BYPASS FILTER VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice XIFN for a balanced trip
XMBN CORE BYPASS VREF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 25 kOhm at 1.4 V, slow, -20 C, where body effect leaves it near threshold
XMBP CORE FILTER VREF VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMBN, its charge cancels part of the NMOS's

* POWER-UP HOLD
* HOLD pulls CORE down, and VREF through the closed bypass, until the RC timer from VDD has run out.
* The timer covers fast ramps, where the core overshoots before the amplifier catches up. It is kept
* empty while the amplifier still holds PG near VSS, as it does on slow ramps below about 1.1 V, and
* it is emptied whenever VDD drops, so every power-up starts it afresh. None of this needs RST_N,
* which the untrimmed reference must not wait for.
XRT1 VDD T1 VSS sky130_fd_pr__res_high_po_0p35 L=500 $ 2 MOhm in four with 5 pF, 10 us
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po_0p35 L=500
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po_0p35 L=500
XRT4 T3 TIMER VSS sky130_fd_pr__res_high_po_0p35 L=500
XCT TIMER VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50 $ 5 pF, the timer's capacitor
XITP DETECT TIMER VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt, so DETECT follows VDD from about 0.5 V
XITN DETECT TIMER VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five times XITP in W/L, so the timer trips near 0.45 VDD
XIDP DETECT_B DETECT VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two inverters, so a DETECT near its trip point never leaves the hold half on
XIDN DETECT_B DETECT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIDP
XIHP HOLD DETECT_B VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIDP
XIHN HOLD DETECT_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XIDP

* TIMER RESET
XIGP1 PG_LOW PG PULLUP1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series, weak against XIGN
XIGP2 PULLUP1 PG PULLUP2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIGP3 PULLUP2 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIGN PG_LOW PG VSS VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ trips near PG of 0.34 V at 1.4 V, slow, -20 C, where PG sits at 0.44 to 0.48 V
XTRN TIMER PG_LOW VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 5 pF within 0.3 us once PG_LOW is up

* STORE keeps a charge from VDD. Once VDD falls below it, XKC passes that charge to KILL and XTRV
* empties the timer, since no gate driven from VDD can act while VDD is at 0 V. A PMOS from TIMER
* to VSS with its gate on VDD stops near its own threshold (0.43 V at tt for one that leaks under
* 1 nA at fast_hot), and VREF then reached 648 mV on the next ramp.
XSD STORE STORE VDD STORE sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode from VDD, its well on STORE so STORE never leaks back into VDD
XCS STORE VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, over twenty times KILL's own capacitance
XKC KILL VDD STORE STORE sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ plain pfet, so it leaks only pA while VDD is up
XKP KILL VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, XKC overrides it while VDD is low
XTRV TIMER KILL VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 5 pF within 0.2 us from a gate at 1.1 V

* The hold halves CORE through a resistor near R3 instead of shorting it, so M3 stays saturated
* and its gate charge does not change when the hold lets go.
XRH CORE SINK VSS sky130_fd_pr__res_high_po_0p35 L=120 $ 120 kOhm, about R3: CORE at half its level, 0.36 V at the worst overshoot
XMH SINK HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few kOhm on, against 120 kOhm

* WIRE LOADS
Cw_BYPASS BYPASS VSS 3f
Cw_TIMER TIMER VSS 3f
Cw_DETECT DETECT VSS 3f
Cw_DETECT_B DETECT_B VSS 2f
Cw_HOLD HOLD VSS 3f
Cw_SINK SINK VSS 2f
Cw_PG_LOW PG_LOW VSS 3f
Cw_STORE STORE VSS 2f
Cw_KILL KILL VSS 2f
Cw_PULLUP1 PULLUP1 VSS 2f
Cw_PULLUP2 PULLUP2 VSS 2f

.ends amavref_out
