v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {standby inverter, minimum logic} -20 -140 0 0 0.25 0.25 {}
T {enable switch, passes iref into the sink reference diode outside standby} 380 -140 0 0 0.25 0.25 {}
T {pulls bias_n to vss in standby only} 780 -100 0 0 0.25 0.25 {}
T {unit copy of iref into the pmos diode} -20 260 0 0 0.25 0.25 {}
T {pmos diode, w=2 l=2 matches the tail units of the ota} 380 260 0 0 0.25 0.25 {}
T {pulls bias_p to vdd in standby only} 580 280 0 0 0.25 0.25 {}
T {unit copy of iref into the pmos cascode diode} -20 660 0 0 0.25 0.25 {}
T {long diode, w=0.42 l=4 puts bias_cp near 0.53 v} 380 660 0 0 0.25 0.25 {}
T {pulls bias_cp to vdd in standby only} 580 680 0 0 0.25 0.25 {}
T {pmos copy of bias_p into the nmos cascode diode} -20 1060 0 0 0.25 0.25 {}
T {long diode, w=0.42 l=10 lifts bias_cn near 0.88 v} 380 1060 0 0 0.25 0.25 {}
T {pulls bias_cn to vss in standby only} 580 1080 0 0 0.25 0.25 {}
T {bias line filters, 20 kohm and 200 ff, a 40 mhz pole that keeps the resistor noise small} -20 1460 0 0 0.25 0.25 {}
T {top plate on the bias line, bottom plate on its own rail} -20 1480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 -480 0 0 {name=p4 lab=standby}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=bias_n}
C {devices/opin.sym} -400 -420 0 0 {name=p9 lab=bias_n_filtered}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=bias_p}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=bias_cn}
C {devices/opin.sym} -400 -320 0 0 {name=p8 lab=bias_cp}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mpower_inv_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=standby_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=standby}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mpower_inv_p
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=standby}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=standby_b}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Menable
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=standby_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=bias_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mpull_n
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=bias_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=standby}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mcopy_p
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=bias_p_diode}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=bias_n}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=s1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mswitch_p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l25 lab=s1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=standby_b}
C {devices/lab_pin.sym} 220 430 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mdiode_p
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l30 lab=bias_p_diode}
C {devices/lab_pin.sym} 420 430 0 1 {name=l31 lab=bias_p_diode}
C {devices/lab_pin.sym} 420 400 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mpull_p
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l34 lab=standby_b}
C {devices/lab_pin.sym} 620 430 0 1 {name=l35 lab=bias_p}
C {devices/lab_pin.sym} 620 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcopy_cp
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 770 0 1 {name=l37 lab=bias_cp}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=bias_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l39 lab=s2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mswitch_cp
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l41 lab=s2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l42 lab=standby_b}
C {devices/lab_pin.sym} 220 830 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mdiode_cp
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 770 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l46 lab=bias_cp}
C {devices/lab_pin.sym} 420 830 0 1 {name=l47 lab=bias_cp}
C {devices/lab_pin.sym} 420 800 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mpull_cp
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 770 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l50 lab=standby_b}
C {devices/lab_pin.sym} 620 830 0 1 {name=l51 lab=bias_cp}
C {devices/lab_pin.sym} 620 800 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mcopy_cn
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l53 lab=s3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l54 lab=bias_p_diode}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l55 lab=bias_cn}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Mswitch_cn
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l58 lab=standby}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l59 lab=s3}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=Mdiode_cn
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l61 lab=bias_cn}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l62 lab=bias_cn}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mpull_cn
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l65 lab=bias_cn}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l66 lab=standby}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=Cfilter_n model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l69 lab=bias_n_filtered}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1600 0 0 {name=Cfilter_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1570 0 1 {name=l71 lab=bias_p}
C {devices/lab_pin.sym} 200 1630 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=Rfilter_n
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 1570 0 1 {name=l73 lab=bias_n}
C {devices/lab_pin.sym} 400 1630 0 1 {name=l74 lab=bias_n_filtered}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=Rfilter_p
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l76 lab=bias_p_diode}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l77 lab=bias_p}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l78 lab=vss}
