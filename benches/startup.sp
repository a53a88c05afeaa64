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
* FILTER rises where the sequencer would raise it, 15.5 cycles after CAL falls at 52 us.
.param filter_at={ramp + 57.5u}
vfilter filter_phase 0 pwl(0 0 {filter_at} 0 {filter_at + tedge} 1)
bfilter filter_source 0 v = v(vdd) * v(filter_phase)
rfilter_plus filter_source filter_plus 1k
rfilter_minus filter_source filter_minus 1k
rcal_plus cal_plus 0 1k
rstrobe_plus strobe_plus 0 1k
rsign_plus vdd sign_plus 1k
rmag_plus vdd mag_plus 1k
xplus vdd 0 vref_plus cal_plus strobe_plus sign_plus mag_plus mag_plus mag_plus mag_plus mag_plus cmp_plus filter_plus amavref_analog
cload_plus vref_plus 0 2p

rcal_minus cal_minus 0 1k
rstrobe_minus strobe_minus 0 1k
rsign_minus sign_minus 0 1k
rmag_minus vdd mag_minus 1k
xminus vdd 0 vref_minus cal_minus strobe_minus sign_minus mag_minus mag_minus mag_minus mag_minus mag_minus cmp_minus filter_minus amavref_analog
cload_minus vref_minus 0 2p

.control
set num_threads=1
save v(vref) v(vref_plus) v(vref_minus) v(xdut.xanalog.vcore) v(xplus.vcore) v(xminus.vcore) v(xdut.xanalog.ta) v(xdut.xanalog.tb) v(xplus.ta) v(xplus.tb) v(xminus.ta) v(xminus.tb) @m.xdut.xanalog.xamp.xmb1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 100n 100u
rusage time

* SETTLED WINDOW
* Each instance must hold VREF within 2% and its taps within the DAC's full scale over the last
* 10 us. A single sample at the end can land on a start-up and amplifier cycle that looks settled.
let taps = v(xdut.xanalog.ta) - v(xdut.xanalog.tb)
let taps_plus = v(xplus.ta) - v(xplus.tb)
let taps_minus = v(xminus.ta) - v(xminus.tb)
meas tran vref_low min v(vref) from=30u to=40u
meas tran vref_high max v(vref) from=30u to=40u
meas tran taps_low min taps from=30u to=40u
meas tran taps_high max taps from=30u to=40u
meas tran vref_plus_low min v(vref_plus) from=30u to=40u
meas tran vref_plus_high max v(vref_plus) from=30u to=40u
meas tran taps_plus_low min taps_plus from=30u to=40u
meas tran taps_plus_high max taps_plus from=30u to=40u
meas tran vref_minus_low min v(vref_minus) from=30u to=40u
meas tran vref_minus_high max v(vref_minus) from=30u to=40u
meas tran taps_minus_low min taps_minus from=30u to=40u
meas tran taps_minus_high max taps_minus from=30u to=40u
let started = (vref_low gt 0.5) * ((vref_high - vref_low) lt 0.012) * (taps_low gt -0.007) * (taps_high lt 0.007)
let started_code_plus31 = (vref_plus_low gt 0.5) * ((vref_plus_high - vref_plus_low) lt 0.012) * (taps_plus_low gt -0.007) * (taps_plus_high lt 0.007)
let started_code_minus31 = (vref_minus_low gt 0.5) * ((vref_minus_high - vref_minus_low) lt 0.012) * (taps_minus_low gt -0.007) * (taps_minus_high lt 0.007)

* AMPLIFIER BIAS
* The beta multiplier's diode branch, so the start-up of the amplifier's own bias is shown too.
meas tran amp_bias avg @m.xdut.xanalog.xamp.xmb1.msky130_fd_pr__pfet_01v8_lvt[id] from=30u to=40u
let amp_bias_ua = abs(amp_bias) * 1e6

* SETTLING AT THE HELD CODES
* Ramp start to the last time VREF is outside 0.5% of its mean over the last 5 us. The run ends
* 22.5 us after FILTER rises, so the bypass's opening kick is inside the window.
meas tran vref_plus_final avg v(vref_plus) from=95u to=100u
meas tran vref_minus_final avg v(vref_minus) from=95u to=100u
let index = vector(length(time))
let outside_plus = abs(v(vref_plus) - vref_plus_final) gt 0.005 * vref_plus_final
let outside_minus = abs(v(vref_minus) - vref_minus_final) gt 0.005 * vref_minus_final
let last_plus = vecmax(outside_plus * index)
let last_minus = vecmax(outside_minus * index)
let end_plus = outside_plus[length(time) - 1]
let end_minus = outside_minus[length(time) - 1]

* CORE CURRENT AT THE HELD CODES
* The core's output node carries M3's current into R3 and has no DC load, so its level against the
* code-0 instance's is the ratio of the core currents.
meas tran vcore_zero avg v(xdut.xanalog.vcore) from=95u to=100u
meas tran vcore_plus avg v(xplus.vcore) from=95u to=100u
meas tran vcore_minus avg v(xminus.vcore) from=95u to=100u
let core_current_plus31_pct = 100 * vcore_plus / vcore_zero
let core_current_minus31_pct = 100 * vcore_minus / vcore_zero
let core_current_pct = core_current_plus31_pct
if core_current_minus31_pct < core_current_plus31_pct
  let core_current_pct = core_current_minus31_pct
end

let vref_end = v(vref)[length(v(vref)) - 1]
let vref_mv = vref_end * 1000
echo "started = $&started"
echo "started_code_plus31 = $&started_code_plus31"
echo "started_code_minus31 = $&started_code_minus31"
echo "vref_mv = $&vref_mv"
echo "amp_bias_ua = $&amp_bias_ua"
if vcore_zero > 0.3
  echo "core_current_plus31_pct = $&core_current_plus31_pct"
  echo "core_current_minus31_pct = $&core_current_minus31_pct"
  echo "core_current_pct = $&core_current_pct"
else
  echo "startup: the core at code 0 never started, no core current ratio"
end
* The time after the last point outside exists only when VREF ends inside its band, so it is read
* there alone. Read always, it ran past the end of the run on a core that never started.
if end_plus = 0
  let settle_code_plus31_us = time[last_plus + 1] * 1e6
  echo "settle_code_plus31_us = $&settle_code_plus31_us"
else
  echo "startup: VREF at code +31 is still outside 0.5% at the end of the run, no settling time"
end
if end_minus = 0
  let settle_code_minus31_us = time[last_minus + 1] * 1e6
  echo "settle_code_minus31_us = $&settle_code_minus31_us"
else
  echo "startup: VREF at code -31 is still outside 0.5% at the end of the run, no settling time"
end
.endc
.end
