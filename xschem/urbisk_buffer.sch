v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -400 -540 -320 -540 {lab=vdd}
N -320 -540 -320 -510 {lab=vdd}
N -320 -450 -320 -430 {lab=vss}
N -400 -430 -320 -430 {lab=vss}
N -400 -360 -200 -360 {lab=bias_p}
N -200 -360 -60 -360 {lab=bias_p}
N -60 -360 140 -360 {lab=bias_p}
N 140 -360 340 -360 {lab=bias_p}
N -60 -360 -60 -300 {lab=bias_p}
N -60 -300 -20 -300 {lab=bias_p}
N 140 -360 140 -300 {lab=bias_p}
N 140 -300 180 -300 {lab=bias_p}
N 340 -360 340 -300 {lab=bias_p}
N 340 -300 380 -300 {lab=bias_p}
N 20 -330 20 -300 {lab=vdd}
N 220 -330 220 -300 {lab=vdd}
N 420 -330 420 -300 {lab=vdd}
N 20 -270 20 -220 {lab=feed}
N 220 -270 220 -220 {lab=feed}
N 420 -270 420 -220 {lab=feed}
N 20 -220 120 -220 {lab=feed}
N 120 -220 220 -220 {lab=feed}
N 220 -220 320 -220 {lab=feed}
N 320 -220 420 -220 {lab=feed}
N 320 -220 320 -150 {lab=feed}
N -400 -120 -100 -120 {lab=power_down}
N -100 -120 280 -120 {lab=power_down}
N 320 -90 320 -20 {lab=out}
N 320 -20 320 30 {lab=out}
N 320 30 320 60 {lab=out}
N 320 -20 600 -20 {lab=out}
N 600 -20 760 -20 {lab=out}
N -400 60 0 60 {lab=hold}
N 0 60 280 60 {lab=hold}
C {devices/iopin.sym} -400 -540 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -430 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=hold}
C {devices/opin.sym} 760 -20 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -360 0 0 {name=p5 lab=bias_p}
C {devices/ipin.sym} -400 -120 0 0 {name=p6 lab=power_down}
T {current source, three bias units} -40 -430 0 0 0.3 0.3 {}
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
T {bias unit, 0.5 uA} 30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=Msource_2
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {bias unit, 0.5 uA} 230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Msource_3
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
T {bias unit, 0.5 uA} 430 -260 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 80 -220 0 0 {name=l4 sig_type=std_logic lab=feed}
T {power-down switch} 440 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=Mswitch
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
C {devices/lab_pin.sym} 320 -120 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {56 mV drop at ss, L=0.15 would leak 4 nA at ff} 440 -140 0 0 0.2 0.2 {}
T {follower} 100 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=Mfollower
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
C {devices/lab_pin.sym} 320 90 0 1 {name=l6 sig_type=std_logic lab=vss}
T {vgs 0.65 V at 1.5 uA, out below 1.3 V at ss} 100 160 0 0 0.2 0.2 {}
T {n-well on the source, no body effect} 100 185 0 0 0.2 0.2 {}
T {wire estimates} -400 -680 0 0 0.3 0.3 {}
T {Remove the Cwire capacitors when the cell is drawn,
since the extracted netlist carries the real loads.} -400 -640 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 -190 0 0 {name=Cwire_feed m=1 value=2f}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 10 0 0 {name=Cwire_out m=1 value=4f}
C {devices/lab_pin.sym} 600 40 0 1 {name=l8 sig_type=std_logic lab=vss}
T {to the output pin} 560 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 90 0 0 {name=Cwire_hold m=1 value=2f}
C {devices/lab_pin.sym} 0 120 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/capa.sym} -200 -330 0 0 {name=Cwire_bias_p m=1 value=3f}
C {devices/lab_pin.sym} -200 -300 0 1 {name=l10 sig_type=std_logic lab=vss}
T {across three units} -240 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 -90 0 0 {name=Cwire_power_down m=1 value=2f}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/capa.sym} -320 -480 0 0 {name=Cwire_vdd m=1 value=3f}
