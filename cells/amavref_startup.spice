.subckt amavref_startup VDD VSS PG

* CURRENT SENSE
* A tenth of a core branch at the mirror's density. The load resistor tracks the core
* resistors, so the release point is a fixed fraction of the nominal current.
XRS VDD SOURCE VSS sky130_fd_pr__res_high_po_0p35 L=440 $ 440 kOhm, ten times the mirror's degeneration
XMS SENSE PG SOURCE VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirror W/L over ten
XRL SENSE VSS VSS sky130_fd_pr__res_high_po_0p35 L=3600 $ 3.6 MOhm, releases at 0.27 to 0.32 of nominal

* DETECTOR
* The pull-up is a plain pfet_01v8 so that it is fully off once SENSE rises within a few
* hundred mV of VDD, which leaves no static current in the detector.
XMU SWITCH SENSE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the trip near an NMOS threshold
XMN SWITCH SENSE VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PULL-DOWN
* The sink is limited by source degeneration. Unlimited, it slewed PG through the release point
* faster than SENSE (about 100 ns) could follow, left the core at twice nominal current, and the
* amplifier's recovery from that ran the core back to zero current, a cycle of about 1.5 us.
XMD PG SWITCH LIMIT VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRD LIMIT VSS VSS sky130_fd_pr__res_high_po_0p35 L=50 $ 46 kOhm, sinks 8 uA at slow_cold and 14 uA at tt and fast_hot, above the amplifier's output pull-up

* WIRE LOADS
Cw_SOURCE SOURCE VSS 3f
Cw_SENSE SENSE VSS 5f
Cw_SWITCH SWITCH VSS 3f
Cw_LIMIT LIMIT VSS 2f

.ends amavref_startup
