Amavref with reset held, code 0
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/amavref_top.spice
.include benches/stimulus.spice

* SUPPLY RAMP
.param rsource=10
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vdd {rsource}

* RESET HELD
rreset rst_n 0 1k

xdut vdd 0 vref clk rst_n done amavref

.control
set num_threads=1
save v(vref)
tran 100n 40u
rusage time
meas tran vref_end find v(vref) at=40u
let vref_mv = vref_end * 1000
echo "vref_mv = $&vref_mv"
.endc
.end
