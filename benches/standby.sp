standby: column supply and reference current in power-down
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* standby throughout, every reset gate enable low and every step line high as the sequencer holds them
vpower_down_source power_down_source 0 {vdd}
vlow_source low_source 0 0
vhigh_source high_source 0 {vdd}
xdrive_power_down power_down_source 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_1
xdrive_low low_source 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_1
xdrive_high high_source 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_1

xcolumn vdd 0 vref iref power_down high low low
+ low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

.control
save i(vdd) i(viref)
tran 10n 20u
meas tran supply_current avg i(vdd) from=10u to=20u
meas tran reference_current avg i(viref) from=10u to=20u
let current_na = 1e9*(-supply_current + reference_current)
echo "current_na = $&current_na"
.endc
.end
