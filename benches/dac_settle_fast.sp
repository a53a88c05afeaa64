Amavref trim DAC settling after a 100 ns supply ramp, code held at +3
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice
.include benches/stimulus.spice

* SUPPLY RAMP
* This .param comes after the stimulus's own ramp=10u, and ngspice keeps the last definition.
.param ramp=100n rsource=10
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vdd {rsource}

* ANALOG TOP AT CODE +3, LOOP CLOSED
* The code pins follow the supply through 1 kOhm, as the sequencer's buffers would hold them. Code +3
* (with the half LSB, 3.5 LSB) runs the ladder's lowest branches, which carry 1 to 2 nA.
rcal cal 0 1k
rstrobe strobe 0 1k
rfilter filter 0 1k
rsign vdd sign 1k
rmag_on vdd mag_on 1k
rmag_off mag_off 0 1k
xtop vdd 0 vref cal strobe sign mag_off mag_off mag_off mag_on mag_on cmp filter amavref_analog

.control
set num_threads=1
save v(xtop.ta) v(xtop.tb) v(vref)
tran 100n 150u
rusage time

* The calibration decides its bits from 51 to 63 us (ramp 100 ns, wait 48 cycles, settle 2 cycles, two
* cycles a trial).
* The amplifier's input offset at this code must already be where it ends up.
let taps = v(xtop.ta) - v(xtop.tb)
meas tran taps_final avg taps from=140u to=150u
let drift = abs(taps - taps_final)
meas tran drift_max max drift from=49u to=63u
let trim_settle_lsb = drift_max / 0.1e-3
let taps_final_mv = taps_final * 1000
echo "trim_settle_lsb = $&trim_settle_lsb"
echo "taps_final_mv = $&taps_final_mv"
.endc
.end
