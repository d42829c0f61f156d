* expects nets vdd_logic vss run mode and parameter vdd

* control inputs
asequencer_inputs [mode run] [mode_digital run_digital] sequencer_input_bridge
.model sequencer_input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2}

* sequencer in icarus
* The bits of each Verilog port are listed most significant first, and
* standby, power_down and rge arrive inverted.
asequencer [mode_digital run_digital] [~standby_digital ~power_down_digital reset_digital sample_digital
+ strobe_digital sel15_digital sel14_digital sel13_digital sel12_digital sel11_digital sel10_digital
+ sel9_digital sel8_digital sel7_digital sel6_digital sel5_digital sel4_digital sel3_digital
+ sel2_digital sel1_digital sel0_digital ~rge15_digital ~rge14_digital ~rge13_digital ~rge12_digital
+ ~rge11_digital ~rge10_digital ~rge9_digital ~rge8_digital ~rge7_digital ~rge6_digital
+ ~rge5_digital ~rge4_digital ~rge3_digital ~rge2_digital ~rge1_digital ~rge0_digital
+ rge_b15_digital rge_b14_digital rge_b13_digital rge_b12_digital rge_b11_digital rge_b10_digital
+ rge_b9_digital rge_b8_digital rge_b7_digital rge_b6_digital rge_b5_digital rge_b4_digital
+ rge_b3_digital rge_b2_digital rge_b1_digital rge_b0_digital] sequencer_cosim
* Delay every output by 25 ns, half a clock cycle, and cap the time step of
* every bench that includes this fragment below it (20 ns). d_cosim cuts
* back a step that ends more than the delay past an Icarus output, ngspice
* then rejects the shortened step and goes back before a time that Icarus
* has reached, and the shim reports a time reversal.
.model sequencer_cosim d_cosim simulation="ivlng" delay=25n
+ sim_args=["$ROOT/build/cosim/urbisk_sequencer_cosim.vvp"]

* output bridges
* Keep the bridge edges near the kit buffer's 0.2 ns, since the XSPICE
* default of 1 ns would slow every control edge.
apower_down_bridge [power_down_digital] [power_down_bridge] sequencer_output_bridge
astandby_bridge [standby_digital] [standby_bridge] sequencer_output_bridge
areset_bridge [reset_digital] [reset_bridge] sequencer_output_bridge
asample_bridge [sample_digital] [sample_bridge] sequencer_output_bridge
astrobe_bridge [strobe_digital] [strobe_bridge] sequencer_output_bridge
asel0_bridge [sel0_digital] [sel0_bridge] sequencer_output_bridge
asel1_bridge [sel1_digital] [sel1_bridge] sequencer_output_bridge
asel2_bridge [sel2_digital] [sel2_bridge] sequencer_output_bridge
asel3_bridge [sel3_digital] [sel3_bridge] sequencer_output_bridge
asel4_bridge [sel4_digital] [sel4_bridge] sequencer_output_bridge
asel5_bridge [sel5_digital] [sel5_bridge] sequencer_output_bridge
asel6_bridge [sel6_digital] [sel6_bridge] sequencer_output_bridge
asel7_bridge [sel7_digital] [sel7_bridge] sequencer_output_bridge
asel8_bridge [sel8_digital] [sel8_bridge] sequencer_output_bridge
asel9_bridge [sel9_digital] [sel9_bridge] sequencer_output_bridge
asel10_bridge [sel10_digital] [sel10_bridge] sequencer_output_bridge
asel11_bridge [sel11_digital] [sel11_bridge] sequencer_output_bridge
asel12_bridge [sel12_digital] [sel12_bridge] sequencer_output_bridge
asel13_bridge [sel13_digital] [sel13_bridge] sequencer_output_bridge
asel14_bridge [sel14_digital] [sel14_bridge] sequencer_output_bridge
asel15_bridge [sel15_digital] [sel15_bridge] sequencer_output_bridge
arge_b0_bridge [rge_b0_digital] [rge_b0_bridge] sequencer_output_bridge
arge_b1_bridge [rge_b1_digital] [rge_b1_bridge] sequencer_output_bridge
arge_b2_bridge [rge_b2_digital] [rge_b2_bridge] sequencer_output_bridge
arge_b3_bridge [rge_b3_digital] [rge_b3_bridge] sequencer_output_bridge
arge_b4_bridge [rge_b4_digital] [rge_b4_bridge] sequencer_output_bridge
arge_b5_bridge [rge_b5_digital] [rge_b5_bridge] sequencer_output_bridge
arge_b6_bridge [rge_b6_digital] [rge_b6_bridge] sequencer_output_bridge
arge_b7_bridge [rge_b7_digital] [rge_b7_bridge] sequencer_output_bridge
arge_b8_bridge [rge_b8_digital] [rge_b8_bridge] sequencer_output_bridge
arge_b9_bridge [rge_b9_digital] [rge_b9_bridge] sequencer_output_bridge
arge_b10_bridge [rge_b10_digital] [rge_b10_bridge] sequencer_output_bridge
arge_b11_bridge [rge_b11_digital] [rge_b11_bridge] sequencer_output_bridge
arge_b12_bridge [rge_b12_digital] [rge_b12_bridge] sequencer_output_bridge
arge_b13_bridge [rge_b13_digital] [rge_b13_bridge] sequencer_output_bridge
arge_b14_bridge [rge_b14_digital] [rge_b14_bridge] sequencer_output_bridge
arge_b15_bridge [rge_b15_digital] [rge_b15_bridge] sequencer_output_bridge
arge0_bridge [rge0_digital] [rge0_bridge] sequencer_output_bridge
arge1_bridge [rge1_digital] [rge1_bridge] sequencer_output_bridge
arge2_bridge [rge2_digital] [rge2_bridge] sequencer_output_bridge
arge3_bridge [rge3_digital] [rge3_bridge] sequencer_output_bridge
arge4_bridge [rge4_digital] [rge4_bridge] sequencer_output_bridge
arge5_bridge [rge5_digital] [rge5_bridge] sequencer_output_bridge
arge6_bridge [rge6_digital] [rge6_bridge] sequencer_output_bridge
arge7_bridge [rge7_digital] [rge7_bridge] sequencer_output_bridge
arge8_bridge [rge8_digital] [rge8_bridge] sequencer_output_bridge
arge9_bridge [rge9_digital] [rge9_bridge] sequencer_output_bridge
arge10_bridge [rge10_digital] [rge10_bridge] sequencer_output_bridge
arge11_bridge [rge11_digital] [rge11_bridge] sequencer_output_bridge
arge12_bridge [rge12_digital] [rge12_bridge] sequencer_output_bridge
arge13_bridge [rge13_digital] [rge13_bridge] sequencer_output_bridge
arge14_bridge [rge14_digital] [rge14_bridge] sequencer_output_bridge
arge15_bridge [rge15_digital] [rge15_bridge] sequencer_output_bridge
.model sequencer_output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=0.2n t_fall=0.2n

