model blocks: the column model's parameters at the end-of-reset point, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice
* The runs with M1's source, gate and drain held fall back to a transient
* operating point at ss with the column setup's 1e16 ohm, where M1 is off at
* the end of reset. A 1 fS shunt is about 1 % of gm1 there.
.option rshunt=1e15

* The photocurrents of the noise bench's end-of-reset points, at which M1
* carries its current at the end of reset. The model bench sets them from
* that bench's run of the same corner.
.param end_photocurrent_dark=0 end_photocurrent_full={full_scale}
.csparam end_photocurrent_dark={end_photocurrent_dark}
.csparam end_photocurrent_full={end_photocurrent_full}

* row 0 in reset, the other rows unselected with their reset gates open and stepped
* At 200 ns M4 opens and rge steps rg, and reset falls 50 ns later, as at the end of a reset.
.param gate_open=0 reset_on=1 sample_on=0
vpower_down power_down 0 0
vstandby standby 0 0
vreset reset 0 pwl(0 {reset_on*vdd} 250n {reset_on*vdd} 250.3n 0)
vsample sample 0 {sample_on*vdd}
vsel sel0 0 {vdd}
vrge_b rge_b0 0 pwl(0 {gate_open*vdd} 200n {gate_open*vdd} 200.3n {vdd})
vrge rge0 0 pwl(0 {vdd} 200n {vdd} 200.3n 0)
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

* holders, open at 1e18 ohm or closed at 1 mohm, each at its node's settled level
.param open=1e18
.param diode_hold={open} rg_hold={open} column_hold={open} gate_hold={open}
.param diode_level=1 rg_level=1.3 column_level=0.45 gate_level=1.3
rdiode_hold diode0 diode_source {diode_hold}
vdiode_hold diode_source 0 dc {diode_level} ac 0
rrg_hold xcolumn.xarray.rg0 rg_source {rg_hold}
vrg_hold rg_source 0 dc {rg_level} ac 0
rcolumn_hold xcolumn.column column_source {column_hold}
vcolumn_hold column_source 0 dc {column_level} ac 0
rgate_hold xcolumn.gate_bus gate_source {gate_hold}
vgate_hold gate_source 0 dc {gate_level} ac 0

* currents into the holders as voltages, for .noise
hdiode_sense diode_sense 0 vdiode_hold 1
hgate_sense gate_sense 0 vgate_hold 1

* zero-valued probe for the hold capacitance
ihold_probe 0 xcolumn.xblocks.hold dc 0 ac 0

.control
* the photocurrent of a full-scale pixel, for the model's exposure
echo "full_scale_a = $&full_scale"
set wr_vecnames
set wr_singlescale
* well above the loop crossover, where only capacitances load a node
set above = 1g
* well inside the loop bandwidth, where devices act as conductances
set inside = 1k
* above the loop crossover and below the gate bus's M4 corner
set bus = 10meg
* in the white part of M1's shot noise
set white = 100k
* past the hold node's settling through the open switch
set hold = 1meg
set point = dark
foreach current $&end_photocurrent_dark $&end_photocurrent_full
  alterparam iph0 = $current

* settled loop, every holder open
  alterparam diode_hold = 1e18
  alterparam rg_hold = 1e18
  alterparam column_hold = 1e18
  alterparam gate_hold = 1e18
  alterparam gate_open = 0
  alterparam reset_on = 1
  alterparam sample_on = 0
  reset
  op
  let level = v(diode0)
  let rg = v(xcolumn.xarray.rg0)
  let column = v(xcolumn.column)
  let gate = v(xcolumn.gate_bus)
  set level = $&level
  set rg = $&rg
  set column = $&column
  set gate = $&gate
  echo "level_{$point}_v = $level"
  echo "rg_{$point}_v = $rg"
  echo "column_{$point}_v = $column"
  echo "gate_bus_{$point}_v = $gate"
  alterparam diode_level = $level
  alterparam rg_level = $rg
  alterparam column_level = $column
  alterparam gate_level = $gate

