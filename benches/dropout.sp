Amavref calibration, a 3 us supply dropout and a second calibration
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/amavref_top.spice
.include benches/stimulus.spice

* SUPPLY WITH A DROPOUT
* The dropout comes well after DONE, so that a later DONE still leaves the first run complete.
.param rsource=10 drop=100u fall=100n off=3u
.param rerun={drop + fall + off + ramp}
vsupply supply_source 0 pwl(0 0 {ramp} {vdd} {drop} {vdd} {drop + fall} 0 {drop + fall + off} 0 {rerun} {vdd})
rsupply supply_source vdd {rsource}

* RESET AT EACH POWER-UP
* RST_N falls as the supply begins to drop and rises at the end of each ramp, as a power-on reset would.
.param rreset=1k
vreset reset_phase 0 pwl(0 0 {ramp} 0 {ramp + tedge} 1 {drop} 1 {drop + tedge} 0 {rerun} 0 {rerun + tedge} 1)
breset reset_source 0 v = v(vdd) * v(reset_phase)
rreset reset_source rst_n {rreset}

xdut vdd 0 vref clk rst_n done amavref

.control
set num_threads=1
save v(vdd) v(rst_n) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0)
tran 100n 210u
rusage time
set wr_singlescale
set wr_vecnames
wrdata dropout.txt v(vdd) v(rst_n) v(vref) v(done) i(vsupply) v(xdut.xanalog.pg) v(xdut.cal) v(xdut.sign) v(xdut.mag4) v(xdut.mag3) v(xdut.mag2) v(xdut.mag1) v(xdut.mag0)
.endc
.end
