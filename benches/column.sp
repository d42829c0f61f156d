column: three frames through the sequencer, sixteen levels in a scrambled order, the last frame judged
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.option gmin=1e-18

.include column_setup.spice
* sixteen levels from dark to full scale, in a scrambled order
.param iph0={full_scale*5/15} iph1={full_scale*12/15} iph2={full_scale*0/15} iph3={full_scale*9/15} iph4={full_scale*3/15} iph5={full_scale*14/15} iph6={full_scale*7/15} iph7={full_scale*1/15} iph8={full_scale*10/15} iph9={full_scale*15/15} iph10={full_scale*4/15} iph11={full_scale*8/15} iph12={full_scale*2/15} iph13={full_scale*13/15} iph14={full_scale*6/15} iph15={full_scale*11/15}
vss vss 0 0

* sequencer, leaves standby at 1 us in signal mode
vrun_source run 0 pwl(0 0 1u 0 1.0002u {vdd})
vmode_source mode 0 0
.include cosim/sequencer_drive.spice

xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

.control
save v(out) v(strobe) v(xcolumn.xblocks.hold) v(diode0) v(xcolumn.xarray.rg0) v(xcolumn.xarray.rg2) v(vdd)
+ v(sel0) v(sample) v(reset) v(rge_b0) v(rge0) v(xcolumn.column)
+ v(xcolumn.xblocks.bias_n) v(xcolumn.xblocks.bias_p) v(xcolumn.xblocks.bias_cn)
* Keep the time step under the 25 ns output delay of the sequencer, so that
* d_cosim never cuts back a step that Icarus has already passed.
tran 10n 726u 0 20n
meas tran diode0_power_down find v(diode0) at=0.99u
meas tran rg0_power_down find v(xcolumn.xarray.rg0) at=0.99u
meas tran diode0_first_reset find v(diode0) at=10u
meas tran rg0_first_reset find v(xcolumn.xarray.rg0) at=10u
  meas tran out0 find v(out) when v(strobe)=0.9 rise=33
  meas tran hold0 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=33
  meas tran out1 find v(out) when v(strobe)=0.9 rise=34
  meas tran hold1 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=34
  meas tran out2 find v(out) when v(strobe)=0.9 rise=35
  meas tran hold2 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=35
  meas tran out3 find v(out) when v(strobe)=0.9 rise=36
  meas tran hold3 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=36
  meas tran out4 find v(out) when v(strobe)=0.9 rise=37
  meas tran hold4 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=37
  meas tran out5 find v(out) when v(strobe)=0.9 rise=38
  meas tran hold5 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=38
  meas tran out6 find v(out) when v(strobe)=0.9 rise=39
  meas tran hold6 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=39
  meas tran out7 find v(out) when v(strobe)=0.9 rise=40
  meas tran hold7 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=40
  meas tran out8 find v(out) when v(strobe)=0.9 rise=41
  meas tran hold8 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=41
  meas tran out9 find v(out) when v(strobe)=0.9 rise=42
  meas tran hold9 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=42
  meas tran out10 find v(out) when v(strobe)=0.9 rise=43
  meas tran hold10 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=43
  meas tran out11 find v(out) when v(strobe)=0.9 rise=44
  meas tran hold11 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=44
  meas tran out12 find v(out) when v(strobe)=0.9 rise=45
  meas tran hold12 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=45
  meas tran out13 find v(out) when v(strobe)=0.9 rise=46
  meas tran hold13 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=46
  meas tran out14 find v(out) when v(strobe)=0.9 rise=47
  meas tran hold14 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=47
  meas tran out15 find v(out) when v(strobe)=0.9 rise=48
  meas tran hold15 find v(xcolumn.xblocks.hold) when v(strobe)=0.9 rise=48
* levels by photocurrent, dark first
let out_level = vector(16)
let hold_level = vector(16)
compose out_level values out2 out7 out12 out4 out10 out0 out14 out6 out11 out3 out8 out15 out1 out13 out5 out9
compose hold_level values hold2 hold7 hold12 hold4 hold10 hold0 hold14 hold6 hold11 hold3 hold8 hold15 hold1 hold13 hold5 hold9
let index = vector(16)
let n = 16
let x_mean = mean(index)
let y_mean = mean(out_level)
let slope = mean((index - x_mean)*(out_level - y_mean))/mean((index - x_mean)^2)
let residual = out_level - (y_mean + slope*(index - x_mean))
let inl_mv = 1000*vecmax(abs(residual))
let span_out = vecmax(out_level) - vecmin(out_level)
let inl_pct = 100*inl_mv/(1000*span_out)
let span_mv = 1000*(vecmax(hold_level) - vecmin(hold_level))
let ordered = 1
let j = 1
while j < 16
  if out_level[j] < out_level[j-1]
    let ordered = ordered + 1
  end
  let j = j + 1
end
let levels = ordered
echo "levels = $&levels"
echo "inl_mv = $&inl_mv"
echo "inl_pct = $&inl_pct"
echo "span_mv = $&span_mv"

* rg of the dark pixel 2 from the end of its reset in frame 2 to its read in frame 3
meas tran frame2_strobe when v(strobe)=0.9 rise=19
meas tran frame3_strobe when v(strobe)=0.9 rise=35
let rg_time = frame2_strobe - 1.35u
let read_time = frame3_strobe - 3.7u
meas tran rg2_reset_end find v(xcolumn.xarray.rg2) at=$&rg_time
meas tran rg2_read find v(xcolumn.xarray.rg2) at=$&read_time
let rg2_drift_mv = 1000*abs(rg2_read - rg2_reset_end)
echo "rg2_reset_end_v = $&rg2_reset_end"
echo "rg2_read_v = $&rg2_read"
echo "rg2_drift_mv = $&rg2_drift_mv"
meas tran rg0_lowest min v(xcolumn.xarray.rg0) from=1u to=726u
meas tran rg2_lowest min v(xcolumn.xarray.rg2) from=1u to=726u
meas tran supply find v(vdd) at=100u
let oxide_v = supply - min(rg0_lowest, rg2_lowest)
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
