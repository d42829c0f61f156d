v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -500 0 0 {name=p3 lab=hold}
C {devices/opin.sym} -400 -460 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -400 0 0 {name=p5 lab=bias_p}
C {devices/ipin.sym} -400 -360 0 0 {name=p6 lab=power_down}
T {current source, three bias units} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Msource_1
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
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=2 L=2: bias unit, 0.5 uA} -20 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=Msource_2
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
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W=2 L=2: bias unit, 0.5 uA} 280 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=Msource_3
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
C {devices/lab_pin.sym} 620 -330 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {W=2 L=2: bias unit, 0.5 uA} 580 -240 0 0 0.2 0.2 {}
T {power-down switch} -20 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mswitch
L=0.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=power_down}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W=1 L=0.5: 56 mV drop at ss, L=0.15 would leak 4 nA at ff} -20 60 0 0 0.2 0.2 {}
T {follower} -20 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mfollower
L=0.15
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=out}
T {W=2 L=0.15: vgs 0.65 V at 1.5 uA, out below 1.3 V at ss} -20 360 0 0 0.2 0.2 {}
T {wire estimates} 880 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 900 0 0 0 {name=Cwire_feed m=1 value=2f}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l21 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 900 30 0 1 {name=l22 sig_type=std_logic lab=vss}
T {wire estimate} 880 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 0 0 0 {name=Cwire_out m=1 value=4f}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l23 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l24 sig_type=std_logic lab=vss}
T {wire estimate, to the output pin} 1080 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 0 0 0 {name=Cwire_hold m=1 value=2f}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l25 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l26 sig_type=std_logic lab=vss}
T {wire estimate} 1280 60 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 300 0 0 {name=Cwire_bias_p m=1 value=3f}
C {devices/lab_pin.sym} 900 270 0 1 {name=l27 sig_type=std_logic lab=bias_p}
C {devices/lab_pin.sym} 900 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wire estimate, across three units} 880 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 300 0 0 {name=Cwire_power_down m=1 value=2f}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l29 sig_type=std_logic lab=power_down}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l30 sig_type=std_logic lab=vss}
T {wire estimate} 1080 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 300 0 0 {name=Cwire_vdd m=1 value=3f}
C {devices/lab_pin.sym} 1300 270 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {wire estimate} 1280 360 0 0 0.2 0.2 {}
