* The column blocks of the column netlist, with the column held by
* vsweep_column, the OTA's input, and the gate bus by vsweep_gate_bus, its
* output. Reset is high and sample, power_down and standby are low.
vsweep_supply sweep_supply 0 {vdd}
vsweep_reference_supply sweep_reference_supply 0 {vdd}
.csparam sweep_supply_level={vdd}

* reference level through its source impedance
vsweep_reference sweep_reference_source 0 0.45
rsweep_reference sweep_reference_source sweep_vref 10k
csweep_reference sweep_vref 0 1p

* bias reference, a pmos mirror on its own supply
isweep_set sweep_set 0 0.5u
xsweep_set sweep_set sweep_set sweep_reference_supply sweep_reference_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xsweep_mirror sweep_iref sweep_set sweep_reference_supply sweep_reference_supply sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

vsweep_column sweep_column 0 dc 0.45 ac 0
vsweep_gate_bus sweep_gate_bus 0 dc 1.3 ac 0
xsweep sweep_supply 0 sweep_vref sweep_iref 0 0 sweep_supply 0 sweep_column sweep_gate_bus sweep_out urbisk_column_blocks
csweep_out sweep_out 0 1p

* The hold node has no DC path while sample is low.
rsweep_hold xsweep.hold 0 1e15
