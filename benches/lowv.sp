Amavref calibration at the low supply, then a power cycle to 1.8 V
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/amavref_top.spice
.include benches/stimulus.spice

* SUPPLY WITH A POWER CYCLE
* One transient holds both runs, so the mismatch sample is the same at both supplies. The sequencer
* runs in a co-simulator that cannot be restarted after an ngspice reset, so alterparam is not used.
.param rsource=10 run=150u off=20u nominal=1.8
vsupply supply_source 0 pwl(0 0 {ramp} {vdd} {run} {vdd} {run + ramp} 0 {run + ramp + off} 0 {run + 2*ramp + off} {nominal})
rsupply supply_source vdd {rsource}

* RESET AT EACH POWER-UP
* RST_N follows the supply. It falls as the power-down begins, stays low while the supply is off,
* and rises at the end of each ramp.
.param rreset=1k
vreset reset_phase 0 pwl(0 0 {ramp} 0 {ramp + tedge} 1 {run} 1 {run + tedge} 0 {run + 2*ramp + off} 0 {run + 2*ramp + off + tedge} 1)
breset reset_source 0 v = v(vdd) * v(reset_phase)
rreset reset_source rst_n {rreset}

xdut vdd 0 vref clk rst_n done amavref

.control
set num_threads=1
save v(vdd) v(rst_n) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb)
tran 100n 340u
rusage time
set wr_singlescale
set wr_vecnames
wrdata lowv.txt v(vdd) v(rst_n) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb)
.endc
.end