* M1 with its source, gate and drain held, M4 open
  alterparam diode_hold = 1e-3
  alterparam rg_hold = 1e-3
  alterparam gate_hold = 1e-3
  alterparam gate_open = 1
  reset
  alter vrg_hold acmag = 1
  ac lin 1 $inside $inside
  let gm1 = abs(real(i(vdiode_hold)))
  echo "gm1_{$point}_s = $&gm1"
  ac lin 1 $above $above
  let c_f = abs(imag(i(vdiode_hold)))/(2*pi*real(frequency))
  let c_rg = abs(imag(i(vrg_hold)))/(2*pi*real(frequency))
  echo "c_f_{$point}_f = $&c_f"
  echo "c_rg_{$point}_f = $&c_rg"
  alter vrg_hold acmag = 0
  alter vdiode_hold acmag = 1
  ac lin 1 $inside $inside
  let gms = abs(real(i(vdiode_hold)))
  echo "gms_{$point}_s = $&gms"
  alter vdiode_hold acmag = 0
  * a noise run at one frequency leaves its spectrum as the current plot
  noise v(diode_sense) vdiode_hold lin 1 $white $white
  let s_i = vecmax(onoise_spectrum)^2
  echo "s_i_{$point} = $&s_i"

* OTA with its input and output held, the loop open
  alterparam diode_hold = 1e18
  alterparam rg_hold = 1e18
  alterparam column_hold = 1e-3
  alterparam gate_open = 0
  reset
  alter vcolumn_hold acmag = 1
  ac lin 1 $inside $inside
  let gm = abs(real(i(vgate_hold)))
  echo "gm_{$point}_s = $&gm"
  alter vcolumn_hold acmag = 0
  alter vgate_hold acmag = 1
  ac lin 1 $inside $inside
  let g_out = abs(real(i(vgate_hold)))
  echo "g_out_{$point}_s = $&g_out"
  ac lin 1 $bus $bus
  let c_load = abs(imag(i(vgate_hold)))/(2*pi*real(frequency))
  echo "c_load_{$point}_f = $&c_load"
  alter vgate_hold acmag = 0
  noise v(gate_sense) vcolumn_hold dec 10 1 100meg
  setplot previous
  let density = inoise_spectrum
  wrdata ota_{$point}.txt density

* follower, select switch and sink with the photodiode and the gate bus held
  alterparam diode_hold = 1e-3
  alterparam column_hold = 1e18
  reset
  alter vdiode_hold acmag = 1
  ac lin 1 $inside $inside
  let follower_gain = real(v(xcolumn.column)/v(diode0))
  echo "follower_gain_{$point} = $&follower_gain"
  alter vdiode_hold acmag = 0
  noise v(xcolumn.column) vdiode_hold dec 10 1 100meg
  setplot previous
  let density = onoise_spectrum
  wrdata follower_{$point}.txt density

* read of the settled level through the hold and the output follower
  alterparam gate_hold = 1e18
  alterparam gate_open = 1
  alterparam reset_on = 0
  alterparam sample_on = 1
  reset
  op
  let hold = v(xcolumn.xblocks.hold)
  let out = v(out)
  echo "hold_{$point}_v = $&hold"
  echo "out_{$point}_v = $&out"
  alter vdiode_hold acmag = 1
  ac lin 1 $inside $inside
  let buffer_gain = real(v(out)/v(xcolumn.xblocks.hold))
  let sample_gain = real(v(xcolumn.xblocks.hold)/v(xcolumn.column))
  echo "buffer_gain_{$point} = $&buffer_gain"
  echo "sample_gain_{$point} = $&sample_gain"
  alter vdiode_hold acmag = 0
  alterparam sample_on = 0
  reset
  alter ihold_probe acmag = 1
  ac lin 1 $hold $hold
  let c_hold = imag(1/v(xcolumn.xblocks.hold))/(2*pi*real(frequency))
  echo "c_hold_{$point}_f = $&c_hold"
  alter ihold_probe acmag = 0

* end of reset from the settled loop
  alterparam diode_hold = 1e18
  alterparam gate_open = 0
  alterparam reset_on = 1
  reset
  tran 0.5n 600n
  meas tran rg_before find v(xcolumn.xarray.rg0) at=199n
  meas tran rg_after find v(xcolumn.xarray.rg0) at=500n
  meas tran diode_before find v(diode0) at=199n
  meas tran diode_after find v(diode0) at=500n
  let rg_step = rg_after - rg_before
  let photodiode_step = diode_after - diode_before
  echo "rg_step_{$point}_v = $&rg_step"
  echo "photodiode_step_{$point}_v = $&photodiode_step"
  set point = full
end
.endc
.end
