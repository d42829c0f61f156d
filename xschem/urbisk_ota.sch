v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset inverter, reset_b drives the output and boost switches} -160 -960 0 0 0.25 0.25 {}
T {clamp is sample or power_down, nor then inverter} 260 -920 0 0 0.25 0.25 {}
T {supply switch, cuts the ota in power-down} -380 -450 0 0 0.25 0.25 {}
T {tail, two bias units for 1 ua} 300 -440 0 0 0.25 0.25 {}
T {input pair, w=8 l=1, weak inversion for gm at 0.5 ua} 300 -420 0 0 0.25 0.25 {}
T {1 to 5 top mirror limits the pull-up to about 0.2 ua} -60 -520 0 0 0.25 0.25 {}
T {pmos cascodes, raise the mirror output resistance} -60 -500 0 0 0.25 0.25 {}
T {nmos cascodes of the folded branches} -60 -480 0 0 0.25 0.25 {}
T {folding sinks, 1 ua on f1 and 0.6 ua on f2 balance the 1 to 5 mirror, l=4 for flicker} 60 180 0 0 0.25 0.25 {}
T {catch diode, takes the pair current that f2 cannot sink while the column is low} 60 200 0 0 0.25 0.25 {}
T {boost switch, on only during reset} 860 -480 0 0 0.25 0.25 {}
T {boost tail, two bias units} 860 -460 0 0 0.25 0.25 {}
T {boost pair 1 to 12, fast pull-up while the column is far below vref} 860 -440 0 0 0.25 0.25 {}
T {output switch opens at the end of reset} 1200 -80 0 0 0.25 0.25 {}
T {holds the ota output low between resets} 1200 -60 0 0 0.25 0.25 {}
T {clamp, holds the gate bus at vss in power-down and during sample} 1440 300 0 0 0.25 0.25 {}
T {fixed gate bus load, 20 ff of about 60 ff on the gate bus, slows the ff approach} 1440 320 0 0 0.25 0.25 {}
N -140 -650 -60 -650 {lab=reset}
N -60 -700 -60 -650 {lab=reset}
N -60 -650 -60 -600 {lab=reset}
N -60 -700 -20 -700 {lab=reset}
N -60 -600 -20 -600 {lab=reset}
N 20 -670 20 -650 {lab=reset_b}
N 20 -650 20 -630 {lab=reset_b}
N 20 -650 120 -650 {lab=reset_b}
N -40 -860 20 -860 {lab=vdd}
N 20 -860 320 -860 {lab=vdd}
N 320 -860 700 -860 {lab=vdd}
N 20 -860 20 -730 {lab=vdd}
N 320 -860 320 -830 {lab=vdd}
N 700 -860 700 -730 {lab=vdd}
N -40 -540 20 -540 {lab=vss}
N 20 -540 320 -540 {lab=vss}
N 320 -540 560 -540 {lab=vss}
N 560 -540 700 -540 {lab=vss}
N 20 -570 20 -540 {lab=vss}
N 320 -570 320 -540 {lab=vss}
N 560 -570 560 -540 {lab=vss}
N 700 -570 700 -540 {lab=vss}
N 320 -770 320 -730 {lab=c1}
N 320 -670 320 -650 {lab=clamp_b}
N 320 -650 320 -630 {lab=clamp_b}
N 320 -650 560 -650 {lab=clamp_b}
N 560 -650 560 -630 {lab=clamp_b}
N 560 -650 640 -650 {lab=clamp_b}
N 640 -700 640 -650 {lab=clamp_b}
N 640 -650 640 -600 {lab=clamp_b}
N 640 -700 660 -700 {lab=clamp_b}
N 640 -600 660 -600 {lab=clamp_b}
N 700 -670 700 -650 {lab=clamp}
N 700 -650 700 -630 {lab=clamp}
N 700 -650 780 -650 {lab=clamp}
N -180 -370 -180 -340 {lab=vdd_ota}
N -180 -340 20 -340 {lab=vdd_ota}
N 20 -340 300 -340 {lab=vdd_ota}
N 300 -340 440 -340 {lab=vdd_ota}
N 440 -340 700 -340 {lab=vdd_ota}
N 700 -340 900 -340 {lab=vdd_ota}
N 20 -340 20 -310 {lab=vdd_ota}
N 300 -340 300 -290 {lab=vdd_ota}
N 440 -340 440 -290 {lab=vdd_ota}
N 700 -340 700 -310 {lab=vdd_ota}
N 900 -340 900 -330 {lab=vdd_ota}
N 20 -250 20 -210 {lab=y1}
N 20 -150 20 -130 {lab=x1}
N 20 -130 20 -110 {lab=x1}
N -120 -130 20 -130 {lab=x1}
N -120 -280 -120 -130 {lab=x1}
N -120 -280 -20 -280 {lab=x1}
N -120 -380 -120 -280 {lab=x1}
N -120 -380 640 -380 {lab=x1}
N 640 -380 640 -280 {lab=x1}
N 640 -280 660 -280 {lab=x1}
N 300 -230 300 -180 {lab=tail}
N 300 -180 300 -150 {lab=tail}
N 440 -230 440 -180 {lab=tail}
N 440 -180 440 -150 {lab=tail}
N 300 -180 440 -180 {lab=tail}
N 20 -50 20 0 {lab=f1}
N 20 0 120 0 {lab=f1}
N 120 0 300 0 {lab=f1}
N 120 0 120 30 {lab=f1}
N 300 0 300 30 {lab=f1}
N 300 -90 300 0 {lab=f1}
N 440 -90 440 0 {lab=f2}
N 440 0 540 0 {lab=f2}
N 540 0 620 0 {lab=f2}
N 620 0 660 0 {lab=f2}
N 660 0 700 0 {lab=f2}
N 540 0 540 30 {lab=f2}
N 620 0 620 60 {lab=f2}
N 660 0 660 30 {lab=f2}
N 700 -50 700 0 {lab=f2}
N 60 140 120 140 {lab=vss}
N 120 140 300 140 {lab=vss}
N 300 140 540 140 {lab=vss}
N 540 140 660 140 {lab=vss}
N 120 90 120 140 {lab=vss}
N 300 90 300 140 {lab=vss}
N 540 90 540 140 {lab=vss}
N 660 90 660 140 {lab=vss}
N 700 -250 700 -210 {lab=y2}
N 700 -150 700 -130 {lab=out}
N 700 -130 700 -110 {lab=out}
N 700 -130 780 -130 {lab=out}
N 780 -130 780 -20 {lab=out}
N 780 -20 1060 -20 {lab=out}
N 1060 -60 1060 -20 {lab=out}
N 1060 -20 1200 -20 {lab=out}
N 1200 -20 1200 30 {lab=out}
N 1200 -20 1400 -20 {lab=out}
N 1400 -20 1400 30 {lab=out}
N 1400 -20 1580 -20 {lab=out}
N 1580 -20 1580 30 {lab=out}
N 900 -270 900 -250 {lab=vdd_boost}
N 900 -250 900 -230 {lab=vdd_boost}
N 900 -250 1060 -250 {lab=vdd_boost}
N 1060 -250 1060 -230 {lab=vdd_boost}
N 900 -170 900 -150 {lab=tail_boost}
N 900 -150 900 -120 {lab=tail_boost}
N 900 -150 1060 -150 {lab=tail_boost}
N 1060 -170 1060 -150 {lab=tail_boost}
N 1060 -150 1060 -120 {lab=tail_boost}
N 1200 90 1200 130 {lab=gate_bus}
N 1400 90 1400 130 {lab=gate_bus}
N 1200 130 1400 130 {lab=gate_bus}
N 1400 130 1640 130 {lab=gate_bus}
N 1640 130 1640 170 {lab=gate_bus}
N 1640 130 1760 130 {lab=gate_bus}
N 1760 130 1760 170 {lab=gate_bus}
N 1760 130 1840 130 {lab=gate_bus}
N 1640 230 1640 260 {lab=vss}
N 1760 230 1760 260 {lab=vss}
N 1640 260 1760 260 {lab=vss}
C {devices/iopin.sym} -600 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -760 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -720 0 0 {name=p3 lab=column}
C {devices/ipin.sym} -600 -680 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -600 -640 0 0 {name=p5 lab=bias_n}
C {devices/ipin.sym} -600 -600 0 0 {name=p6 lab=bias_p}
C {devices/ipin.sym} -600 -560 0 0 {name=p7 lab=bias_cn}
C {devices/ipin.sym} -600 -520 0 0 {name=p8 lab=bias_cp}
C {devices/ipin.sym} -140 -650 0 0 {name=p9 lab=reset}
C {devices/ipin.sym} -600 -440 0 0 {name=p10 lab=sample}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=power_down}
C {devices/iopin.sym} 1840 130 0 0 {name=p12 lab=gate_bus}
C {devices/lab_pin.sym} -40 -860 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -40 -540 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l3 lab=reset_b}
C {devices/lab_pin.sym} 780 -650 0 1 {name=l4 lab=clamp}
C {devices/lab_wire.sym} 600 -650 0 0 {name=l5 lab=clamp_b}
C {devices/lab_wire.sym} 800 -340 0 0 {name=l6 lab=vdd_ota}
C {devices/lab_wire.sym} 200 -380 0 0 {name=l7 lab=x1}
C {devices/lab_wire.sym} 370 -180 0 0 {name=l8 lab=tail}
C {devices/lab_wire.sym} 70 0 0 0 {name=l9 lab=f1}
C {devices/lab_wire.sym} 490 0 0 0 {name=l10 lab=f2}
C {devices/lab_wire.sym} 900 -20 0 0 {name=l11 lab=out}
C {devices/lab_wire.sym} 980 -250 0 0 {name=l12 lab=vdd_boost}
C {devices/lab_wire.sym} 980 -150 0 0 {name=l13 lab=tail_boost}
C {devices/lab_wire.sym} 20 -230 3 0 {name=l14 lab=y1}
C {devices/lab_wire.sym} 700 -230 3 0 {name=l15 lab=y2}
C {devices/lab_wire.sym} 320 -750 3 0 {name=l16 lab=c1}
C {devices/lab_pin.sym} 60 140 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1760 260 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=Mreset_inv_n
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
C {devices/lab_pin.sym} 20 -600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=Mreset_inv_p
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
C {devices/lab_pin.sym} 20 -700 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=Mclamp_nor_n1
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
C {devices/lab_pin.sym} 280 -600 0 0 {name=l22 lab=sample}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -600 0 0 {name=Mclamp_nor_n2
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
C {devices/lab_pin.sym} 520 -600 0 0 {name=l24 lab=power_down}
C {devices/lab_pin.sym} 560 -600 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=Mclamp_nor_p1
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
C {devices/lab_pin.sym} 280 -800 0 0 {name=l26 lab=sample}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -700 0 0 {name=Mclamp_nor_p2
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
C {devices/lab_pin.sym} 280 -700 0 0 {name=l28 lab=power_down}
C {devices/lab_pin.sym} 320 -700 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 -600 0 0 {name=Mclamp_inv_n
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
C {devices/lab_pin.sym} 700 -600 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -700 0 0 {name=Mclamp_inv_p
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
C {devices/lab_pin.sym} 700 -700 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=Msupply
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
C {devices/lab_pin.sym} -180 -430 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l41 lab=power_down}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 -260 0 0 {name=Mtail_1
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
C {devices/lab_pin.sym} 260 -260 0 0 {name=l43 lab=bias_p}
C {devices/lab_pin.sym} 300 -260 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -260 0 1 {name=Mtail_2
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
C {devices/lab_pin.sym} 480 -260 0 1 {name=l45 lab=bias_p}
C {devices/lab_pin.sym} 440 -260 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 -120 0 0 {name=Minput_a
L=1
W=8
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
C {devices/lab_pin.sym} 260 -120 0 0 {name=l47 lab=vref}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -120 0 1 {name=Minput_b
L=1
W=8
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
C {devices/lab_pin.sym} 480 -120 0 1 {name=l49 lab=column}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l50 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=Mmirror_1
L=2
W=10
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 -280 0 0 {name=Mmirror_2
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
C {devices/lab_pin.sym} 700 -280 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=Mcascode_p1
L=0.5
W=10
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
C {devices/lab_pin.sym} -20 -180 0 0 {name=l53 lab=bias_cp}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 680 -180 0 0 {name=Mcascode_p2
L=0.5
W=4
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
C {devices/lab_pin.sym} 660 -180 0 0 {name=l55 lab=bias_cp}
C {devices/lab_pin.sym} 700 -180 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=Mcascode_n1
L=0.5
W=2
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
C {devices/lab_pin.sym} -20 -80 0 0 {name=l57 lab=bias_cn}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 -80 0 0 {name=Mcascode_n2
L=0.5
W=2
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
C {devices/lab_pin.sym} 660 -80 0 0 {name=l59 lab=bias_cn}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=Mfold_1a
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
C {devices/lab_pin.sym} 80 60 0 0 {name=l61 lab=bias_n}
C {devices/lab_pin.sym} 120 60 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=Mfold_1b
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
C {devices/lab_pin.sym} 260 60 0 0 {name=l63 lab=bias_n}
C {devices/lab_pin.sym} 300 60 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 0 {name=Mfold_2
L=4
W=19.2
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
C {devices/lab_pin.sym} 500 60 0 0 {name=l65 lab=bias_n}
C {devices/lab_pin.sym} 540 60 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 60 0 0 {name=Mcatch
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 60 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -300 0 0 {name=Mboost_switch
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
C {devices/lab_pin.sym} 860 -300 0 0 {name=l70 lab=reset_b}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -200 0 0 {name=Mboost_tail_1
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
C {devices/lab_pin.sym} 860 -200 0 0 {name=l72 lab=bias_p}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l73 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -200 0 1 {name=Mboost_tail_2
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
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l74 lab=bias_p}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -90 0 0 {name=Mboost_a
L=1
W=12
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
C {devices/lab_pin.sym} 860 -90 0 0 {name=l76 lab=vref}
C {devices/lab_pin.sym} 900 -60 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 900 -90 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -90 0 1 {name=Mboost_b
L=1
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
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l79 lab=column}
C {devices/lab_pin.sym} 1060 -90 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=Moutput_n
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
C {devices/lab_pin.sym} 1160 60 0 0 {name=l81 lab=reset}
C {devices/lab_pin.sym} 1200 60 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 60 2 1 {name=Moutput_p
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
C {devices/lab_pin.sym} 1360 60 0 0 {name=l83 lab=reset_b}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 60 0 0 {name=Mhold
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
C {devices/lab_pin.sym} 1540 60 0 0 {name=l85 lab=reset_b}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 1600 200 0 0 {name=l88 lab=clamp}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 200 0 0 {name=Cload model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
