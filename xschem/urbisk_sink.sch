v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down inverter, minimum logic} -20 -140 0 0 0.25 0.25 {}
T {reference diode and three units, w=16 l=4, 0.5 ua each for 1.5 ua of column current} 380 -140 0 0 0.25 0.25 {}
T {separate instances so that each unit draws its own mismatch, l=4 for flicker} 380 -120 0 0 0.25 0.25 {}
T {power-down switch, w=4 keeps its drop small}
T {the diode stays on in idle rows, since it holds bias_n for the ota and the bias bank} 380 -420 0 0 0.25 0.25 {} 980 -100 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p3 lab=column}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=bias_n}
C {devices/ipin.sym} -400 -440 0 0 {name=p5 lab=power_down}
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=power_down}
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=power_down}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msink_1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=column}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=ns}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msink_2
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=column}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=bias_n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=ns}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Msink_3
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=column}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=bias_n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=ns}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mswitch
L=0.15
W=4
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=ns}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=Msink_diode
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l90 lab=bias_n}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l91 lab=bias_n}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l93 lab=vss}
