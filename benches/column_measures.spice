column measures of the third frame, sourced by the column decks after their run
.control
* Sourcing this file replaces the circuit, so the decks source it after their
* last analysis. The plots and vectors of the run stay.
let pixel_level = vector(16)
compose pixel_level values level0 level1 level2 level3 level4 level5 level6 level7
+ level8 level9 level10 level11 level12 level13 level14 level15

* level of each pixel at the valid strobe of frame 3, dark first
let out_level = vector(16)
let hold_level = vector(16)
let p = 0
while p < 16
  let edge = 33 + p
  meas tran out_pixel find v(out) when v(strobe)=0.9 rise=$&edge
  meas tran hold_pixel find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=$&edge
  let k = pixel_level[p]
  let out_level[k] = out_pixel
  let hold_level[k] = hold_pixel
  let p = p + 1
end

* straight-line fit over the levels
let index = vector(16)
let x_mean = mean(index)
let y_mean = mean(out_level)
let slope = mean((index - x_mean)*(out_level - y_mean))/mean((index - x_mean)^2)
let residual = out_level - (y_mean + slope*(index - x_mean))
let inl_mv = 1000*vecmax(abs(residual))
let span_out = vecmax(out_level) - vecmin(out_level)
let inl_pct = 100*inl_mv/(1000*span_out)
let span_mv = 1000*(vecmax(hold_level) - vecmin(hold_level))

* out falls as the level rises, so a step that rises is out of order
let ordered = 1
let step_mv = 1000*(out_level[0] - out_level[1])
let j = 1
while j < 16
  let step = 1000*(out_level[j-1] - out_level[j])
  if step > 0
    let ordered = ordered + 1
  end
  let step_mv = min(step_mv, step)
  let j = j + 1
end
let levels = ordered
let k = 0
while k < 16
  let level_v = out_level[k]
  echo "out_level{$&k}_v = $&level_v"
  let k = k + 1
end
echo "levels = $&levels"
echo "step_mv = $&step_mv"
echo "inl_mv = $&inl_mv"
echo "inl_pct = $&inl_pct"
echo "span_mv = $&span_mv"

* column error at the end of each loop of frame 2, whose levels frame 3
* reads, 60 ns before reset falls while M4 of the row is still on
let reset_error_worst_mv = 0
let p = 0
while p < 16
  let edge = 17 + p
  meas tran reset_end when v(reset)=0.9 fall=$&edge
  let loop_end = reset_end - 60n
  meas tran column_end find v(xcolumn.column) at=$&loop_end
  meas tran vref_end find v(vref) at=$&loop_end
  let reset_error = 1000*(column_end - vref_end)
  let k = pixel_level[p]
  echo "reset_error_level{$&k}_mv = $&reset_error"
  if abs(reset_error) > abs(reset_error_worst_mv)
    let reset_error_worst_mv = reset_error
  end
  let p = p + 1
end
echo "reset_error_worst_mv = $&reset_error_worst_mv"

* rg of the dark pixel from the end of its reset in frame 2 to its read in frame 3
let edge = 17 + dark_pixel
meas tran frame2_strobe when v(strobe)=0.9 rise=$&edge
let edge = 33 + dark_pixel
meas tran frame3_strobe when v(strobe)=0.9 rise=$&edge
let rg_time = frame2_strobe - 1.35u
let read_time = frame3_strobe - 3.7u
meas tran rg_dark_reset_end find v(xcolumn.xarray.rg$&dark_pixel) at=$&rg_time
meas tran rg_dark_read find v(xcolumn.xarray.rg$&dark_pixel) at=$&read_time
let rg_dark_drift_mv = 1000*abs(rg_dark_read - rg_dark_reset_end)
echo "rg_dark_reset_end_v = $&rg_dark_reset_end"
echo "rg_dark_read_v = $&rg_dark_read"
echo "rg_dark_drift_mv = $&rg_dark_drift_mv"
* photodiode of the full-scale pixel over the same frame
let edge = 17 + bright_pixel
meas tran bright_frame2_strobe when v(strobe)=0.9 rise=$&edge
let edge = 33 + bright_pixel
meas tran bright_frame3_strobe when v(strobe)=0.9 rise=$&edge
let bright_reset_time = bright_frame2_strobe - 1.35u
let bright_read_time = bright_frame3_strobe - 3.7u
meas tran diode_full_reset_end find v(diode$&bright_pixel) at=$&bright_reset_time
meas tran diode_full_read find v(diode$&bright_pixel) at=$&bright_read_time
let diode_swing_full_mv = 1000*(diode_full_reset_end - diode_full_read)
echo "diode_swing_full_mv = $&diode_swing_full_mv"
meas tran rg0_lowest min v(xcolumn.xarray.rg0) from=1u to=726u
meas tran rg_dark_lowest min v(xcolumn.xarray.rg$&dark_pixel) from=1u to=726u
meas tran supply find v(vdd) at=100u
let oxide_v = supply - min(rg0_lowest, rg_dark_lowest)
echo "oxide_v = $&oxide_v"

* control edges of row 0 in frame 3 against the row table, cycles from the strobe at 96
let cycle = 50n
let edge_errors = 0
meas tran sel0_rise when v(sel0)=0.9 rise=3
meas tran sample_rise when v(sample)=0.9 rise=33
meas tran sample_fall when v(sample)=0.9 fall=33
meas tran reset_rise when v(reset)=0.9 rise=33
meas tran reset_fall when v(reset)=0.9 fall=33
meas tran rge_b0_fall when v(rge_b0)=0.9 fall=3
meas tran rge_b0_rise when v(rge_b0)=0.9 rise=4
meas tran rge0_fall when v(rge0)=0.9 fall=3
let edges = vector(8)
compose edges values sel0_rise sample_rise sample_fall reset_rise reset_fall rge_b0_fall rge_b0_rise rge0_fall
let table = vector(8)
compose table values 1 4 24 24 66 25 65 65
meas tran row0_strobe when v(strobe)=0.9 rise=33
let offset = edges - (row0_strobe + (table - 96)*cycle)
let j = 0
while j < 8
  if abs(offset[j]) > 5n
    let edge_errors = edge_errors + 1
  end
  let j = j + 1
end
echo "sequencer_edge_errors = $&edge_errors"

* bias lines at row 0 of frame 3 against their level at the end of row 15
* of frame 2, after the 48 idle rows
meas tran row15_strobe when v(strobe)=0.9 rise=32
let bias_worst_mv = 0
foreach line bias_n bias_p bias_cn
  meas tran before find v(xcolumn.xblocks.$line) at=$&row15_strobe
  meas tran after find v(xcolumn.xblocks.$line) at=$&sel0_rise
  let change = 1000*(after - before)
  echo "{$line}_row0_change_mv = $&change"
  let bias_worst_mv = max(bias_worst_mv, abs(change))
end
echo "bias_row0_change_mv = $&bias_worst_mv"

* column level at the end of reset, row 0 of frame 3 against row 15 of frame 2
meas tran column_row15 find v(xcolumn.column) when v(reset)=0.9 fall=32
meas tran column_row0 find v(xcolumn.column) when v(reset)=0.9 fall=33
let row0_row15_mv = 1000*(column_row0 - column_row15)
echo "column_row15_reset_v = $&column_row15"
echo "column_row0_reset_v = $&column_row0"
echo "row0_row15_mv = $&row0_row15_mv"
.endc
.end
