settle: one row reset from 0.6 V, 0.3 V and 0.1 V below the closed-loop level, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8 discharge=8n
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* The loop is closed at t=0, so the operating point gives the closed-loop
* level. It opens at 0.25 us, and the photodiode is discharged from 0.6 us
* with M4 on and the gate bus clamped, as a pixel leaves standby with its
* reset gate parked and unstepped. A stepped, floating rg would let M1 clamp
* the photodiode about 0.5 V below its level, since the step is sized for
* the oxide limit. The judged reset runs from 3.2 us to 5.25 us as in a
* signal-mode row and ends with the rg step.
vpower_down_source power_down_source 0 0
vstandby standby 0 0
vreset_source reset_source 0 pwl(0 {vdd} 0.25u {vdd} 0.2502u 0 3.2u 0 3.2002u {vdd} 5.3u {vdd} 5.3002u 0)
vsample_source sample_source 0 pwl(0 0 0.3u 0 0.3002u {vdd} 3.2u {vdd} 3.2002u 0)
vsel_source sel_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.05u 0 2.0502u {vdd} 6.95u {vdd} 6.9502u 0)
vrge_b_source rge_b_source 0 pwl(0 0 5.25u 0 5.2502u {vdd})
vrge_source rge_source 0 pwl(0 {vdd} 5.25u {vdd} 5.2502u 0)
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

* The reset gates of rows 1 to 15 are held by leakage alone while M4 is open.
rshunt_rg1 xcolumn.xarray.rg1 0 1e15
rshunt_rg2 xcolumn.xarray.rg2 0 1e15
rshunt_rg3 xcolumn.xarray.rg3 0 1e15
rshunt_rg4 xcolumn.xarray.rg4 0 1e15
rshunt_rg5 xcolumn.xarray.rg5 0 1e15
rshunt_rg6 xcolumn.xarray.rg6 0 1e15
rshunt_rg7 xcolumn.xarray.rg7 0 1e15
rshunt_rg8 xcolumn.xarray.rg8 0 1e15
rshunt_rg9 xcolumn.xarray.rg9 0 1e15
rshunt_rg10 xcolumn.xarray.rg10 0 1e15
rshunt_rg11 xcolumn.xarray.rg11 0 1e15
rshunt_rg12 xcolumn.xarray.rg12 0 1e15
rshunt_rg13 xcolumn.xarray.rg13 0 1e15
rshunt_rg14 xcolumn.xarray.rg14 0 1e15
rshunt_rg15 xcolumn.xarray.rg15 0 1e15

* the OTA's own copy of the column blocks, for its ceiling at this corner
.include ota_sweep.spice

* the corner's temperature, for U_T
btemperature temperature 0 v=temper

.control
save v(diode0) v(xcolumn.gate_bus) v(xcolumn.xarray.rg0) v(vdd) v(temperature) i(vsweep_gate_bus) v(sweep_vref)

