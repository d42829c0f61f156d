loop: reset loop gain at the gate bus by Tian's method, dark, full scale and M1 frozen
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0

.include column_setup.spice

* row 0 in reset, the other rows unselected with their reset gates open and stepped
vpower_down power_down 0 0
vstandby standby 0 0
vreset reset 0 {vdd}
vsample sample 0 0
vsel sel0 0 {vdd}
vrge_b rge_b0 0 0
vrge rge0 0 {vdd}

* the two halves of urbisk_column, apart at the gate bus
xarray vdd 0 column gate_bus_array
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ rge0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15 urbisk_array
xblocks vdd 0 vref iref power_down standby reset sample column gate_bus out urbisk_column_blocks

* Tian's probe, series voltage and shunt current on the array side
vprobe gate_bus_array gate_bus dc 0 ac 0
iprobe 0 gate_bus_array dc 0 ac 0

.control
* Turn off the transient fallback, so that a failed operating point stops the point
* instead of leaving the loop unsettled.
optran 1 1 1 0 10u 0
set points = ( dark full m1_0p3na m1_3na m1_30na )
set index = 1
foreach current 0 $&full_scale 0.3n 3n 30n
  set point = $points[$index]
  let next = $index + 1
  set index = "$&next"
  alterparam iph0 = $current
  reset

  * settled point
  op
  * Skip a point whose analysis failed, since the previous point's vectors stay in reach.
  if $sim_status ne 0
    echo "loop: no operating point at the $point point"
    continue
  end
  let column_level = v(column)
  let diode_level = v(diode0)
  let offset = v(column) - v(vref)
  echo "column_{$point}_v = $&column_level"
  echo "diode_{$point}_v = $&diode_level"
  * Skip a column more than 50 mV from vref. The OTA's own offset is about 40 mV,
  * and a wider gap means a loop at its rail.
  if abs(offset) gt 0.05
    echo "loop: the $point point is not settled, column at $&column_level V"
    continue
  end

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
  if gain_db[0] lt 20
    echo "loop: the $point point has little loop gain left, the OTA is near its ceiling"
  end

  * A sweep that does not pass through unity gives no margin, so print none.
  let last = length(gain_db) - 1
  if gain_db[0] le 0 or gain_db[last] ge 0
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

* the locked figure, the worse of dark and full scale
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
