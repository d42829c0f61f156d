column: three frames through the sequencer, sixteen levels in a scrambled order, the last frame judged
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.option gmin=1e-18

* level of each pixel, dark 0 to full scale 15
.param level0=5 level1=12 level2=0 level3=9 level4=3 level5=14 level6=7 level7=1
+ level8=10 level9=15 level10=4 level11=8 level12=2 level13=13 level14=6 level15=11
.include signal_frames.spice

.control
let dark_pixel = 2
let bright_pixel = 9
save v(out) v(strobe) v(xcolumn.xblocks.hold) v(diode0) v(xcolumn.xarray.rg0) v(xcolumn.xarray.rg2) v(diode9) v(vdd)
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