* The OTA's ceiling, by the sweep of the OTA bench on its own copy of the
* column blocks. The sign-off's HSPICE mode runs a whole operating point at
* every point of a DC sweep, so each gate-bus level is solved by a few
* operating points. The column moves by Newton steps on the gate-bus current
* until the zero lies within 0.2 mV, and one AC run at 1 mHz then gives both
* slopes, with the column driven in phase and the gate bus in quadrature.
* The sweep runs with gmin at 1e-12 S, which adds under 0.1 % to the output
* conductance at the ceiling and spares each operating point its gmin
* stepping, and the bench's 1e-18 S comes back after it.
option gmin=1e-12
* The column is off during the sweep, since each of its operating points
* would solve the column's reset loop as well.
alter vdd dc = 0
alter vdd_logic dc = 0
alter vdd_reference dc = 0
alter iset dc = 0
setplot const
let count = floor((sweep_supply_level - 0.8)/10m + 0.5) + 1
let levels = vector(count)*0
let zeros = vector(count)*0
let gains = vector(count)*0
let found = vector(count)*0
let column_level = 0.45
let slope = 0
let lost = 0
let reference_level = 0
let j = 0
* the loop's scalars, made here so that the operating points' plots do not hide them
let gate_level = 0
let tries = 0
let settled = 0
let current = 0
let correction = 0
let output_slope = 0
alter vsweep_column acmag = 1
alter vsweep_gate_bus acmag = 1
alter vsweep_gate_bus acphase = 90
while const.j lt const.count
  let const.gate_level = 0.8 + const.j*10m
  let const.levels[const.j] = const.gate_level
  alter vsweep_gate_bus dc = $&const.gate_level
  * The output conductance is positive, so a level whose current stays
  * negative at every column level leaves every level above it so.
  if const.lost eq 0
    if const.j ge 2
      if const.found[const.j - 1] and const.found[const.j - 2]
        let const.column_level = 2*const.zeros[const.j - 1] - const.zeros[const.j - 2]
      end
    end
    alter vsweep_column dc = $&const.column_level
    if const.slope eq 0
      ac lin 1 1m 1m
      let const.slope = real(i(vsweep_gate_bus))
    end
    let const.tries = 0
    let const.settled = 0
    while const.settled eq 0
      op
      let const.current = i(vsweep_gate_bus)
      let const.reference_level = v(sweep_vref)
      let const.correction = const.current/const.slope
      if abs(const.correction) lt 0.2m
        let const.settled = 1
      else
        let const.column_level = const.column_level - const.correction
        let const.tries = const.tries + 1
        if const.tries gt 5 or const.column_level lt 0.2 or const.column_level gt 0.7
          let const.lost = 1
          let const.settled = 1
        else
          alter vsweep_column dc = $&const.column_level
        end
      end
    end
    if const.lost eq 0
      ac lin 1 1m 1m
      let const.slope = real(i(vsweep_gate_bus))
      let const.output_slope = imag(i(vsweep_gate_bus))
      let const.zeros[const.j] = const.column_level - const.current/const.slope
      let const.gains[const.j] = abs(const.slope/const.output_slope)
      let const.found[const.j] = 1
    end
  end
  let const.j = const.j + 1
end
alter vsweep_column acmag = 0
alter vsweep_gate_bus acmag = 0
option gmin=1e-18
alter vdd dc = $&sweep_supply_level
alter vdd_logic dc = $&sweep_supply_level
alter vdd_reference dc = $&sweep_supply_level
alter iset dc = 0.5u

* ceiling, the highest level at which the OTA's own gain is at least 200
setplot const
let ceiling = vecmax(levels*found*(gains ge 200))
if ceiling gt 0
  echo "ceiling_v = $&ceiling"
else
  echo "settle: no gate-bus level from 0.8 V to VDD has an OTA gain of 200"
end

