v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {m1 reset, lvt so that rg reaches the reset level at ss cold} 260 -160 0 0 0.25 0.25 {}
T {l=0.5: low leakage after the gate step} 260 -140 0 0 0.25 0.25 {}
T {m2 follower, lvt, w=3 for the headroom at ss cold} 460 -60 0 0 0.25 0.25 {}
T {about 20 mv lower reset level than w=2, 1 e- more noise} 460 -40 0 0 0.25 0.25 {}
T {l=0.5 against vt spread} 460 -20 0 0 0.25 0.25 {}
T {m3 row select, w=0.84 for 0.1 mv drop at 1.5 ua} 460 100 0 0 0.25 0.25 {}
T {m4 reset-gate switch, pmos passes the high rg that m1 needs} 60 -260 0 0 0.25 0.25 {}
T {cf, drawn rg plate over the diode landing} 140 130 0 0 0.25 0.25 {}
T {with the overlap of m1, 2.6 % to 2.9 % of the diode node} 140 150 0 0 0.25 0.25 {}
T {No capacitor stands for cf here, since lvs refuses an ideal one,} 140 180 0 0 0.25 0.25 {}
T {so only the extracted layout carries it.} 140 200 0 0 0.25 0.25 {}
T {cs, two 1 um mim caps in series, step_side in the layout} 60 270 0 0 0.25 0.25 {}
T {for a 0.55 v rg step at ff, 1.9 v} 60 290 0 0 0.25 0.25 {}
T {Give step_plate its own shunt in benches,} 60 320 0 0 0.25 0.25 {}
T {since it has no dc path.} 60 340 0 0 0.25 0.25 {}
C {devices/iopin.sym} 140 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 -240 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 340 -80 0 0 {name=p3 lab=diode}
C {devices/iopin.sym} -140 0 0 1 {name=p4 lab=rg}
C {devices/ipin.sym} 300 120 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} -140 -100 0 0 {name=p6 lab=rge_b}
C {devices/iopin.sym} 520 200 0 0 {name=p7 lab=column}
C {devices/iopin.sym} -140 -160 0 1 {name=p8 lab=gate_bus}
C {devices/ipin.sym} -140 360 0 0 {name=p9 lab=rge}
N 140 -200 220 -200 {lab=vdd}
N 220 -200 420 -200 {lab=vdd}
N 220 -200 220 -30 {lab=vdd}
N 420 -200 420 -30 {lab=vdd}
N -140 -160 20 -160 {lab=gate_bus}
N 20 -160 20 -130 {lab=gate_bus}
N -140 -100 -20 -100 {lab=rge_b}
N 20 -70 20 0 {lab=rg}
N -140 0 20 0 {lab=rg}
N 20 0 180 0 {lab=rg}
N 20 0 20 120 {lab=rg}
N 20 120 20 170 {lab=rg}
N 20 230 20 260 {lab=step_plate}
N 20 320 20 360 {lab=rge}
N -140 360 20 360 {lab=rge}
N 220 30 220 60 {lab=diode}
N 220 60 280 60 {lab=diode}
N 280 60 340 60 {lab=diode}
N 340 60 340 0 {lab=diode}
N 340 0 380 0 {lab=diode}
N 340 0 340 -80 {lab=diode}
N 420 30 420 90 {lab=follower}
N 300 120 380 120 {lab=sel}
N 420 150 420 200 {lab=column}
N 420 200 520 200 {lab=column}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M4
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
C {devices/lab_wire.sym} 420 60 0 0 {name=l5 lab=follower}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 120 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 200 0 0 {name=Cs_b model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 290 2 0 {name=Cs_a model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {devices/lab_wire.sym} 20 245 0 0 {name=l7 lab=step_plate}
