power: column supply over three rows in signal mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.option gmin=1e-18

.include column_setup.spice
* row 0 at full scale, row 1 at a low level
.param iph0={full_scale} iph1={full_scale*3/15} iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0

* standby until 1 us, 80 cycles of wake-up, then rows 0 to 2 in signal mode from 5 us
vpower_down_source power_down_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vstandby_source standby_source 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
vsample_source sample_source 0 pwl(0 0 5.2000u 0 5.2002u {vdd} 6.2000u {vdd} 6.2002u 0 10.2000u 0 10.2002u {vdd} 11.2000u {vdd} 11.2002u 0 15.2000u 0 15.2002u {vdd} 16.2000u {vdd} 16.2002u 0)
vreset_source reset_source 0 pwl(0 0 6.2000u 0 6.2002u {vdd} 8.3000u {vdd} 8.3002u 0 11.2000u 0 11.2002u {vdd} 13.3000u {vdd} 13.3002u 0 16.2000u 0 16.2002u {vdd} 18.3000u {vdd} 18.3002u 0)
vsel0_source sel0_source 0 pwl(0 0 5.0500u 0 5.0502u {vdd} 9.9500u {vdd} 9.9502u 0)
vrge_b0_source rge_b0_source 0 pwl(0 0 5.0000u 0 5.0002u {vdd} 6.2500u {vdd} 6.2502u 0 8.2500u 0 8.2502u {vdd})
vrge0_source rge0_source 0 pwl(0 {vdd} 8.2500u {vdd} 8.2502u 0)
vsel1_source sel1_source 0 pwl(0 0 10.0500u 0 10.0502u {vdd} 14.9500u {vdd} 14.9502u 0)
vrge_b1_source rge_b1_source 0 pwl(0 0 5.0000u 0 5.0002u {vdd} 11.2500u {vdd} 11.2502u 0 13.2500u 0 13.2502u {vdd})
vrge1_source rge1_source 0 pwl(0 {vdd} 13.2500u {vdd} 13.2502u 0)
vsel2_source sel2_source 0 pwl(0 0 15.0500u 0 15.0502u {vdd} 19.9500u {vdd} 19.9502u 0)
vrge_b2_source rge_b2_source 0 pwl(0 0 5.0000u 0 5.0002u {vdd} 16.2500u {vdd} 16.2502u 0 18.2500u 0 18.2502u {vdd})
vrge2_source rge2_source 0 pwl(0 {vdd} 18.2500u {vdd} 18.2502u 0)
vrge_b_idle_source rge_b_idle_source 0 pwl(0 0 5u 0 5.0002u {vdd})
vrge_idle_source rge_idle_source 0 {vdd}
xdrive_power_down power_down_source 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_1
xdrive_standby standby_source 0 0 vdd_logic vdd_logic standby sky130_fd_sc_hd__buf_1
xdrive_sample sample_source 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_1
xdrive_reset reset_source 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_1
xdrive_sel0 sel0_source 0 0 vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_1
xdrive_rge_b0 rge_b0_source 0 0 vdd_logic vdd_logic rge_b0 sky130_fd_sc_hd__buf_1
xdrive_rge0 rge0_source 0 0 vdd_logic vdd_logic rge0 sky130_fd_sc_hd__buf_1
xdrive_sel1 sel1_source 0 0 vdd_logic vdd_logic sel1 sky130_fd_sc_hd__buf_1
xdrive_rge_b1 rge_b1_source 0 0 vdd_logic vdd_logic rge_b1 sky130_fd_sc_hd__buf_1
xdrive_rge1 rge1_source 0 0 vdd_logic vdd_logic rge1 sky130_fd_sc_hd__buf_1
xdrive_sel2 sel2_source 0 0 vdd_logic vdd_logic sel2 sky130_fd_sc_hd__buf_1
xdrive_rge_b2 rge_b2_source 0 0 vdd_logic vdd_logic rge_b2 sky130_fd_sc_hd__buf_1
xdrive_rge2 rge2_source 0 0 vdd_logic vdd_logic rge2 sky130_fd_sc_hd__buf_1
xdrive_rge_b_idle rge_b_idle_source 0 0 vdd_logic vdd_logic rge_b_idle sky130_fd_sc_hd__buf_1
xdrive_rge_idle rge_idle_source 0 0 vdd_logic vdd_logic rge_idle sky130_fd_sc_hd__buf_1

xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 sel1 sel2 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 rge_b1 rge_b2 rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle rge_b_idle
+ rge0 rge1 rge2 rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle rge_idle
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

.control
save i(vdd) v(vdd)
tran 5n 20u
meas tran current avg i(vdd) from=5u to=20u
meas tran supply find v(vdd) at=10u
let column_uw = -1e6*current*supply
echo "column_uw = $&column_uw"
.endc
.end
