* BENCH CLOCK
* The clock starts after the ramp so that CLK never rises above VDD.
.param ramp=10u tclock=1u tedge=5n rclock=1k
vclock clock_source 0 pulse(0 {vdd} {ramp + tclock/2} {tedge} {tedge} {tclock/2 - tedge} {tclock})
rclock clock_source clk {rclock}

* VREF LOAD
cload vref 0 2p
xgate 0 vref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
