.include build/sky130_fd_sc_hd_buffers.spice

.subckt amavref VDD VSS VREF CLK RST_N DONE

* ANALOG
Xanalog VDD VSS VREF CAL STROBE SIGN MAG4 MAG3 MAG2 MAG1 MAG0 CMP FILTER amavref_analog

* INPUT BUFFERS
Xclk_buffer CLK VSS VSS VDD VDD CLK_BUFFERED sky130_fd_sc_hd__buf_1
Xreset_buffer RST_N VSS VSS VDD VDD RST_N_BUFFERED sky130_fd_sc_hd__buf_1

* SEQUENCER
* d_cosim maps each list onto its vector from the top bit down, as in[2:0] and out[9:0] of amavref_seq_cosim.
Ainput_bridge [CLK_BUFFERED RST_N_BUFFERED CMP] [clk_digital rst_n_digital cmp_digital] amavref_logic_in
Asequencer [clk_digital rst_n_digital cmp_digital]
+ [cal_digital strobe_digital sign_digital mag4_digital mag3_digital mag2_digital mag1_digital mag0_digital done_digital filter_digital]
+ amavref_seq_model
Aout_bridge [cal_digital strobe_digital sign_digital mag4_digital mag3_digital mag2_digital mag1_digital mag0_digital done_digital
+ filter_digital]
+ [CAL_DRIVE STROBE_DRIVE SIGN_DRIVE MAG4_DRIVE MAG3_DRIVE MAG2_DRIVE MAG1_DRIVE MAG0_DRIVE DONE_DRIVE FILTER_DRIVE] amavref_logic_out

* OUTPUT BUFFERS
Xcal_buffer CAL_DRIVE VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_1
Xstrobe_buffer STROBE_DRIVE VSS VSS VDD VDD STROBE sky130_fd_sc_hd__buf_1
Xsign_buffer SIGN_DRIVE VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_1
Xmag4_buffer MAG4_DRIVE VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_1
Xmag3_buffer MAG3_DRIVE VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_1
Xmag2_buffer MAG2_DRIVE VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_1
Xmag1_buffer MAG1_DRIVE VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_1
Xmag0_buffer MAG0_DRIVE VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_1
Xdone_buffer DONE_DRIVE VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
Xfilter_buffer FILTER_DRIVE VSS VSS VDD VDD FILTER sky130_fd_sc_hd__buf_1

* BRIDGE AND COSIM MODELS
* One threshold at half the supply. Two thresholds pass an unknown state on every slow edge, and
* Verilog counts both 1-x and x-0 as a negedge, so the sequencer saw doubled clock edges.
.model amavref_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model amavref_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
.model amavref_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/amavref_seq"]

.ends amavref