* control buffers
xpower_down_buffer power_down_bridge vss vss vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_2
xstandby_buffer standby_bridge vss vss vdd_logic vdd_logic standby sky130_fd_sc_hd__buf_2
xreset_buffer reset_bridge vss vss vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_2
xsample_buffer sample_bridge vss vss vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_2
xstrobe_buffer strobe_bridge vss vss vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_2
xsel0_buffer sel0_bridge vss vss vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_2
xsel1_buffer sel1_bridge vss vss vdd_logic vdd_logic sel1 sky130_fd_sc_hd__buf_2
xsel2_buffer sel2_bridge vss vss vdd_logic vdd_logic sel2 sky130_fd_sc_hd__buf_2
xsel3_buffer sel3_bridge vss vss vdd_logic vdd_logic sel3 sky130_fd_sc_hd__buf_2
xsel4_buffer sel4_bridge vss vss vdd_logic vdd_logic sel4 sky130_fd_sc_hd__buf_2
xsel5_buffer sel5_bridge vss vss vdd_logic vdd_logic sel5 sky130_fd_sc_hd__buf_2
xsel6_buffer sel6_bridge vss vss vdd_logic vdd_logic sel6 sky130_fd_sc_hd__buf_2
xsel7_buffer sel7_bridge vss vss vdd_logic vdd_logic sel7 sky130_fd_sc_hd__buf_2
xsel8_buffer sel8_bridge vss vss vdd_logic vdd_logic sel8 sky130_fd_sc_hd__buf_2
xsel9_buffer sel9_bridge vss vss vdd_logic vdd_logic sel9 sky130_fd_sc_hd__buf_2
xsel10_buffer sel10_bridge vss vss vdd_logic vdd_logic sel10 sky130_fd_sc_hd__buf_2
xsel11_buffer sel11_bridge vss vss vdd_logic vdd_logic sel11 sky130_fd_sc_hd__buf_2
xsel12_buffer sel12_bridge vss vss vdd_logic vdd_logic sel12 sky130_fd_sc_hd__buf_2
xsel13_buffer sel13_bridge vss vss vdd_logic vdd_logic sel13 sky130_fd_sc_hd__buf_2
xsel14_buffer sel14_bridge vss vss vdd_logic vdd_logic sel14 sky130_fd_sc_hd__buf_2
xsel15_buffer sel15_bridge vss vss vdd_logic vdd_logic sel15 sky130_fd_sc_hd__buf_2
xrge_b0_buffer rge_b0_bridge vss vss vdd_logic vdd_logic rge_b0 sky130_fd_sc_hd__buf_2
xrge_b1_buffer rge_b1_bridge vss vss vdd_logic vdd_logic rge_b1 sky130_fd_sc_hd__buf_2
xrge_b2_buffer rge_b2_bridge vss vss vdd_logic vdd_logic rge_b2 sky130_fd_sc_hd__buf_2
xrge_b3_buffer rge_b3_bridge vss vss vdd_logic vdd_logic rge_b3 sky130_fd_sc_hd__buf_2
xrge_b4_buffer rge_b4_bridge vss vss vdd_logic vdd_logic rge_b4 sky130_fd_sc_hd__buf_2
xrge_b5_buffer rge_b5_bridge vss vss vdd_logic vdd_logic rge_b5 sky130_fd_sc_hd__buf_2
xrge_b6_buffer rge_b6_bridge vss vss vdd_logic vdd_logic rge_b6 sky130_fd_sc_hd__buf_2
xrge_b7_buffer rge_b7_bridge vss vss vdd_logic vdd_logic rge_b7 sky130_fd_sc_hd__buf_2
xrge_b8_buffer rge_b8_bridge vss vss vdd_logic vdd_logic rge_b8 sky130_fd_sc_hd__buf_2
xrge_b9_buffer rge_b9_bridge vss vss vdd_logic vdd_logic rge_b9 sky130_fd_sc_hd__buf_2
xrge_b10_buffer rge_b10_bridge vss vss vdd_logic vdd_logic rge_b10 sky130_fd_sc_hd__buf_2
xrge_b11_buffer rge_b11_bridge vss vss vdd_logic vdd_logic rge_b11 sky130_fd_sc_hd__buf_2
xrge_b12_buffer rge_b12_bridge vss vss vdd_logic vdd_logic rge_b12 sky130_fd_sc_hd__buf_2
xrge_b13_buffer rge_b13_bridge vss vss vdd_logic vdd_logic rge_b13 sky130_fd_sc_hd__buf_2
xrge_b14_buffer rge_b14_bridge vss vss vdd_logic vdd_logic rge_b14 sky130_fd_sc_hd__buf_2
xrge_b15_buffer rge_b15_bridge vss vss vdd_logic vdd_logic rge_b15 sky130_fd_sc_hd__buf_2
xrge0_buffer rge0_bridge vss vss vdd_logic vdd_logic rge0 sky130_fd_sc_hd__buf_2
xrge1_buffer rge1_bridge vss vss vdd_logic vdd_logic rge1 sky130_fd_sc_hd__buf_2
xrge2_buffer rge2_bridge vss vss vdd_logic vdd_logic rge2 sky130_fd_sc_hd__buf_2
xrge3_buffer rge3_bridge vss vss vdd_logic vdd_logic rge3 sky130_fd_sc_hd__buf_2
xrge4_buffer rge4_bridge vss vss vdd_logic vdd_logic rge4 sky130_fd_sc_hd__buf_2
xrge5_buffer rge5_bridge vss vss vdd_logic vdd_logic rge5 sky130_fd_sc_hd__buf_2
xrge6_buffer rge6_bridge vss vss vdd_logic vdd_logic rge6 sky130_fd_sc_hd__buf_2
xrge7_buffer rge7_bridge vss vss vdd_logic vdd_logic rge7 sky130_fd_sc_hd__buf_2
xrge8_buffer rge8_bridge vss vss vdd_logic vdd_logic rge8 sky130_fd_sc_hd__buf_2
xrge9_buffer rge9_bridge vss vss vdd_logic vdd_logic rge9 sky130_fd_sc_hd__buf_2
xrge10_buffer rge10_bridge vss vss vdd_logic vdd_logic rge10 sky130_fd_sc_hd__buf_2
xrge11_buffer rge11_bridge vss vss vdd_logic vdd_logic rge11 sky130_fd_sc_hd__buf_2
xrge12_buffer rge12_bridge vss vss vdd_logic vdd_logic rge12 sky130_fd_sc_hd__buf_2
xrge13_buffer rge13_bridge vss vss vdd_logic vdd_logic rge13 sky130_fd_sc_hd__buf_2
xrge14_buffer rge14_bridge vss vss vdd_logic vdd_logic rge14 sky130_fd_sc_hd__buf_2
xrge15_buffer rge15_bridge vss vss vdd_logic vdd_logic rge15 sky130_fd_sc_hd__buf_2
