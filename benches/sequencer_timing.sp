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
* Icarus cannot restart after a reset, so both modes share one run.
vrun run vss pwl(0 0 2u 0 2.01u {vdd})
vmode mode vss pwl(0 {mode*vdd} 40u {mode*vdd} 40.01u {(1-mode)*vdd})

.include $ROOT/benches/cosim/sequencer_drive.spice

* control loads
cpower_down power_down vss 20f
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

.control
set num_threads=1
save power_down reset sample strobe sel0 sel15 rge_b0 rge_b15

* one edge off by more than 5 ns counts as an error
define off(measured, expected) abs(measured - expected) gt 5n

* two frame starts and the second frame's row 0
tran 1u 332u

* The run edge crosses at 2.005 us and passes two synchroniser flops, so
* the wake-up wait starts on the clock edge at 2.125 us.
let cycle = 50n
let wake = 2.125u
let start = wake + 80 * cycle
let row15 = start + 15 * 100 * cycle
let next_start = start + 6400 * cycle

* reset mode moves the sample 48 cycles later, the reset and rge_b 21 earlier
let sample_shift = 48 * cycle * first_mode
let reset_shift = -21 * cycle * first_mode
let next_sample_shift = 48 * cycle * (1 - first_mode)
let next_reset_shift = -21 * cycle * (1 - first_mode)

let standby_power_down = -1
let wake_start = -1
let row0_start = -1
let row0_sel_rise = -1
let row0_sel_fall = -1
let row0_sample_rise = -1
let row0_sample_fall = -1
let row0_rge_b_fall = -1
let row0_rge_b_rise = -1
let row0_reset_rise = -1
let row0_reset_fall = -1
let row0_strobe_rise = -1
let row15_sel_rise = -1
let row15_sel_fall = -1
let row15_sample_rise = -1
let row15_sample_fall = -1
let row15_rge_b_fall = -1
let row15_rge_b_rise = -1
let row15_reset_rise = -1
let row15_reset_fall = -1
let row15_strobe_rise = -1
let power_down_entry = -1
let idle_rge_b_fall = -1
let next_wake_start = -1
let next_row0_start = -1
let next_row0_sel_rise = -1
let next_row0_sel_fall = -1
let next_row0_sample_rise = -1
let next_row0_sample_fall = -1
let next_row0_rge_b_fall = -1
let next_row0_rge_b_rise = -1
let next_row0_reset_rise = -1
let next_row0_reset_fall = -1
let next_row0_strobe_rise = -1

* standby and wake-up
meas tran standby_power_down find v(power_down) at=1u
meas tran wake_start when v(power_down)=$&threshold fall=1
meas tran row0_start when v(rge_b0)=$&threshold rise=1

* first frame, row 0
meas tran row0_sel_rise when v(sel0)=$&threshold rise=1
meas tran row0_sel_fall when v(sel0)=$&threshold fall=1
meas tran row0_sample_rise when v(sample)=$&threshold rise=1
meas tran row0_sample_fall when v(sample)=$&threshold fall=1
meas tran row0_rge_b_fall when v(rge_b0)=$&threshold fall=1
meas tran row0_rge_b_rise when v(rge_b0)=$&threshold rise=2
meas tran row0_reset_rise when v(reset)=$&threshold rise=1
meas tran row0_reset_fall when v(reset)=$&threshold fall=1
meas tran row0_strobe_rise when v(strobe)=$&threshold rise=1

* first frame, row 15
meas tran row15_sel_rise when v(sel15)=$&threshold rise=1
meas tran row15_sel_fall when v(sel15)=$&threshold fall=1
meas tran row15_sample_rise when v(sample)=$&threshold rise=16
meas tran row15_sample_fall when v(sample)=$&threshold fall=16
meas tran row15_rge_b_fall when v(rge_b15)=$&threshold fall=1
meas tran row15_rge_b_rise when v(rge_b15)=$&threshold rise=2
meas tran row15_reset_rise when v(reset)=$&threshold rise=16
meas tran row15_reset_fall when v(reset)=$&threshold fall=16
meas tran row15_strobe_rise when v(strobe)=$&threshold rise=16

* idle rows
meas tran power_down_entry when v(power_down)=$&threshold rise=1
meas tran idle_rge_b_fall when v(rge_b0)=$&threshold fall=2
meas tran next_wake_start when v(power_down)=$&threshold fall=2

* second frame, row 0
meas tran next_row0_start when v(rge_b0)=$&threshold rise=3
meas tran next_row0_sel_rise when v(sel0)=$&threshold rise=2
meas tran next_row0_sel_fall when v(sel0)=$&threshold fall=2
meas tran next_row0_sample_rise when v(sample)=$&threshold rise=17
meas tran next_row0_sample_fall when v(sample)=$&threshold fall=17
meas tran next_row0_rge_b_fall when v(rge_b0)=$&threshold fall=3
meas tran next_row0_rge_b_rise when v(rge_b0)=$&threshold rise=4
meas tran next_row0_reset_rise when v(reset)=$&threshold rise=17
meas tran next_row0_reset_fall when v(reset)=$&threshold fall=17
meas tran next_row0_strobe_rise when v(strobe)=$&threshold rise=17

let first_frame_timing_errors = (standby_power_down lt threshold)
let first_frame_timing_errors = first_frame_timing_errors + off(wake_start, wake)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_start, start)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sel_rise, start + 1 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sel_fall, start + 100 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sample_rise, start + 4 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_sample_fall, start + 24 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_rge_b_fall, start + 24 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_rge_b_rise, start + 71 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_reset_rise, start + 26 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_reset_fall, start + 66 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row0_strobe_rise, start + 96 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sel_rise, row15 + 1 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sel_fall, row15 + 100 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sample_rise, row15 + 4 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_sample_fall, row15 + 24 * cycle + sample_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_rge_b_fall, row15 + 24 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_rge_b_rise, row15 + 71 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_reset_rise, row15 + 26 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_reset_fall, row15 + 66 * cycle + reset_shift)
let first_frame_timing_errors = first_frame_timing_errors + off(row15_strobe_rise, row15 + 96 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(power_down_entry, start + 1600 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(idle_rge_b_fall, start + 1600 * cycle)
let first_frame_timing_errors = first_frame_timing_errors + off(next_wake_start, start + 6320 * cycle)

let second_frame_timing_errors = off(next_row0_start, next_start)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sel_rise, next_start + 1 * cycle)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sel_fall, next_start + 100 * cycle)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sample_rise, next_start + 4 * cycle + next_sample_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_sample_fall, next_start + 24 * cycle + next_sample_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_b_fall, next_start + 24 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_rge_b_rise, next_start + 71 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_reset_rise, next_start + 26 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_reset_fall, next_start + 66 * cycle + next_reset_shift)
let second_frame_timing_errors = second_frame_timing_errors + off(next_row0_strobe_rise, next_start + 96 * cycle)

let timing_errors = first_frame_timing_errors + second_frame_timing_errors
print first_frame_timing_errors
print second_frame_timing_errors
print timing_errors
.endc

.end
