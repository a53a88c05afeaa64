Amavref start-up on the supply ramp, reset held
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/amavref_top.spice
.include benches/stimulus.spice

* SUPPLY RAMP
.param rsource=10
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vdd {rsource}

* FULL CHIP, RESET HELD
rreset rst_n 0 1k
xdut vdd 0 vref clk rst_n done amavref

* ANALOG TOP AT CODE +31 AND -31
* The code pins follow the supply through 1 kOhm, so the DAC is at full scale from the start of the ramp.
rcal_plus cal_plus 0 1k
rstrobe_plus strobe_plus 0 1k
rsign_plus vdd sign_plus 1k
rmag_plus vdd mag_plus 1k
xplus vdd 0 vref_plus cal_plus strobe_plus sign_plus mag_plus mag_plus mag_plus mag_plus mag_plus cmp_plus amavref_analog
cload_plus vref_plus 0 2p

rcal_minus cal_minus 0 1k
rstrobe_minus strobe_minus 0 1k
rsign_minus sign_minus 0 1k
rmag_minus vdd mag_minus 1k
xminus vdd 0 vref_minus cal_minus strobe_minus sign_minus mag_minus mag_minus mag_minus mag_minus mag_minus cmp_minus amavref_analog
cload_minus vref_minus 0 2p

.control
set num_threads=1
save v(vref) v(vref_plus) v(vref_minus) v(xdut.xanalog.ta) v(xdut.xanalog.tb) v(xplus.ta) v(xplus.tb) v(xminus.ta) v(xminus.tb)
tran 100n 40u

* started: VREF well above the parked state and the amplifier's inputs balanced
meas tran vref_end find v(vref) at=40u
meas tran taps_end_a find v(xdut.xanalog.ta) at=40u
meas tran taps_end_b find v(xdut.xanalog.tb) at=40u
let taps_end = taps_end_a - taps_end_b
meas tran vref_plus_end find v(vref_plus) at=40u
meas tran taps_plus_end_a find v(xplus.ta) at=40u
meas tran taps_plus_end_b find v(xplus.tb) at=40u
let taps_plus_end = taps_plus_end_a - taps_plus_end_b
meas tran vref_minus_end find v(vref_minus) at=40u
meas tran taps_minus_end_a find v(xminus.ta) at=40u
meas tran taps_minus_end_b find v(xminus.tb) at=40u
let taps_minus_end = taps_minus_end_a - taps_minus_end_b
let started = (vref_end gt 0.5) * (abs(taps_end) lt 0.01)
let started_code_plus31 = (vref_plus_end gt 0.5) * (abs(taps_plus_end) lt 0.01)
let started_code_minus31 = (vref_minus_end gt 0.5) * (abs(taps_minus_end) lt 0.01)
let vref_mv = vref_end * 1000
echo "started = $&started"
echo "started_code_plus31 = $&started_code_plus31"
echo "started_code_minus31 = $&started_code_minus31"
echo "vref_mv = $&vref_mv"
.endc
.end