* the search's scalars, in the constants so that each operating point sees them
let target = 0
let dark_current = 0
let current_low = 0
let gate_source_low = 0
let slope = 0
let m1_current = 0
let photocurrent = 0
let mismatch = 0
let tries = 0
let floor = 0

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
set bright = 0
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
    meas tran bus_end find v(xcolumn.gate_bus) at=5.249u
    let error = 1000*(end - level)
    let step = 1000*(level - start)
    let overshoot = 1000*(peak - level)
    let margin = 1000*(ceiling - bus_peak)
    let headroom = 1000*(ceiling - bus_end)
    let photodiode_step = 1000*(end - diode_after)
    let oxide = supply - rg_lowest
    echo "start_{$point}_{$depth}_mv = $&step"
    echo "overshoot_{$point}_{$depth}_mv = $&overshoot"
    if $depth = 600
      set run_{$point} = $curplot
      echo "error_{$point}_mv = $&error"
      echo "level_{$point}_v = $&level"
      if ceiling gt 0
        echo "gate_bus_margin_{$point}_mv = $&margin"
      end
      echo "rg_before_step_{$point}_v = $&rg_before"
      echo "rg_after_step_{$point}_v = $&rg_after"
      echo "photodiode_step_{$point}_mv = $&photodiode_step"
      echo "rg_lowest_{$point}_v = $&rg_lowest"
      echo "oxide_{$point}_v = $&oxide"
    end
    * the end-of-reset gate bus under the ceiling, at full scale from 0.3 V below
    if $bright = 1 and $depth = 300 and ceiling gt 0
      echo "headroom_full_mv = $&headroom"
    end
    * M1's current at the end of the dark reset from 0.6 V below
    if $bright = 0 and $depth = 600
      let rg_end = rg_before
      let diode_end = end
    * M1's current at the end of reset, from node voltages alone, since the
    * sign-off renumbers M1 in an extracted pixel. Its subthreshold law in the
    * gate-source voltage is taken from two operating points a decade apart and
    * read at the voltage that the reset left. The operating point is then moved
    * by the photocurrent until M1 has that voltage again. The photocurrent is
    * not taken below zero, so a reset that leaves M1 under the dark current (a
    * dark pixel that rg still lifts through C_f, or a photodiode left above its
    * level) is judged with the dark current alone, and m1_match shows how far
    * M1's gate-source voltage then stands above the reset's.
      let const.target = rg_end - diode_end
      alterparam iph0 = 3p
      reset
      op
      let const.dark_current = @bdark0[i]
      let const.current_low = 3p + const.dark_current
      let const.gate_source_low = v(xcolumn.xarray.rg0) - v(diode0)
      alterparam iph0 = 30p
      reset
      op
      let const.slope = (v(xcolumn.xarray.rg0) - v(diode0) - const.gate_source_low)/log10((30p + const.dark_current)/const.current_low)
      let const.m1_current = const.current_low*10^((const.target - const.gate_source_low)/const.slope)
      let const.photocurrent = const.m1_current - const.dark_current
      let const.mismatch = 1
      let const.tries = 0
      let const.floor = 0
      while const.tries lt 8 and abs(const.mismatch) gt 20u and const.floor eq 0
        if const.photocurrent lt 0
          let const.photocurrent = 0
          let const.floor = 1
        end
        alterparam iph0 = $&const.photocurrent
        reset
        op
        let const.mismatch = v(xcolumn.xarray.rg0) - v(diode0) - const.target
        if const.floor eq 0
          let const.photocurrent = const.photocurrent + const.m1_current*(1 - 10^(const.mismatch/const.slope))
        end
        let const.tries = const.tries + 1
      end
      if const.floor eq 1
        echo "settle: the reset leaves M1 under the dark current at the $point point, so the point takes the dark current alone"
      end
      let m1_current_pa = 1e12*const.m1_current
      let slope_mv = 1000*const.slope
      let match_mv = 1000*const.mismatch
      let photocurrent_pa = 1e12*@iphoto0[dc]
      echo "m1_current_{$point}_pa = $&m1_current_pa"
      echo "m1_slope_{$point}_mv = $&slope_mv"
      echo "m1_match_{$point}_mv = $&match_mv"
      echo "photocurrent_{$point}_pa = $&photocurrent_pa"
      alterparam iph0 = $current
    end
  end
  set point = full
  set bright = 1
