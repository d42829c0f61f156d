sequencer row and frame timing through d_cosim

.param vdd=1.8
.param mode=0
.csparam threshold={vdd/2}
.csparam first_mode={mode}

* kit models and cells
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies
vvss vss 0 0
vvdd_logic vdd_logic vss {vdd}

* run and mode
* The mode flips during row 6, so that the first frame shows that mode is
* taken at the frame start and the second frame runs in the other mode.
* Icarus cannot restart after a reset, so both modes and the standby share
* one run. run falls during row 3 of the second frame and rises 8 us later,
* and the third frame keeps the second frame's mode.
vrun run vss pwl(0 0 2u 0 2.01u {vdd} 342u {vdd} 342.01u 0 350u 0 350.01u {vdd})
vmode mode vss pwl(0 {mode*vdd} 40u {mode*vdd} 40.01u {(1-mode)*vdd})

.include $ROOT/benches/cosim/sequencer_drive.spice

* control loads
cpower_down power_down vss 20f
cstandby standby vss 20f
creset reset vss 20f
csample sample vss 20f
cstrobe strobe vss 20f
csel0 sel0 vss 20f
csel1 sel1 vss 20f
csel2 sel2 vss 20f
csel3 sel3 vss 20f
csel4 sel4 vss 20f
csel5 sel5 vss 20f
csel6 sel6 vss 20f
csel7 sel7 vss 20f
csel8 sel8 vss 20f
csel9 sel9 vss 20f
csel10 sel10 vss 20f
csel11 sel11 vss 20f
csel12 sel12 vss 20f
csel13 sel13 vss 20f
csel14 sel14 vss 20f
csel15 sel15 vss 20f
crge_b0 rge_b0 vss 20f
crge_b1 rge_b1 vss 20f
crge_b2 rge_b2 vss 20f
crge_b3 rge_b3 vss 20f
crge_b4 rge_b4 vss 20f
crge_b5 rge_b5 vss 20f
crge_b6 rge_b6 vss 20f
crge_b7 rge_b7 vss 20f
crge_b8 rge_b8 vss 20f
crge_b9 rge_b9 vss 20f
crge_b10 rge_b10 vss 20f
crge_b11 rge_b11 vss 20f
crge_b12 rge_b12 vss 20f
crge_b13 rge_b13 vss 20f
crge_b14 rge_b14 vss 20f
crge_b15 rge_b15 vss 20f

crge0 rge0 vss 20f
crge1 rge1 vss 20f
crge2 rge2 vss 20f
crge3 rge3 vss 20f
crge4 rge4 vss 20f
crge5 rge5 vss 20f
crge6 rge6 vss 20f
crge7 rge7 vss 20f
crge8 rge8 vss 20f
crge9 rge9 vss 20f
crge10 rge10 vss 20f
crge11 rge11 vss 20f
crge12 rge12 vss 20f
crge13 rge13 vss 20f
crge14 rge14 vss 20f
crge15 rge15 vss 20f

.control
set num_threads=1
save power_down standby reset sample strobe sel0 sel3 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15

* one edge off by more than 5 ns counts as an error
define off(measured, expected) abs(measured - expected) gt 5n

* Cap the time step at 20 ns, below the 25 ns output delay of the drive
* fragment, so that d_cosim never cuts a step and Icarus never goes back.
tran 10n 435u 0 20n

* The run edge crosses at 2.005 us and passes two synchroniser flops, so
* the wake-up wait starts on the clock edge at 2.125 us. Every output
* reaches the analog side 25 ns after its clock edge.
let cycle = 50n
let output_delay = 25n
let wake = 2.125u + output_delay
let start = wake + 80 * cycle
let row15 = start + 1500 * cycle
let next_start = start + 6400 * cycle

* The falling run crosses at 342.005 us and enters standby on the clock
* edge at 342.125 us, cycle 20 of the second frame's row 3. The rising run
* crosses at 350.005 us.
let standby_entry = 342.125u + output_delay
let standby_wake = 350.125u + output_delay
let restart = standby_wake + 80 * cycle
let restart_row15 = restart + 1500 * cycle

* reset mode moves the sample 48 cycles later, the reset, rge_b and rge 20 earlier
let sample_shift = 48 * cycle * first_mode
let reset_shift = -20 * cycle * first_mode
let next_sample_shift = 48 * cycle * (1 - first_mode)
let next_reset_shift = -20 * cycle * (1 - first_mode)

