* ============================================================================
* seq_cosim.spice   sequencer shell around the Icarus gate netlist
* ============================================================================
.subckt seq clk rst_n en bias_en run ready vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xclk_buffer     clk     vss vss vdd vdd core_clk     sky130_fd_sc_hd__buf_1
xrst_n_buffer   rst_n   vss vss vdd vdd core_rst_n   sky130_fd_sc_hd__buf_1
xen_buffer      en      vss vss vdd vdd core_en      sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The adc bridge and d_cosim keep their default 1 ns delays and the dac bridge
* its 1 ns ramp, so outputs trail the transistor shell by about 2.5 ns.
ainput_bridge   [core_clk core_rst_n core_en] [digital_clk digital_rst_n digital_en] seq_adc
acore           [digital_clk digital_rst_n digital_en] [digital_bias_en digital_run digital_ready] seqsim
aoutput_bridge  [digital_bias_en digital_run digital_ready] [core_bias_en core_run core_ready] seq_dac

.model seq_adc  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seqsim   d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"]
.model seq_dac  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* The bridge level is an ideal source, so a kit buffer drives each pin.
xbias_en_buffer core_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xrun_buffer     core_run     vss vss vdd vdd run     sky130_fd_sc_hd__buf_2
xready_buffer   core_ready   vss vss vdd vdd ready   sky130_fd_sc_hd__buf_2

.ends seq
