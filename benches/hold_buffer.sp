urbisk sample-and-hold and output buffer block bench
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/netlists/urbisk_sample_hold.spice
.include build/netlists/urbisk_buffer.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* pixel gate levels, set for each run in the control block
.param gate_previous=0.9 gate_level=0.9 gate_reset=0.9

* Tighten reltol because the hold errors are tens of microvolts,
* well below what the default tolerance resolves on a 0.45 V node.
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear

* supplies, one per current that is measured
vmain vdd_main 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vlogic vdd_logic 0 {vdd}

* pixel follower and column sink, 26 kohm at the column
* The column first sits at the far end of the range for a previous-row sample,
* then moves to the level of the sampled row, and is pulled to the 0.45 V reset
* level two cycles after sample falls, as the reset loop does.
vpixel pixel_gate 0 pwl(0 {gate_previous} 1.45u {gate_previous} 1.5u {gate_level} 2.75u {gate_level} 2.8u {gate_reset})
xfollower vdd_main pixel_gate column 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
isink vdd_main sink_gate 1.5u
xsink_diode sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsink column sink_gate 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
* column line of 16 pixels and the OTA input
ccolumn_line column 0 200f

* bias unit as in the bias bank
* ibias stays on in power-down, so the series switch alone must stop the current.
ibias bias_p 0 0.5u
xbias_unit bias_p bias_p vdd_main vdd_main sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* logic drivers, sample high for 1 us twice, power-down from 7 us
vsample_in sample_in 0 pwl(0 0 0.2u 0 0.2003u {vdd} 1.2u {vdd} 1.2003u 0 1.7u 0 1.7003u {vdd} 2.7u {vdd} 2.7003u 0)
xsample_driver sample_in 0 0 vdd_logic vdd_logic sample sky130_fd_sc_hd__buf_2
vpower_down_in power_down_in 0 pwl(0 0 7u 0 7.0003u {vdd})
xpower_down_driver power_down_in 0 0 vdd_logic vdd_logic power_down sky130_fd_sc_hd__buf_2
* routes from the sequencer
csample_route sample 0 50f
cpower_down_route power_down 0 50f

* blocks under test
xsample_hold vdd_main 0 column sample hold urbisk_sample_hold
xbuffer vdd_buffer 0 hold out bias_p power_down urbisk_buffer
xload out 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

.control
set num_threads=1
save v(column) v(hold) v(out) i(vbuffer)

* pixel gate for each column level
dc vpixel 0.3 1.4 2m
set gates = ( )
foreach target 0.15 0.1875 0.225 0.2625 0.3 0.3375 0.375 0.4125 0.45
  let gate = 0
  meas dc gate when v(column)=$target
  set gates = ( $gates $&gate )
end

* A failed meas keeps its old value, so every slot starts at 1e6,
* which no limit accepts, and is overwritten only by a new measurement.
setplot new
set results = $curplot
let column_levels = 0*vector(9) + 1e6
let hold_errors = 0*vector(9) + 1e6
let out_levels = 0*vector(9) + 1e6
let buffer_currents = 0*vector(9) + 1e6
let standby_currents = 0*vector(9) + 1e6

* one transient for each level, strobe 3.7 us after sample falls
foreach k 1 2 3 4 5 6 7 8 9
  alterparam gate_level = $gates[$k]
  alterparam gate_reset = $gates[9]
  if $k <= 4
    alterparam gate_previous = $gates[9]
  else
    alterparam gate_previous = $gates[1]
  end
  reset
  tran 2n 12u
  meas tran column_sampled find v(column) at=2.69u
  meas tran hold_strobe find v(hold) at=6.4u
  meas tran out_strobe find v(out) at=6.4u
  meas tran buffer_on avg i(vbuffer) from=6.0u to=6.4u
  meas tran buffer_off avg i(vbuffer) from=11u to=12u
  set run = $curplot
  setplot $results
  let index = $k - 1
  let column_levels[index] = {$run}.column_sampled*1e3
  let hold_errors[index] = ({$run}.hold_strobe - {$run}.column_sampled)*1e3
  let out_levels[index] = {$run}.out_strobe*1e3
  let buffer_currents[index] = -{$run}.buffer_on*1e6
  let standby_currents[index] = -{$run}.buffer_off*1e9
end

* straight-line fit of out against the column
let column_centred = column_levels - mean(column_levels)
let out_centred = out_levels - mean(out_levels)
let gain = mean(column_centred*out_centred)/mean(column_centred*column_centred)
let residuals = out_centred - gain*column_centred
print column_levels hold_errors out_levels residuals buffer_currents standby_currents

let hold_error_mv = vecmax(abs(hold_errors))
let hold_error_spread_mv = vecmax(hold_errors) - vecmin(hold_errors)
let inl_mv = vecmax(abs(residuals))
let out_span_mv = vecmax(out_levels) - vecmin(out_levels)
let buffer_ua = vecmax(buffer_currents)
let standby_na = vecmax(standby_currents)
print hold_error_mv hold_error_spread_mv inl_mv out_span_mv gain buffer_ua standby_na
.endc
.end