end
* M1's leakage over one frame at full scale, after a reset from 0.3 V below.
* It is an estimate from the node voltages by M1's subthreshold law,
* I = I_end exp((delta rg / n - delta diode) / U_T), with I_end and n from
* the end-of-reset point, integrated from the step to the end of a 320 us
* frame. The step is capped at 50 ns, since the default cap of this deck's
* 2 ns print step would take 160000 steps over the frame.
set point = full
alterparam iph0 = $&full_scale
alterparam discharge = $discharge_300
reset
tran 2n 325.25u 0 50n
set leakage_run = $curplot
meas tran rg_end find v(xcolumn.xarray.rg0) at=5.249u
meas tran diode_end find v(diode0) at=5.249u
* M1's current at the end of reset, from node voltages alone, since the
* sign-off renumbers M1 in an extracted pixel. Its subthreshold law in the
* gate-source voltage is taken from two operating points a decade apart and
* read at the voltage that the reset left. The operating point is then moved
* by the photocurrent until M1 has that voltage again. The photocurrent is
* not taken below zero, so a reset that leaves M1 under the dark current (a
* dark pixel that rg still lifts through C_f, or a photodiode left above its
* level) is judged with the dark current alone, and m1_match shows how far
* M1's gate-source voltage then stands above the reset's.
  let const.target = rg_end - diode_end
  alterparam iph0 = 3p
  reset
  op
  let const.dark_current = @bdark0[i]
  let const.current_low = 3p + const.dark_current
  let const.gate_source_low = v(xcolumn.xarray.rg0) - v(diode0)
  alterparam iph0 = 30p
  reset
  op
  let const.slope = (v(xcolumn.xarray.rg0) - v(diode0) - const.gate_source_low)/log10((30p + const.dark_current)/const.current_low)
  let const.m1_current = const.current_low*10^((const.target - const.gate_source_low)/const.slope)
  let const.photocurrent = const.m1_current - const.dark_current
  let const.mismatch = 1
  let const.tries = 0
  let const.floor = 0
  while const.tries lt 8 and abs(const.mismatch) gt 20u and const.floor eq 0
    if const.photocurrent lt 0
      let const.photocurrent = 0
      let const.floor = 1
    end
    alterparam iph0 = $&const.photocurrent
    reset
    op
    let const.mismatch = v(xcolumn.xarray.rg0) - v(diode0) - const.target
    if const.floor eq 0
      let const.photocurrent = const.photocurrent + const.m1_current*(1 - 10^(const.mismatch/const.slope))
    end
    let const.tries = const.tries + 1
  end
  if const.floor eq 1
    echo "settle: the reset leaves M1 under the dark current at the $point point, so the point takes the dark current alone"
  end
  let m1_current_pa = 1e12*const.m1_current
  let slope_mv = 1000*const.slope
  let match_mv = 1000*const.mismatch
  let photocurrent_pa = 1e12*@iphoto0[dc]
  echo "m1_current_{$point}_pa = $&m1_current_pa"
  echo "m1_slope_{$point}_mv = $&slope_mv"
  echo "m1_match_{$point}_mv = $&match_mv"
  echo "photocurrent_{$point}_pa = $&photocurrent_pa"
setplot $leakage_run
let thermal = 1.380649e-23*(v(temperature)[0] + 273.15)/1.602176634e-19
let factor = const.slope/(thermal*ln(10))
echo "slope_factor_full = $&factor"
* A slope factor outside 1 to 3 means that the two operating points did not
* both hold M1 in weak inversion, so the estimate is not printed.
if factor gt 1 and factor lt 3
  let leakage = const.m1_current*exp(((v(xcolumn.xarray.rg0) - rg_end)/factor - (v(diode0) - diode_end))/thermal)
  meas tran charge integ leakage from=5.26u to=325.25u
  let leakage_full_e = charge/1.602176634e-19
  echo "leakage_full_e = $&leakage_full_e"
else
  echo "settle: no leakage estimate, the slope factor of M1 is outside 1 to 3"
end

* the 0.6 V runs, dark and full scale
let error_mv = max(abs({$run_dark}.error), abs({$run_full}.error))
let step_mv = min({$run_dark}.step, {$run_full}.step)
let oxide_v = max({$run_dark}.oxide, {$run_full}.oxide)
echo "oxide_v = $&oxide_v"
echo "error_mv = $&error_mv"
echo "step_mv = $&step_mv"

* full-scale run from 0.6 V below, thinned for the datasheet's plot
set wr_singlescale
set wr_vecnames
setplot new
compose time start=3u stop=6u step=2n
setscale time
let diode = interpolate({$run_full}.v(diode0))
let gate_bus = interpolate({$run_full}.v(xcolumn.gate_bus))
wrdata settle_full.txt diode gate_bus
.endc
.end
