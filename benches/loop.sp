loop: reset loop gain at the gate bus by Tian's method, at the end-of-reset point and with M1 frozen
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param discharge=0
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0

.include column_setup.spice

* urbisk_column with its two halves apart at the gate bus, so that the
* probe sits between them and the inner nets keep the column's names
.subckt loop_column vdd vss vref iref power_down standby reset sample
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out gate_bus_array gate_bus
xarray vdd vss column gate_bus_array
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15 urbisk_array
xblocks vdd vss vref iref power_down standby reset sample column gate_bus out urbisk_column_blocks
.ends

* Row 0 runs a signal-mode row. The loop is closed at t=0, so the operating
* point is the closed loop. It opens at 0.2 us with the row's step, the
* photodiode is discharged from 0.6 us at full scale, and the reset that is
* judged runs from 3.25 us to 5.25 us. The other rows stay unselected with
* their reset gates open and stepped.
vpower_down power_down 0 0
vstandby standby 0 0
vreset reset 0 pwl(0 {vdd} 0.25u {vdd} 0.2502u 0 3.2u 0 3.2002u {vdd})
vsample sample 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3.2u {vdd} 3.2002u 0)
vsel sel0 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.05u 0 2.0502u {vdd})
vrge_b rge_b0 0 pwl(0 0 0.2u 0 0.2002u {vdd} 3.25u {vdd} 3.2502u 0)
vrge rge0 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 3.3u 0 3.3002u {vdd})
idischarge0 diode0 0 pwl(0 0 0.6u 0 0.601u {discharge} 1.6u {discharge} 1.601u 0)
idiode_probe 0 diode0 dc 0 ac 0
xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ rge0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out gate_bus_array gate_bus loop_column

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

* Tian's probe, series voltage and shunt current on the array side
vprobe gate_bus_array gate_bus dc 0 ac 0
iprobe 0 gate_bus_array dc 0 ac 0

.control
* Turn off the transient fallback, so that a failed operating point stops the point
* instead of leaving the loop unsettled.
optran 1 1 1 0 10u 0
* the search's scalars, in the constants so that each operating point sees them
setplot const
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
* follows. The full-scale discharge was set on a 15.5 fF node, so scale it
* to reach the same depth on the drawn node.
alter idiode_probe acmag = 1
ac lin 1 1g 1g
let csum = 1/(2*pi*1e9*abs(v(diode0)))
let discharge = 3.5n*real(csum)/15.5f
alter idiode_probe acmag = 0
set discharges = ( 0 $&discharge )

* the end-of-reset points, then M1 frozen at the settled loop
set points = ( dark full m1_0p3na m1_3na m1_30na )
set index = 1
foreach current 0 $&full_scale 0.3n 3n 30n
  set point = $points[$index]
  alterparam iph0 = $current
  if $index le 2
