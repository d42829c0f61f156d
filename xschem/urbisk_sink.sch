v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down inverter, minimum logic} 700 -20 0 0 0.25 0.25 {}
T {reference diode, w=16 l=4 like each unit} -60 -160 0 0 0.25 0.25 {}
T {stays on in idle rows, since it holds bias_n for the ota and the bias bank} -60 -140 0 0 0.25 0.25 {}
T {three units of 0.5 ua, 1.5 ua of column current} 260 -220 0 0 0.25 0.25 {}
T {separate instances so that each unit draws its own mismatch, l=4 for flicker} 260 -200 0 0 0.25 0.25 {}
T {power-down switch, w=4 keeps its drop small} 440 260 0 0 0.25 0.25 {}
N 0 -60 80 -60 {lab=bias_n}
N 80 -60 120 -60 {lab=bias_n}
N 80 -60 80 -30 {lab=bias_n}
N 120 -60 120 0 {lab=bias_n}
N 120 -60 280 -60 {lab=bias_n}
N 280 -60 430 -60 {lab=bias_n}
N 430 -60 580 -60 {lab=bias_n}
N 280 -60 280 0 {lab=bias_n}
N 430 -60 430 0 {lab=bias_n}
N 580 -60 580 0 {lab=bias_n}
N 320 -120 320 -30 {lab=column}
N 470 -120 470 -30 {lab=column}
N 620 -120 620 -30 {lab=column}
N 320 -120 470 -120 {lab=column}
N 470 -120 620 -120 {lab=column}
N 620 -120 700 -120 {lab=column}
N 320 30 320 80 {lab=ns}
N 470 30 470 80 {lab=ns}
N 620 30 620 80 {lab=ns}
N 320 80 470 80 {lab=ns}
N 470 80 620 80 {lab=ns}
N 620 80 620 130 {lab=ns}
N 660 160 780 160 {lab=pdb}
N 780 140 780 160 {lab=pdb}
N 780 160 780 180 {lab=pdb}
N 820 110 840 110 {lab=power_down}
N 840 110 840 160 {lab=power_down}
N 840 160 840 210 {lab=power_down}
N 820 210 840 210 {lab=power_down}
N 840 160 900 160 {lab=power_down}
N 700 40 780 40 {lab=vdd}
N 780 40 780 80 {lab=vdd}
N 80 30 80 240 {lab=vss}
N 620 190 620 240 {lab=vss}
N 0 240 80 240 {lab=vss}
N 80 240 620 240 {lab=vss}
N 620 240 780 240 {lab=vss}
C {devices/iopin.sym} 700 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 240 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 700 -120 0 0 {name=p3 lab=column}
C {devices/iopin.sym} 0 -60 0 1 {name=p4 lab=bias_n}
C {devices/ipin.sym} 900 160 0 1 {name=p5 lab=power_down}
C {sky130_fd_pr/nfet_01v8.sym} 800 210 0 1 {name=Mpower_inv_n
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
C {devices/lab_pin.sym} 780 210 0 0 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 110 0 1 {name=Mpower_inv_p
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
C {devices/lab_pin.sym} 780 110 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Msink_1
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
C {devices/lab_pin.sym} 320 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=Msink_2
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
C {devices/lab_pin.sym} 470 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msink_3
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
C {devices/lab_pin.sym} 620 0 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 1 {name=Mswitch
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
C {devices/lab_pin.sym} 620 160 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=Msink_diode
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} 400 80 0 0 {name=l8 lab=ns}
C {devices/lab_wire.sym} 720 160 0 0 {name=l9 lab=pdb}
