v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p3 lab=column}
C {devices/ipin.sym} -400 -260 0 0 {name=p4 lab=sample}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=hold}
T {track switch} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mswitch_n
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=column}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {W=1 L=0.15: under 1 kohm on, 0.8 mV injection without dummy} -20 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mswitch_p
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=column}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W=0.84 L=0.15: twice the dummy minimum, off below 0.45 V} 280 60 0 0 0.2 0.2 {}
T {charge dummies} 580 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mdummy_n
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=0.5 L=0.15: half of the nfet switch} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdummy_p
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W=0.42 L=0.15: half of the pfet switch} 880 60 0 0 0.2 0.2 {}
T {hold capacitor} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Chold model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l18 sig_type=std_logic lab=vss}
T {22.21 um square: 1.00 pF at 2 fF/um2 with 0.15 um edge growth} 1180 60 0 0 0.2 0.2 {}
T {complementary phase} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Minverter_p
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 20 300 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {W=0.84 L=0.15: edge matched to the nfet} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=Minverter_n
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
C {devices/lab_pin.sym} 20 390 0 1 {name=l23 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} -20 420 0 0 {name=l24 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 450 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l26 sig_type=std_logic lab=vss}
T {W=0.42 L=0.15: minimum, 5 fF load} 60 420 0 0 0.2 0.2 {}
T {wire estimates} 580 180 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 300 0 0 {name=Cwire_column m=1 value=3f}
C {devices/lab_pin.sym} 600 270 0 1 {name=l27 sig_type=std_logic lab=column}
C {devices/lab_pin.sym} 600 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate, 25 um stub} 580 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 300 0 0 {name=Cwire_hold m=1 value=4f}
C {devices/lab_pin.sym} 800 270 0 1 {name=l29 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 800 330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate, capacitor to switches} 780 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 300 0 0 {name=Cwire_sample m=1 value=2f}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l31 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 980 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 300 0 0 {name=Cwire_sample_b m=1 value=2f}
C {devices/lab_pin.sym} 1200 270 0 1 {name=l33 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1200 330 0 1 {name=l34 sig_type=std_logic lab=vss}
T {wire estimate} 1180 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 300 0 0 {name=Cwire_vdd m=1 value=3f}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l36 sig_type=std_logic lab=vss}
T {wire estimate} 1380 360 0 0 0.2 0.2 {}