* The reset as the column runs it, from the step alone at dark (about 20 mV
* below) and from about 0.3 V below at full scale.
    alterparam discharge = $discharges[$index]
    reset
    tran 2n 5.25u
    if $sim_status ne 0
      echo "loop: the reset transient failed at the $point point"
      let next = $index + 1
      set index = "$&next"
      continue
    end
    meas tran level find v(diode0) at=0
    meas tran start find v(diode0) at=3.25u
    meas tran rg_end find v(xcolumn.xarray.rg0) at=5.249u
    meas tran diode_end find v(diode0) at=5.249u
    let depth = 1000*(level - start)
    echo "start_{$point}_mv = $&depth"
    alterparam discharge = 0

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
      echo "loop: the reset leaves M1 under the dark current at the $point point, so the point takes the dark current alone"
    end
    let m1_current_pa = 1e12*const.m1_current
    let slope_mv = 1000*const.slope
    let match_mv = 1000*const.mismatch
    let photocurrent_pa = 1e12*@iphoto0[dc]
    echo "m1_current_{$point}_pa = $&m1_current_pa"
    echo "m1_slope_{$point}_mv = $&slope_mv"
    echo "m1_match_{$point}_mv = $&match_mv"
    echo "photocurrent_{$point}_pa = $&photocurrent_pa"
  else
    let const.mismatch = 0
    reset
    op
  end
  let next = $index + 1
  set index = "$&next"
  * Skip a point whose analysis failed, since the previous point's vectors stay in reach.
  if $sim_status ne 0
    echo "loop: no operating point at the $point point"
    continue
  end
  let column_offset = 1000*(v(xcolumn.column) - v(vref))
  let diode_level = v(diode0)
  echo "column_offset_{$point}_mv = $&column_offset"
  echo "diode_{$point}_v = $&diode_level"

  * voltage run
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 0.1 10g
  if $sim_status ne 0
    echo "loop: the voltage run failed at the $point point"
    continue
  end
  set voltage_run = $curplot
  let probe_voltage = v(gate_bus_array)
  let probe_current = i(vprobe)

  * current run
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 0.1 10g
  alter iprobe acmag=0
  if $sim_status ne 0
    echo "loop: the current run failed at the $point point"
    continue
  end

  * loop gain
  let first_voltage = {$voltage_run}.probe_voltage
  let first_current = {$voltage_run}.probe_current
  let second_voltage = v(gate_bus_array)
  let second_current = i(vprobe)
  let tian = 2*(first_current*second_voltage - first_voltage*second_current) + first_voltage + second_current
  let gain = -1/(1 - 1/tian)
  let gain_db = db(gain)
  let gain_phase = cph(gain)*180/pi
  set gain_plot_{$point} = $curplot
  let low_frequency_gain = gain_db[0]
  echo "loop_gain_{$point}_db = $&low_frequency_gain"
  set loop_gain_{$point} = "$&low_frequency_gain"

  * A margin on a loop with under 40 dB of gain at DC is not a margin of a
  * loop that holds the column, so print none.
  if gain_db[0] lt 40
    echo "loop: the $point point has under 40 dB of loop gain, so it has no margin"
    continue
  end

  * A sweep that does not pass through unity gives no margin, so print none.
  let last = length(gain_db) - 1
  if gain_db[last] ge 0
    echo "loop: the $point point has no unity crossing from 0.1 Hz to 10 GHz"
    continue
  end

  * last unity crossing, interpolated in log frequency
  let indices = vector(length(gain_db))
  let crossing = vecmax((gain_db ge 0)*indices)
  let frequency_below = real(frequency[crossing])
  let frequency_above = real(frequency[crossing+1])
  let fraction = gain_db[crossing]/(gain_db[crossing] - gain_db[crossing+1])
  let unity = frequency_below*(frequency_above/frequency_below)^fraction
  let margin = 180 + gain_phase[crossing] + fraction*(gain_phase[crossing+1] - gain_phase[crossing])
  echo "unity_gain_{$point}_hz = $&unity"
  echo "pm_{$point}_deg = $&margin"
  set margin_{$point} = "$&margin"
end

* the locked figures, the worse of dark and full scale
if $?loop_gain_dark and $?loop_gain_full
  if $loop_gain_dark lt $loop_gain_full
    echo "loop_gain_db = $loop_gain_dark"
  else
    echo "loop_gain_db = $loop_gain_full"
  end
else
  echo "loop: no loop gain at dark or at full scale"
end
if $?margin_dark and $?margin_full
  if $margin_dark lt $margin_full
    echo "pm_deg = $margin_dark"
  else
    echo "pm_deg = $margin_full"
  end
else
  echo "loop: no margin at dark or at full scale"
end

* full-scale loop gain for the datasheet's plot
set wr_singlescale
set wr_vecnames
if $?gain_plot_full
  setplot $gain_plot_full
  wrdata loop_gain_full.txt gain_db gain_phase
end
.endc
.end
