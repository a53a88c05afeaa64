Amavref analog top on the supply ramp, trim code held at 0
.include cells/amavref_core.spice
.include cells/amavref_pair.spice
.include cells/amavref_startup.spice
.include cells/amavref_dac.spice
.include cells/amavref_comp.spice
.include cells/amavref_out.spice
.include cells/amavref_amp.spice
.include cells/amavref_analog.spice

* SUPPLY RAMP
.param ramp=10u rsource=10
vsupply supply_source 0 pwl(0 0 {ramp} {vdd})
rsupply supply_source vdd {rsource}

* ANALOG TOP AT CODE 0
rcal cal 0 1k
rstrobe strobe 0 1k
rfilter filter 0 1k
rsign sign 0 1k
rmag mag 0 1k
xdut vdd 0 vref cal strobe sign mag mag mag mag mag cmp filter amavref_analog
cload vref 0 2p

.control
set num_threads=1
save v(vref) v(xdut.ta) v(xdut.tb)
tran 100n 40u
rusage time

* SETTLED WINDOW
* VREF must hold within 2% and the taps within 1 mV over the last 10 us, or no figure is printed.
let taps = v(xdut.ta) - v(xdut.tb)
meas tran vref_low min v(vref) from=30u to=40u
meas tran vref_high max v(vref) from=30u to=40u
meas tran taps_low min taps from=30u to=40u
meas tran taps_high max taps from=30u to=40u
meas tran vref_average avg v(vref) from=30u to=40u
meas tran taps_average avg taps from=30u to=40u
let settled = (vref_low gt 0.5) * ((vref_high - vref_low) lt 0.012) * (taps_low gt -0.001) * (taps_high lt 0.001)
if settled
  let vref_mv = vref_average * 1000
  let offset_mv = taps_average * 1000
  echo "vref_mv = $&vref_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "held: not settled, VREF $&vref_low to $&vref_high V, taps $&taps_low to $&taps_high V"
end
.endc
.end
