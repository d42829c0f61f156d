.include column_setup.spice

* photocurrent of each pixel from its level, dark 0 to full scale 15
.param iph0={full_scale*level0/15} iph1={full_scale*level1/15} iph2={full_scale*level2/15} iph3={full_scale*level3/15}
+ iph4={full_scale*level4/15} iph5={full_scale*level5/15} iph6={full_scale*level6/15} iph7={full_scale*level7/15}
+ iph8={full_scale*level8/15} iph9={full_scale*level9/15} iph10={full_scale*level10/15} iph11={full_scale*level11/15}
+ iph12={full_scale*level12/15} iph13={full_scale*level13/15} iph14={full_scale*level14/15} iph15={full_scale*level15/15}
.csparam level0={level0} level1={level1} level2={level2} level3={level3}
.csparam level4={level4} level5={level5} level6={level6} level7={level7}
.csparam level8={level8} level9={level9} level10={level10} level11={level11}
.csparam level12={level12} level13={level13} level14={level14} level15={level15}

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
