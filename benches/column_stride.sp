column_stride: three frames through the sequencer, pixel p at level (5p + 3) mod 16, the last frame judged
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.option gmin=1e-18

* level of each pixel, dark 0 to full scale 15
.param level0=3 level1=8 level2=13 level3=2 level4=7 level5=12 level6=1 level7=6
+ level8=11 level9=0 level10=5 level11=10 level12=15 level13=4 level14=9 level15=14
.include signal_frames.spice

.control
let dark_pixel = 9
let bright_pixel = 12
save v(out) v(strobe) v(xcolumn.xblocks.hold) v(diode0) v(xcolumn.xarray.rg0) v(xcolumn.xarray.rg9) v(diode12) v(vdd)
+ v(sel0) v(sample) v(reset) v(rge_b0) v(rge0) v(xcolumn.column) v(vref)
+ v(xcolumn.xblocks.bias_n) v(xcolumn.xblocks.bias_p) v(xcolumn.xblocks.bias_cn)
* Keep the time step under the 25 ns output delay of the sequencer, so that
* d_cosim never cuts back a step that Icarus has already passed.
tran 10n 726u 0 20n
meas tran diode0_power_down find v(diode0) at=0.99u
meas tran rg0_power_down find v(xcolumn.xarray.rg0) at=0.99u
meas tran diode0_first_reset find v(diode0) at=10u
meas tran rg0_first_reset find v(xcolumn.xarray.rg0) at=10u
source $ROOT/benches/column_measures.spice
.endc
.end