* Each check below starts from a value that fails, since a failed measure
* keeps its old value.

* standby from time zero
let first_standby_power_down = -1
meas tran first_standby_power_down find v(power_down) at=1u
let standby_errors = (first_standby_power_down lt threshold)
let first_standby = -1
meas tran first_standby find v(standby) at=1u
let standby_errors = standby_errors + (first_standby lt threshold)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = 10
  meas tran level find v(rge_b$row) at=1u
  let standby_errors = standby_errors + (level gt threshold)
  let level = -1
  meas tran level find v(rge$row) at=1u
  let standby_errors = standby_errors + (level lt threshold)
end

* wake-up, every rge_b rises as row 0 starts
let wake_start = -1
meas tran wake_start when v(power_down)=$&threshold fall=1
let first_frame_timing_errors = off(wake_start, wake)
let bias_wake = -1
meas tran bias_wake when v(standby)=$&threshold fall=1
let first_frame_timing_errors = first_frame_timing_errors + off(bias_wake, wake)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge = -1
  meas tran edge when v(rge_b$row)=$&threshold rise=1
  let first_frame_timing_errors = first_frame_timing_errors + off(edge, start)
end

* first frame, row 0
let row0_sel_rise = -1
let row0_sel_fall = -1
let row0_sample_rise = -1
let row0_sample_fall = -1
let row0_reset_rise = -1
let row0_reset_fall = -1
let row0_rge_b_fall = -1
let row0_rge_b_rise = -1
let row0_rge_fall = -1
let row0_strobe_rise = -1
meas tran row0_sel_rise when v(sel0)=$&threshold rise=1
meas tran row0_sel_fall when v(sel0)=$&threshold fall=1
meas tran row0_sample_rise when v(sample)=$&threshold rise=1
meas tran row0_sample_fall when v(sample)=$&threshold fall=1
meas tran row0_reset_rise when v(reset)=$&threshold rise=1
meas tran row0_reset_fall when v(reset)=$&threshold fall=1
meas tran row0_rge_b_fall when v(rge_b0)=$&threshold fall=1
meas tran row0_rge_b_rise when v(rge_b0)=$&threshold rise=2
meas tran row0_rge_fall when v(rge0)=$&threshold fall=1
meas tran row0_strobe_rise when v(strobe)=$&threshold rise=1
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sel_rise, start + 1 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sel_fall, start + 100 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sample_rise, start + 4 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sample_fall, start + 24 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_reset_rise, start + 24 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_reset_fall, start + 66 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_rge_b_fall, start + 25 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_rge_b_rise, start + 65 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_rge_fall, start + 65 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_strobe_rise, start + 96 * cycle)

* first frame, row 15
let row15_sel_rise = -1
let row15_sel_fall = -1
let row15_sample_rise = -1
let row15_sample_fall = -1
let row15_reset_rise = -1
let row15_reset_fall = -1
let row15_rge_b_fall = -1
let row15_rge_b_rise = -1
let row15_rge_fall = -1
let row15_strobe_rise = -1
meas tran row15_sel_rise when v(sel15)=$&threshold rise=1
meas tran row15_sel_fall when v(sel15)=$&threshold fall=1
meas tran row15_sample_rise when v(sample)=$&threshold rise=16
meas tran row15_sample_fall when v(sample)=$&threshold fall=16
meas tran row15_reset_rise when v(reset)=$&threshold rise=16
meas tran row15_reset_fall when v(reset)=$&threshold fall=16
meas tran row15_rge_b_fall when v(rge_b15)=$&threshold fall=1
meas tran row15_rge_b_rise when v(rge_b15)=$&threshold rise=2
meas tran row15_rge_fall when v(rge15)=$&threshold fall=1
meas tran row15_strobe_rise when v(strobe)=$&threshold rise=16
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sel_rise, row15 + 1 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sel_fall, row15 + 100 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sample_rise, row15 + 4 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sample_fall, row15 + 24 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_reset_rise, row15 + 24 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_reset_fall, row15 + 66 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_rge_b_fall, row15 + 25 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_rge_b_rise, row15 + 65 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_rge_fall, row15 + 65 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_strobe_rise, row15 + 96 * cycle)

