Amavref calibration from a 100 ns supply ramp
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/amavref_top.spice
.include benches/stimulus.spice

* SUPPLY RAMP
* The bench stimulus takes its edges from ramp, so the clock and RST_N follow the fast ramp too. This
* .param comes after the stimulus's own ramp=10u, and ngspice keeps the last definition.
.param ramp=100n rsource=10
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vdd {rsource}

* RESET
.param rreset=1k
vreset reset_source 0 pwl(0 0 {ramp} 0 {ramp + tedge} {vdd})
rreset reset_source rst_n {rreset}

xdut vdd 0 vref clk rst_n done amavref

.control
set num_threads=1
save v(vdd) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb) v(xdut.xanalog.vcore) v(xdut.filter) v(xdut.xanalog.xamp.bp)
tran 100n 140u
rusage time
set wr_singlescale
set wr_vecnames
wrdata calibrate.txt v(vdd) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0) v(xdut.xanalog.ta) v(xdut.xanalog.tb) v(xdut.xanalog.vcore) v(xdut.filter) v(xdut.xanalog.xamp.bp)
.endc
.end
