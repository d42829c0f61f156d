settle: one row reset from 0.6 V below the closed-loop level, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include column_cells.spice
.param vdd=1.8 discharge=8n
.param iph0=12p iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* control edges: closed loop at t=0, release, discharge, then one signal-mode row from 2 us
vpower_down_source power_down_source 0 0
vreset_source reset_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 3.3u 0 3.3002u {vdd} 5.3u {vdd} 5.3002u 0)
vsample_source sample_source 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3.2u {vdd} 3.2002u 0)
vsel_source sel_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.05u 0 2.0502u {vdd})
vrge_b_source rge_b_source 0 pwl(0 0 0.45u 0 0.4502u {vdd} 3.2u {vdd} 3.2002u 0 5.55u 0 5.5502u {vdd})
xdrive_power_down power_down_source 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_1
xdrive_reset reset_source 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_1
xdrive_sample sample_source 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_1
xdrive_sel sel_source 0 0 vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_1
xdrive_rge_b rge_b_source 0 0 vdd_logic vdd_logic rge_b0 sky130_fd_sc_hd__buf_1

idischarge0 diode0 0 pwl(0 0 0.6u 0 0.601u {discharge} 1.6u {discharge} 1.601u 0)

* column, rows 1 to 15 unselected with their reset gates open
xcolumn vdd 0 vref iref power_down reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

.control
save v(diode0) v(xcolumn.gate_bus) v(xcolumn.xarray.rg0) v(vdd)
set point = dark
foreach current 1f 12p
  alterparam iph0 = $current
  reset
  tran 2n 7u
  meas tran level find v(diode0) at=0
  meas tran start find v(diode0) at=3.3u
  meas tran end find v(diode0) at=5.299u
  meas tran peak max v(diode0) from=3.3u to=5.299u
  meas tran after find v(diode0) at=5.5u
  meas tran bus_peak max v(xcolumn.gate_bus) from=3.3u to=5.299u
  meas tran supply find v(vdd) at=5u
  meas tran rg_after find v(xcolumn.xarray.rg0) at=6.5u
  meas tran diode_after find v(diode0) at=6.5u
  let error = 1000*(end - level)
  let step = 1000*(level - start)
  let overshoot = 1000*(peak - level)
  let gate_step = 1000*(end - after)
  let margin = 1000*(supply - 0.15 - bus_peak)
  let rg_below = 1000*(diode_after - rg_after)
  echo "error_{$point}_mv = $&error"
  echo "step_{$point}_mv = $&step"
  echo "overshoot_{$point}_mv = $&overshoot"
  echo "gate_step_{$point}_mv = $&gate_step"
  echo "gate_bus_margin_{$point}_mv = $&margin"
  echo "rg_below_{$point}_mv = $&rg_below"
  echo "level_{$point}_v = $&level"
  set point = full
end
* the dark run is tran1 and the full-scale run is tran2
let error_mv = max(abs(tran1.error), abs(tran2.error))
let step_mv = min(tran1.step, tran2.step)
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"
.endc
.end
