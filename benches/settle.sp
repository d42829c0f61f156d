settle: one row reset from 0.6 V, 0.3 V and 0.1 V below the closed-loop level, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8 discharge=8n
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* Control edges follow a signal-mode row. The loop is closed at t=0, so the
* operating point gives the closed-loop level. It opens at 0.2 us, the
* photodiode is discharged from 0.6 us, and the judged row starts at 2 us.
vpower_down_source power_down_source 0 0
vstandby standby 0 0
vreset_source reset_source 0 pwl(0 {vdd} 0.25u {vdd} 0.2502u 0 3.2u 0 3.2002u {vdd} 5.3u {vdd} 5.3002u 0)
vsample_source sample_source 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3.2u {vdd} 3.2002u 0)
vsel_source sel_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.05u 0 2.0502u {vdd} 6.95u {vdd} 6.9502u 0)
vrge_b_source rge_b_source 0 pwl(0 0 0.2u 0 0.2002u {vdd} 3.25u {vdd} 3.2502u 0 5.25u 0 5.2502u {vdd})
vrge_source rge_source 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 3.3u 0 3.3002u {vdd} 5.25u {vdd} 5.2502u 0)
xdrive_power_down power_down_source 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_1
xdrive_reset reset_source 0 0 vdd_logic vdd_logic reset sky130_fd_sc_hd__buf_1
xdrive_sample sample_source 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_1
xdrive_sel sel_source 0 0 vdd_logic vdd_logic sel0 sky130_fd_sc_hd__buf_1
xdrive_rge_b rge_b_source 0 0 vdd_logic vdd_logic rge_b0 sky130_fd_sc_hd__buf_1
xdrive_rge rge_source 0 0 vdd_logic vdd_logic rge0 sky130_fd_sc_hd__buf_1

idischarge0 diode0 0 pwl(0 0 0.6u 0 0.601u {discharge} 1.6u {discharge} 1.601u 0)
idiode_probe 0 diode0 dc 0 ac 0

* rows 1 to 15 unselected, their reset gates open and stepped
xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ rge0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

.control
save v(diode0) v(xcolumn.gate_bus) v(xcolumn.xarray.rg0) v(vdd)

* C_sum from a 1 GHz drive at the photodiode, where the follower no longer
* follows. The discharges below were set on a 15.5 fF node, so scale them
* to reach the same depths on the drawn node.
alter idiode_probe acmag = 1
ac lin 1 1g 1g
let csum = 1/(2*pi*1e9*abs(v(diode0)))
let scale = real(csum)/15.5f
alter idiode_probe acmag = 0
let csum_ff = real(csum)*1e15
echo "csum_ff = $&csum_ff"
* Keep the currents as shell variables, since vectors stay behind in the
* plot of the ac run.
let discharge = 8n*scale
set discharge_600 = $&discharge
let discharge = 3.8n*scale
set discharge_300 = $&discharge
let discharge = 1.1n*scale
set discharge_100 = $&discharge

set point = dark
foreach current 0 $&full_scale
  alterparam iph0 = $current
* discharges that start the reset about 0.6 V, 0.3 V and 0.1 V low
  foreach depth 600 300 100
    if $depth = 600
      alterparam discharge = $discharge_600
    end
    if $depth = 300
      alterparam discharge = $discharge_300
    end
    if $depth = 100
      alterparam discharge = $discharge_100
    end
    reset
    tran 2n 7u
    meas tran level find v(diode0) at=0
    meas tran start find v(diode0) at=3.25u
    meas tran end find v(diode0) at=5.249u
    meas tran peak max v(diode0) from=3.25u to=5.249u
    meas tran bus_peak max v(xcolumn.gate_bus) from=3.25u to=5.249u
    meas tran supply find v(vdd) at=5u
    meas tran rg_before find v(xcolumn.xarray.rg0) at=5.249u
    meas tran rg_after find v(xcolumn.xarray.rg0) at=5.45u
    meas tran diode_after find v(diode0) at=5.45u
    meas tran rg_lowest min v(xcolumn.xarray.rg0) from=5.25u to=7u
    let error = 1000*(end - level)
    let step = 1000*(level - start)
    let overshoot = 1000*(peak - level)
    let margin = 1000*(supply - 0.15 - bus_peak)
    let photodiode_step = 1000*(end - diode_after)
    let oxide = supply - rg_lowest
    echo "start_{$point}_{$depth}_mv = $&step"
    echo "overshoot_{$point}_{$depth}_mv = $&overshoot"
    if $depth = 600
      echo "error_{$point}_mv = $&error"
      echo "level_{$point}_v = $&level"
      echo "gate_bus_margin_{$point}_mv = $&margin"
      echo "rg_before_step_{$point}_v = $&rg_before"
      echo "rg_after_step_{$point}_v = $&rg_after"
      echo "photodiode_step_{$point}_mv = $&photodiode_step"
      echo "rg_lowest_{$point}_v = $&rg_lowest"
      echo "oxide_{$point}_v = $&oxide"
    end
  end
  set point = full
end
* the 0.6 V runs are tran1 (dark) and tran4 (full scale)
let error_mv = max(abs(tran1.error), abs(tran4.error))
let step_mv = min(tran1.step, tran4.step)
let oxide_v = max(tran1.oxide, tran4.oxide)
echo "oxide_v = $&oxide_v"
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"

* full-scale run from 0.6 V below, thinned for the datasheet's plot
set wr_singlescale
set wr_vecnames
setplot new
compose time start=3u stop=6u step=2n
setscale time
let diode = interpolate(tran4.v(diode0))
let gate_bus = interpolate(tran4.v(xcolumn.gate_bus))
wrdata settle_full.txt diode gate_bus
.endc
.end
