* pixel array, 16 rows on one column line and one gate bus
.subckt urbisk_array vdd vss column gate_bus
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
xpixel0 vdd vss diode0 rg0 sel0 rge_b0 column gate_bus rge_delayed0 urbisk_pixel
xpixel1 vdd vss diode1 rg1 sel1 rge_b1 column gate_bus rge_delayed1 urbisk_pixel
xpixel2 vdd vss diode2 rg2 sel2 rge_b2 column gate_bus rge_delayed2 urbisk_pixel
xpixel3 vdd vss diode3 rg3 sel3 rge_b3 column gate_bus rge_delayed3 urbisk_pixel
xpixel4 vdd vss diode4 rg4 sel4 rge_b4 column gate_bus rge_delayed4 urbisk_pixel
xpixel5 vdd vss diode5 rg5 sel5 rge_b5 column gate_bus rge_delayed5 urbisk_pixel
xpixel6 vdd vss diode6 rg6 sel6 rge_b6 column gate_bus rge_delayed6 urbisk_pixel
xpixel7 vdd vss diode7 rg7 sel7 rge_b7 column gate_bus rge_delayed7 urbisk_pixel
xpixel8 vdd vss diode8 rg8 sel8 rge_b8 column gate_bus rge_delayed8 urbisk_pixel
xpixel9 vdd vss diode9 rg9 sel9 rge_b9 column gate_bus rge_delayed9 urbisk_pixel
xpixel10 vdd vss diode10 rg10 sel10 rge_b10 column gate_bus rge_delayed10 urbisk_pixel
xpixel11 vdd vss diode11 rg11 sel11 rge_b11 column gate_bus rge_delayed11 urbisk_pixel
xpixel12 vdd vss diode12 rg12 sel12 rge_b12 column gate_bus rge_delayed12 urbisk_pixel
xpixel13 vdd vss diode13 rg13 sel13 rge_b13 column gate_bus rge_delayed13 urbisk_pixel
xpixel14 vdd vss diode14 rg14 sel14 rge_b14 column gate_bus rge_delayed14 urbisk_pixel
xpixel15 vdd vss diode15 rg15 sel15 rge_b15 column gate_bus rge_delayed15 urbisk_pixel

* One delay cell a row, so that rge falls about 1 ns after rge_b has opened M4
* at the same clock edge, and the step reaches a floating rg.
xrge_delay0 rge0 vss vss vdd vdd rge_delayed0 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay1 rge1 vss vss vdd vdd rge_delayed1 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay2 rge2 vss vss vdd vdd rge_delayed2 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay3 rge3 vss vss vdd vdd rge_delayed3 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay4 rge4 vss vss vdd vdd rge_delayed4 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay5 rge5 vss vss vdd vdd rge_delayed5 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay6 rge6 vss vss vdd vdd rge_delayed6 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay7 rge7 vss vss vdd vdd rge_delayed7 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay8 rge8 vss vss vdd vdd rge_delayed8 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay9 rge9 vss vss vdd vdd rge_delayed9 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay10 rge10 vss vss vdd vdd rge_delayed10 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay11 rge11 vss vss vdd vdd rge_delayed11 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay12 rge12 vss vss vdd vdd rge_delayed12 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay13 rge13 vss vss vdd vdd rge_delayed13 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay14 rge14 vss vss vdd vdd rge_delayed14 sky130_fd_sc_hd__dlygate4sd1_1
xrge_delay15 rge15 vss vss vdd vdd rge_delayed15 sky130_fd_sc_hd__dlygate4sd1_1

.ends

* column-level blocks, 40 um from the array
.subckt urbisk_column_blocks vdd vss vref iref power_down standby reset sample column gate_bus out
ccolumn_route column vss 6f
cgate_bus_route gate_bus vss 6f
chold_route hold vss 3f
xbias vdd vss iref standby bias_n bias_p bias_cn urbisk_bias
xota vdd vss column vref bias_p bias_cn reset sample power_down gate_bus urbisk_ota
xsink vdd vss column bias_n power_down urbisk_sink
xsample_hold vdd vss column sample hold urbisk_sample_hold
xbuffer vdd vss hold out bias_p power_down urbisk_buffer
.ends

.subckt urbisk_column vdd vss vref iref power_down standby reset sample
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out
xarray vdd vss column gate_bus
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15 urbisk_array
xblocks vdd vss vref iref power_down standby reset sample column gate_bus out urbisk_column_blocks
.ends