* idle rows, every rge_b high and every rge still low
let idle_begin = start + 1601 * cycle
let idle_end = next_start - 1 * cycle
let idle_power_down_end = start + 6319 * cycle
let power_down_entry = -1
let next_wake_start = -1
let idle_power_down = -1
meas tran power_down_entry when v(power_down)=$&threshold rise=1
meas tran next_wake_start when v(power_down)=$&threshold fall=2
meas tran idle_power_down min v(power_down) from=$&idle_begin to=$&idle_power_down_end
let idle_errors = off(power_down_entry, start + 1600 * cycle)
let idle_errors = idle_errors + off(next_wake_start, start + 6320 * cycle)
let idle_errors = idle_errors + (idle_power_down lt threshold)
foreach signal standby reset sample strobe sel0 sel15
  let highest = 10
  meas tran highest max v($signal) from=$&idle_begin to=$&idle_end
  let idle_errors = idle_errors + (highest gt threshold)
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let lowest = -1
  meas tran lowest min v(rge_b$row) from=$&idle_begin to=$&idle_end
  let idle_errors = idle_errors + (lowest lt threshold)
  let highest = 10
  meas tran highest max v(rge$row) from=$&idle_begin to=$&idle_end
  let idle_errors = idle_errors + (highest gt threshold)
end

* second frame, row 0, rge rises and falls again
let next_row0_sel_rise = -1
let next_row0_sel_fall = -1
let next_row0_sample_rise = -1
let next_row0_sample_fall = -1
let next_row0_reset_rise = -1
let next_row0_reset_fall = -1
let next_row0_rge_b_fall = -1
let next_row0_rge_b_rise = -1
let next_row0_rge_rise = -1
let next_row0_rge_fall = -1
let next_row0_strobe_rise = -1
meas tran next_row0_sel_rise when v(sel0)=$&threshold rise=2
meas tran next_row0_sel_fall when v(sel0)=$&threshold fall=2
meas tran next_row0_sample_rise when v(sample)=$&threshold rise=17
meas tran next_row0_sample_fall when v(sample)=$&threshold fall=17
meas tran next_row0_reset_rise when v(reset)=$&threshold rise=17
meas tran next_row0_reset_fall when v(reset)=$&threshold fall=17
meas tran next_row0_rge_b_fall when v(rge_b0)=$&threshold fall=2
meas tran next_row0_rge_b_rise when v(rge_b0)=$&threshold rise=3
meas tran next_row0_rge_rise when v(rge0)=$&threshold rise=1
meas tran next_row0_rge_fall when v(rge0)=$&threshold fall=2
meas tran next_row0_strobe_rise when v(strobe)=$&threshold rise=17
let second_frame_timing_errors = off(next_row0_sel_rise, next_start + 1 * cycle)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sel_fall, next_start + 100 * cycle)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sample_rise, next_start + 4 * cycle + next_sample_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sample_fall, next_start + 24 * cycle + next_sample_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_reset_rise, next_start + 24 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_reset_fall, next_start + 66 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_b_fall, next_start + 25 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_b_rise, next_start + 65 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_rise, next_start + 26 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_fall, next_start + 65 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_strobe_rise, next_start + 96 * cycle)

* Standby inside row 3 drops every rge_b at once and raises every rge one
* cycle later.
let standby_begin = standby_entry + 2 * cycle
let standby_end = restart - 1 * cycle
let standby_power_down_end = standby_wake - 1 * cycle
let standby_power_down_rise = -1
let standby_sel_fall = -1
let standby_rge_b_fall = -1
let standby_rge_rise = -1
let standby_power_down_fall = -1
let second_standby_power_down = -1
meas tran standby_power_down_rise when v(power_down)=$&threshold rise=2
meas tran standby_sel_fall when v(sel3)=$&threshold fall=2
meas tran standby_rge_b_fall when v(rge_b0)=$&threshold fall=3
meas tran standby_rge_rise when v(rge0)=$&threshold rise=2
meas tran standby_power_down_fall when v(power_down)=$&threshold fall=3
let standby_rise = -1
let standby_fall = -1
let standby_level = -1
meas tran standby_rise when v(standby)=$&threshold rise=1
meas tran standby_fall when v(standby)=$&threshold fall=2
meas tran standby_level min v(standby) from=$&standby_begin to=$&standby_power_down_end
let standby_errors = standby_errors + off(standby_rise, standby_entry)
let standby_errors = standby_errors + off(standby_fall, standby_wake)
let standby_errors = standby_errors + (standby_level lt threshold)
meas tran second_standby_power_down min v(power_down) from=$&standby_begin to=$&standby_power_down_end
let standby_errors = standby_errors + off(standby_power_down_rise, standby_entry)
let standby_errors = standby_errors + off(standby_sel_fall, standby_entry)
let standby_errors = standby_errors + off(standby_rge_b_fall, standby_entry)
let standby_errors = standby_errors + off(standby_rge_rise, standby_entry + 1 * cycle)
let standby_errors = standby_errors + off(standby_power_down_fall, standby_wake)
let standby_errors = standby_errors + (second_standby_power_down lt threshold)
foreach signal reset sample strobe sel0 sel3 sel15
  let highest = 10
  meas tran highest max v($signal) from=$&standby_begin to=$&standby_end
  let standby_errors = standby_errors + (highest gt threshold)
