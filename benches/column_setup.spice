* Shunts of 1e15 ohm stand in for the leakage that holds the nodes with no
* DC path: the step plate between the two halves of each pixel's C_s, each
* follower source while its row is unselected, and the hold node. Without
* them the cold slow operating point falls back to a transient one. The
* photodiodes and reset gates get no 1e15 ohm shunt, since it would draw
* about 100 times the dark current at -20 C.
* Every node, photodiodes and reset gates included, still gets ngspice's
* rshunt of 1e16 ohm, since the column's first operating point in standby
* and the settle bench's end-of-reset points at ss fall back to a transient
* one without it. At 1 V it draws a tenth of the dark current at 27 C and ten
* times it at -20 C.
.option rshunt=1e16
rshunt_step_plate0 xcolumn.xarray.xpixel0.step_plate 0 1e15
rshunt_step_plate1 xcolumn.xarray.xpixel1.step_plate 0 1e15
rshunt_step_plate2 xcolumn.xarray.xpixel2.step_plate 0 1e15
rshunt_step_plate3 xcolumn.xarray.xpixel3.step_plate 0 1e15
rshunt_step_plate4 xcolumn.xarray.xpixel4.step_plate 0 1e15
rshunt_step_plate5 xcolumn.xarray.xpixel5.step_plate 0 1e15
rshunt_step_plate6 xcolumn.xarray.xpixel6.step_plate 0 1e15
rshunt_step_plate7 xcolumn.xarray.xpixel7.step_plate 0 1e15
rshunt_step_plate8 xcolumn.xarray.xpixel8.step_plate 0 1e15
rshunt_step_plate9 xcolumn.xarray.xpixel9.step_plate 0 1e15
rshunt_step_plate10 xcolumn.xarray.xpixel10.step_plate 0 1e15
rshunt_step_plate11 xcolumn.xarray.xpixel11.step_plate 0 1e15
rshunt_step_plate12 xcolumn.xarray.xpixel12.step_plate 0 1e15
rshunt_step_plate13 xcolumn.xarray.xpixel13.step_plate 0 1e15
rshunt_step_plate14 xcolumn.xarray.xpixel14.step_plate 0 1e15
rshunt_step_plate15 xcolumn.xarray.xpixel15.step_plate 0 1e15
rshunt_follower0 xcolumn.xarray.xpixel0.follower 0 1e15
rshunt_follower1 xcolumn.xarray.xpixel1.follower 0 1e15
rshunt_follower2 xcolumn.xarray.xpixel2.follower 0 1e15
rshunt_follower3 xcolumn.xarray.xpixel3.follower 0 1e15
rshunt_follower4 xcolumn.xarray.xpixel4.follower 0 1e15
rshunt_follower5 xcolumn.xarray.xpixel5.follower 0 1e15
rshunt_follower6 xcolumn.xarray.xpixel6.follower 0 1e15
rshunt_follower7 xcolumn.xarray.xpixel7.follower 0 1e15
rshunt_follower8 xcolumn.xarray.xpixel8.follower 0 1e15
rshunt_follower9 xcolumn.xarray.xpixel9.follower 0 1e15
rshunt_follower10 xcolumn.xarray.xpixel10.follower 0 1e15
rshunt_follower11 xcolumn.xarray.xpixel11.follower 0 1e15
rshunt_follower12 xcolumn.xarray.xpixel12.follower 0 1e15
rshunt_follower13 xcolumn.xarray.xpixel13.follower 0 1e15
rshunt_follower14 xcolumn.xarray.xpixel14.follower 0 1e15
rshunt_follower15 xcolumn.xarray.xpixel15.follower 0 1e15
rshunt_hold xcolumn.xblocks.hold 0 1e15

* full scale, the brightest level of the column bench, in every bench
.param full_scale=18p
.csparam full_scale={full_scale}

* supplies, the logic on its own
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}
vdd_reference vdd_reference 0 {vdd}

* reference level through its source impedance
vreference reference_source 0 0.45
rreference reference_source vref 10k
creference vref 0 1p

* bias reference, a pmos mirror on its own supply, with an ammeter
iset set 0 0.5u
xset set set vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmirror iref_meter set vdd_reference vdd_reference sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
viref iref_meter iref 0

* photodiodes: 10 fF, dark current doubling every 7 C from 1 fA at 27 C, photocurrent iph<k>
cdiode0 diode0 0 10f
bdark0 diode0 0 i=1f*pow(2,(temper-27)/7)
iphoto0 diode0 0 {iph0}
cdiode1 diode1 0 10f
bdark1 diode1 0 i=1f*pow(2,(temper-27)/7)
iphoto1 diode1 0 {iph1}
cdiode2 diode2 0 10f
bdark2 diode2 0 i=1f*pow(2,(temper-27)/7)
iphoto2 diode2 0 {iph2}
cdiode3 diode3 0 10f
bdark3 diode3 0 i=1f*pow(2,(temper-27)/7)
iphoto3 diode3 0 {iph3}
cdiode4 diode4 0 10f
bdark4 diode4 0 i=1f*pow(2,(temper-27)/7)
iphoto4 diode4 0 {iph4}
cdiode5 diode5 0 10f
bdark5 diode5 0 i=1f*pow(2,(temper-27)/7)
iphoto5 diode5 0 {iph5}
cdiode6 diode6 0 10f
bdark6 diode6 0 i=1f*pow(2,(temper-27)/7)
iphoto6 diode6 0 {iph6}
cdiode7 diode7 0 10f
bdark7 diode7 0 i=1f*pow(2,(temper-27)/7)
iphoto7 diode7 0 {iph7}
cdiode8 diode8 0 10f
bdark8 diode8 0 i=1f*pow(2,(temper-27)/7)
iphoto8 diode8 0 {iph8}
cdiode9 diode9 0 10f
bdark9 diode9 0 i=1f*pow(2,(temper-27)/7)
iphoto9 diode9 0 {iph9}
cdiode10 diode10 0 10f
bdark10 diode10 0 i=1f*pow(2,(temper-27)/7)
iphoto10 diode10 0 {iph10}
cdiode11 diode11 0 10f
bdark11 diode11 0 i=1f*pow(2,(temper-27)/7)
iphoto11 diode11 0 {iph11}
cdiode12 diode12 0 10f
bdark12 diode12 0 i=1f*pow(2,(temper-27)/7)
iphoto12 diode12 0 {iph12}
cdiode13 diode13 0 10f
bdark13 diode13 0 i=1f*pow(2,(temper-27)/7)
iphoto13 diode13 0 {iph13}
cdiode14 diode14 0 10f
bdark14 diode14 0 i=1f*pow(2,(temper-27)/7)
iphoto14 diode14 0 {iph14}
cdiode15 diode15 0 10f
bdark15 diode15 0 i=1f*pow(2,(temper-27)/7)
iphoto15 diode15 0 {iph15}

* output load
cout out 0 1p
