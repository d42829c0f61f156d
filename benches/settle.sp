settle: one row reset from 0.6 V below the closed-loop level, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/netlists/urbisk_pixel.spice
.include ../build/netlists/urbisk_ota.spice
.include ../build/netlists/urbisk_sink.spice
.include ../build/netlists/urbisk_bias.spice
.include ../build/netlists/urbisk_sample_hold.spice
.include ../build/netlists/urbisk_buffer.spice
.include ../spice/urbisk_column.spice
.param vdd=1.8 iph=12p discharge=8n
.option gmin=1e-18

* supplies, the logic on its own
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_reference vdd_reference 0 {vdd}

* reference level through its source impedance
vreference reference_source 0 0.45
rreference reference_source vref 10k
creference vref 0 1p

* bias reference, a pmos mirror on its own supply
iset set 0 0.5u
xset set set vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmirror iref set vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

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

* photodiodes: 10 fF, dark current doubling every 7 C from 1 fA at 27 C
cdiode0 diode0 0 10f
bdark0 diode0 0 i=1f*pow(2,(temper-27)/7)
iphoto0 diode0 0 {iph}
idischarge0 diode0 0 pwl(0 0 0.6u 0 0.601u {discharge} 1.6u {discharge} 1.601u 0)
cdiode1 diode1 0 10f
cdiode2 diode2 0 10f
cdiode3 diode3 0 10f
cdiode4 diode4 0 10f
cdiode5 diode5 0 10f
cdiode6 diode6 0 10f
cdiode7 diode7 0 10f
cdiode8 diode8 0 10f
cdiode9 diode9 0 10f
cdiode10 diode10 0 10f
cdiode11 diode11 0 10f
cdiode12 diode12 0 10f
cdiode13 diode13 0 10f
cdiode14 diode14 0 10f
cdiode15 diode15 0 10f

* column, rows 1 to 15 idle with their reset gates held low
xcolumn vdd 0 vref iref power_down reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column
cout out 0 1p

.control
save v(diode0) v(xcolumn.gate_bus) v(xcolumn.rg0) v(vdd)
set point = dark
foreach current 1f 12p
  alterparam iph = $current
  reset
  tran 2n 7u
  meas tran level find v(diode0) at=0
  meas tran start find v(diode0) at=3.3u
  meas tran end find v(diode0) at=5.299u
  meas tran peak max v(diode0) from=3.3u to=5.299u
  meas tran after find v(diode0) at=5.5u
  meas tran bus_peak max v(xcolumn.gate_bus) from=3.3u to=5.299u
  meas tran supply find v(vdd) at=5u
  meas tran rg_after find v(xcolumn.rg0) at=6.5u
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
