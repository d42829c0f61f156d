v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -560 -200 -480 -200 {lab=vdd}
N -480 -200 -480 -170 {lab=vdd}
N -480 -110 -480 -80 {lab=vss}
N -560 -80 -480 -80 {lab=vss}
N -560 -400 -280 -400 {lab=sample}
N -280 -400 600 -400 {lab=sample}
N 600 -400 760 -400 {lab=sample}
N -280 -400 -280 -240 {lab=sample}
N -280 -240 -280 60 {lab=sample}
N -280 60 -20 60 {lab=sample}
N -280 -240 -120 -240 {lab=sample}
N -120 -300 -120 -240 {lab=sample}
N -120 -240 -120 -180 {lab=sample}
N -80 -330 -80 -300 {lab=vdd}
N -80 -180 -80 -150 {lab=vss}
N -80 -270 -80 -240 {lab=sample_b}
N -80 -240 -80 -210 {lab=sample_b}
N -80 -240 240 -240 {lab=sample_b}
N 240 -240 380 -240 {lab=sample_b}
N 380 -240 460 -240 {lab=sample_b}
N 380 -240 380 60 {lab=sample_b}
N 320 60 380 60 {lab=sample_b}
N 460 -240 460 60 {lab=sample_b}
N 460 60 500 60 {lab=sample_b}
N 760 -400 760 60 {lab=sample}
N 760 60 800 60 {lab=sample}
N -160 -40 -80 -40 {lab=column}
N -80 -40 20 -40 {lab=column}
N 20 -40 280 -40 {lab=column}
N 20 -40 20 30 {lab=column}
N 280 -40 280 30 {lab=column}
N 20 90 20 140 {lab=hold}
N 280 90 280 140 {lab=hold}
N 20 140 280 140 {lab=hold}
N 280 140 540 140 {lab=hold}
N 540 90 540 140 {lab=hold}
N 540 0 540 30 {lab=hold}
N 540 0 660 0 {lab=hold}
N 660 0 660 140 {lab=hold}
N 540 140 660 140 {lab=hold}
N 660 140 840 140 {lab=hold}
N 840 90 840 140 {lab=hold}
N 840 0 840 30 {lab=hold}
N 840 0 960 0 {lab=hold}
N 960 0 960 140 {lab=hold}
N 840 140 960 140 {lab=hold}
N 960 140 1080 140 {lab=hold}
N 1080 140 1240 140 {lab=hold}
N 1240 140 1400 140 {lab=hold}
N 1080 200 1240 200 {lab=vss}
C {devices/iopin.sym} -560 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -80 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -160 -40 0 0 {name=p3 lab=column}
C {devices/ipin.sym} -560 -400 0 0 {name=p4 lab=sample}
C {devices/opin.sym} 1400 140 0 0 {name=p5 lab=hold}
T {track switch} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mswitch_n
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
C {devices/lab_pin.sym} 20 60 0 1 {name=l1 sig_type=std_logic lab=vss}
T {Mswitch_n under 1 kohm on, 0.8 mV injection without dummy} -40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 1 {name=Mswitch_p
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
C {devices/lab_pin.sym} 280 60 0 0 {name=l2 sig_type=std_logic lab=vdd}
T {Mswitch_p twice the dummy minimum, off below 0.45 V} -40 195 0 0 0.2 0.2 {}
T {charge dummies} 480 -120 0 0 0.3 0.3 {}
T {gates on the opposite phase} 480 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mdummy_n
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
C {devices/lab_pin.sym} 540 60 0 1 {name=l3 sig_type=std_logic lab=vss}
T {half of the nfet switch} 480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 60 0 0 {name=Mdummy_p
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
C {devices/lab_pin.sym} 840 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {half of the pfet switch} 780 170 0 0 0.2 0.2 {}
T {hold capacitor} 1040 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 170 0 0 {name=Chold model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l5 sig_type=std_logic lab=vss}
T {22.21 um square, 1.00 pF at 2 fF/um2
with 0.15 um edge growth} 1040 70 0 0 0.2 0.2 {}
T {complementary phase} 40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=Minverter_p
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
C {devices/lab_pin.sym} -80 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {edge matched to the nfet} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 0 {name=Minverter_n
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
C {devices/lab_pin.sym} -80 -150 0 1 {name=l7 sig_type=std_logic lab=vss}
T {minimum, 5 fF load} 40 -190 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 120 -240 0 0 {name=l8 sig_type=std_logic lab=sample_b}
T {wire estimates} -600 -320 0 0 0.3 0.3 {}
T {Remove the Cwire capacitors when the cell is drawn,
since the extracted netlist carries the real loads.} -600 -280 0 0 0.2 0.2 {}
C {devices/capa.sym} -80 -10 0 0 {name=Cwire_column m=1 value=3f}
C {devices/lab_pin.sym} -80 20 0 0 {name=l9 sig_type=std_logic lab=vss}
T {25 um stub} -240 -20 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 170 0 0 {name=Cwire_hold m=1 value=4f}
T {capacitor to switches} 1200 220 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -370 0 0 {name=Cwire_sample m=1 value=2f}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 240 -210 0 0 {name=Cwire_sample_b m=1 value=2f}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/capa.sym} -480 -140 0 0 {name=Cwire_vdd m=1 value=3f}