end
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let highest = 10
  meas tran highest max v(rge_b$row) from=$&standby_begin to=$&standby_end
  let standby_errors = standby_errors + (highest gt threshold)
  let lowest = -1
  meas tran lowest min v(rge$row) from=$&standby_begin to=$&standby_end
  let standby_errors = standby_errors + (lowest lt threshold)
  let edge = -1
  meas tran edge when v(rge_b$row)=$&threshold rise=1 td=$&standby_wake
  let standby_errors = standby_errors + off(edge, restart)
end

* third frame after standby, rge0 and rge15 high until their first reset ends
let restart_row0_sel_rise = -1
let restart_row0_sel_fall = -1
let restart_row0_sample_rise = -1
let restart_row0_sample_fall = -1
let restart_row0_reset_rise = -1
let restart_row0_reset_fall = -1
let restart_row0_rge_b_fall = -1
let restart_row0_rge_b_rise = -1
let restart_row0_rge_fall = -1
let restart_row0_strobe_rise = -1
let restart_row15_sel_rise = -1
let restart_row15_sel_fall = -1
let restart_row15_rge_b_fall = -1
let restart_row15_rge_b_rise = -1
let restart_row15_rge_fall = -1
meas tran restart_row0_sel_rise when v(sel0)=$&threshold rise=1 td=$&standby_wake
meas tran restart_row0_sel_fall when v(sel0)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row0_sample_rise when v(sample)=$&threshold rise=1 td=$&standby_wake
meas tran restart_row0_sample_fall when v(sample)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row0_reset_rise when v(reset)=$&threshold rise=1 td=$&standby_wake
meas tran restart_row0_reset_fall when v(reset)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row0_rge_b_fall when v(rge_b0)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row0_rge_b_rise when v(rge_b0)=$&threshold rise=2 td=$&standby_wake
meas tran restart_row0_rge_fall when v(rge0)=$&threshold fall=1 td=$&standby_begin
meas tran restart_row0_strobe_rise when v(strobe)=$&threshold rise=1 td=$&standby_wake
meas tran restart_row15_sel_rise when v(sel15)=$&threshold rise=1 td=$&standby_wake
meas tran restart_row15_sel_fall when v(sel15)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row15_rge_b_fall when v(rge_b15)=$&threshold fall=1 td=$&standby_wake
meas tran restart_row15_rge_b_rise when v(rge_b15)=$&threshold rise=2 td=$&standby_wake
meas tran restart_row15_rge_fall when v(rge15)=$&threshold fall=1 td=$&standby_begin
let third_frame_timing_errors = off(restart_row0_sel_rise, restart + 1 * cycle)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_sel_fall, restart + 100 * cycle)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_sample_rise, restart + 4 * cycle + next_sample_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_sample_fall, restart + 24 * cycle + next_sample_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_reset_rise, restart + 24 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_reset_fall, restart + 66 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_rge_b_fall, restart + 25 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_rge_b_rise, restart + 65 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_rge_fall, restart + 65 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row0_strobe_rise, restart + 96 * cycle)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row15_sel_rise, restart_row15 + 1 * cycle)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row15_sel_fall, restart_row15 + 100 * cycle)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row15_rge_b_fall, restart_row15 + 25 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row15_rge_b_rise, restart_row15 + 65 * cycle + next_reset_shift)
let third_frame_timing_errors = third_frame_timing_errors + off(restart_row15_rge_fall, restart_row15 + 65 * cycle + next_reset_shift)

let timing_errors = first_frame_timing_errors + idle_errors + second_frame_timing_errors
let timing_errors = timing_errors + standby_errors + third_frame_timing_errors
print first_frame_timing_errors
print idle_errors
print second_frame_timing_errors
print standby_errors
print third_frame_timing_errors
print timing_errors
.endc

.end
