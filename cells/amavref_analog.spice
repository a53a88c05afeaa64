.subckt amavref_analog VDD VSS VREF CAL STROBE SIGN MAG4 MAG3 MAG2 MAG1 MAG0 CMP FILTER

* REFERENCE CORE
xcore VDD VSS pg ta tb vcore amavref_core
xstartup VDD VSS pg amavref_startup

* OUTPUT FILTER
xout VDD VSS vcore VREF FILTER pg amavref_out

* ERROR AMPLIFIER
xamp VDD VSS ta tb pg x1 x2 ref CAL rdy amavref_amp

* OFFSET TRIM
xdac VDD VSS pg CAL SIGN MAG4 MAG3 MAG2 MAG1 MAG0 x1 x2 amavref_dac
xcomp VDD VSS ref x2 STROBE CMP rdy amavref_comp

* WIRE LOADS
* Estimates for routes between blocks; the taps and X1/X2 are kept short because they are high impedance.
Cw_pg pg VSS 30f
Cw_ta ta VSS 8f
Cw_tb tb VSS 8f
Cw_x1 x1 VSS 6f
Cw_x2 x2 VSS 6f
Cw_ref ref VSS 6f
Cw_rdy rdy VSS 4f
Cw_vcore vcore VSS 10f
Cw_vref VREF VSS 20f
.ends amavref_analog
