.include column_setup.spice
vss vss 0 0

* sequencer, leaves standby at 1 us in reset mode, sixteen dark pixels
vrun_source run 0 pwl(0 0 1u 0 1.0002u {vdd})
vmode_source mode 0 {vdd}
.include cosim/sequencer_drive.spice

xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rge_b0 rge_b1 rge_b2 rge_b3 rge_b4 rge_b5 rge_b6 rge_b7 rge_b8 rge_b9 rge_b10 rge_b11 rge_b12 rge_b13 rge_b14 rge_b15
+ rge0 rge1 rge2 rge3 rge4 rge5 rge6 rge7 rge8 rge9 rge10 rge11 rge12 rge13 rge14 rge15
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column
