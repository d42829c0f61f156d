v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset inverter, reset_b drives the output and boost switches} 380 -620 0 0 0.25 0.25 {}
T {clamp is sample or power_down, nor then inverter} 780 -640 0 0 0.25 0.25 {}
T {supply switch, cuts the ota in power-down} -20 260 0 0 0.25 0.25 {}
T {tail, two bias units for 1 ua} 180 280 0 0 0.25 0.25 {}
T {input pair, w=8 l=1, weak inversion for gm at 0.5 ua} 580 260 0 0 0.25 0.25 {}
T {1 to 5 top mirror limits the pull-up to about 0.2 ua} 980 280 0 0 0.25 0.25 {}
T {pmos cascodes, raise the mirror output resistance} 1380 260 0 0 0.25 0.25 {}
T {nmos cascodes of the folded branches} -20 660 0 0 0.25 0.25 {}
T {folding sinks, 1 ua on f1 and 0.6 ua on f2 balance the 1 to 5 mirror, l=4 for flicker} 380 680 0 0 0.25 0.25 {}
T {catch diode, takes the pair current that f2 cannot sink while the column is low} 980 660 0 0 0.25 0.25 {}
T {boost switch, on only during reset} -20 1060 0 0 0.25 0.25 {}
T {boost tail, two bias units} 180 1080 0 0 0.25 0.25 {}
T {boost pair 1 to 12, fast pull-up while the column is far below vref} 580 1060 0 0 0.25 0.25 {}
T {output switch opens at the end of reset} -20 1460 0 0 0.25 0.25 {}
T {holds the ota output low between resets} 380 1480 0 0 0.25 0.25 {}
T {clamp, holds the gate bus at vss in power-down and during sample} 580 1500 0 0 0.25 0.25 {}
T {fixed gate bus load, 20 ff of the 55 ff on the gate bus, slows the ff approach} 980 1480 0 0 0.25 0.25 {}
T {wire estimates} -20 1880 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=column}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -400 -640 0 0 {name=p5 lab=bias_n}
C {devices/ipin.sym} -400 -600 0 0 {name=p6 lab=bias_p}
C {devices/ipin.sym} -400 -560 0 0 {name=p7 lab=bias_cn}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=bias_cp}
C {devices/ipin.sym} -400 -480 0 0 {name=p9 lab=reset}
C {devices/ipin.sym} -400 -440 0 0 {name=p10 lab=sample}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=power_down}
C {devices/iopin.sym} -400 -360 0 0 {name=p12 lab=gate_bus}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=Mreset_inv_n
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
C {devices/lab_pin.sym} 420 -530 0 1 {name=l9 lab=reset_b}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l10 lab=reset}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=Mreset_inv_p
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l14 lab=reset}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l15 lab=reset_b}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=Mclamp_nor_n1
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
C {devices/lab_pin.sym} 820 -530 0 1 {name=l17 lab=clamp_b}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l18 lab=sample}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=Mclamp_nor_n2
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
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l21 lab=clamp_b}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l22 lab=power_down}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -500 0 0 {name=Mclamp_nor_p1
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
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l26 lab=sample}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l27 lab=c1}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=Mclamp_nor_p2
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
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l29 lab=c1}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l30 lab=power_down}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l31 lab=clamp_b}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=Mclamp_inv_n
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
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l33 lab=clamp}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l34 lab=clamp_b}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=Mclamp_inv_p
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
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l38 lab=clamp_b}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l39 lab=clamp}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Msupply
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=power_down}
C {devices/lab_pin.sym} 20 430 0 1 {name=l67 lab=vdd_ota}
C {devices/lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mtail_1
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
C {devices/lab_pin.sym} 220 370 0 1 {name=l69 lab=vdd_ota}
C {devices/lab_pin.sym} 180 400 0 0 {name=l70 lab=bias_p}
C {devices/lab_pin.sym} 220 430 0 1 {name=l71 lab=tail}
C {devices/lab_pin.sym} 220 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=Mtail_2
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l73 lab=vdd_ota}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=bias_p}
C {devices/lab_pin.sym} 420 430 0 1 {name=l75 lab=tail}
C {devices/lab_pin.sym} 420 400 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Minput_a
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l77 lab=tail}
C {devices/lab_pin.sym} 580 400 0 0 {name=l78 lab=vref}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=f1}
C {devices/lab_pin.sym} 620 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=Minput_b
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
C {devices/lab_pin.sym} 820 370 0 1 {name=l81 lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=column}
C {devices/lab_pin.sym} 820 430 0 1 {name=l83 lab=f2}
C {devices/lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mmirror_1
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
C {devices/lab_pin.sym} 1020 370 0 1 {name=l85 lab=vdd_ota}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=x1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l87 lab=y1}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=Mmirror_2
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l89 lab=vdd_ota}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l90 lab=x1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l91 lab=y2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=Mcascode_p1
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
C {devices/lab_pin.sym} 1420 370 0 1 {name=l93 lab=y1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l94 lab=bias_cp}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l95 lab=x1}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=Mcascode_p2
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
C {devices/lab_pin.sym} 1620 370 0 1 {name=l97 lab=y2}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l98 lab=bias_cp}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l99 lab=out}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mcascode_n1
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
C {devices/lab_pin.sym} 20 770 0 1 {name=l101 lab=x1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 lab=bias_cn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l103 lab=f1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=Mcascode_n2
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
C {devices/lab_pin.sym} 220 770 0 1 {name=l105 lab=out}
C {devices/lab_pin.sym} 180 800 0 0 {name=l106 lab=bias_cn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l107 lab=f2}
C {devices/lab_pin.sym} 220 800 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=Mfold_1a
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
C {devices/lab_pin.sym} 420 770 0 1 {name=l109 lab=f1}
C {devices/lab_pin.sym} 380 800 0 0 {name=l110 lab=bias_n}
C {devices/lab_pin.sym} 420 830 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mfold_1b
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
C {devices/lab_pin.sym} 620 770 0 1 {name=l113 lab=f1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l114 lab=bias_n}
C {devices/lab_pin.sym} 620 830 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 620 800 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=Mfold_2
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
C {devices/lab_pin.sym} 820 770 0 1 {name=l117 lab=f2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l118 lab=bias_n}
C {devices/lab_pin.sym} 820 830 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 820 800 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=Mcatch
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
C {devices/lab_pin.sym} 1020 770 0 1 {name=l121 lab=f2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l122 lab=f2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mboost_switch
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l125 lab=vdd_ota}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l126 lab=reset_b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l127 lab=vdd_boost}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=Mboost_tail_1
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
C {devices/lab_pin.sym} 220 1170 0 1 {name=l129 lab=vdd_boost}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l130 lab=bias_p}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l131 lab=tail_boost}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=Mboost_tail_2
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=l133 lab=vdd_boost}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l134 lab=bias_p}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l135 lab=tail_boost}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mboost_a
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
C {devices/lab_pin.sym} 620 1170 0 1 {name=l137 lab=tail_boost}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l138 lab=vref}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=Mboost_b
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=l141 lab=tail_boost}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l142 lab=column}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l143 lab=out}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Moutput_n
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
C {devices/lab_pin.sym} 20 1570 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l146 lab=reset}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l147 lab=gate_bus}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=Moutput_p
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
C {devices/lab_pin.sym} 220 1570 0 1 {name=l149 lab=gate_bus}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l150 lab=reset_b}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l151 lab=out}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=Mhold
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
C {devices/lab_pin.sym} 420 1570 0 1 {name=l153 lab=out}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l154 lab=reset_b}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 620 1570 0 1 {name=l157 lab=gate_bus}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l158 lab=clamp}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1600 0 0 {name=Cload model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 1 {name=l163 lab=gate_bus}
C {devices/lab_pin.sym} 1000 1630 0 1 {name=l164 lab=vss}
C {devices/capa.sym} 0 2000 0 0 {name=Cwire_tail m=1 value=2f}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l165 lab=tail}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l166 lab=vss}
C {devices/capa.sym} 200 2000 0 0 {name=Cwire_f1 m=1 value=1f}
C {devices/lab_pin.sym} 200 1970 0 1 {name=l167 lab=f1}
C {devices/lab_pin.sym} 200 2030 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 400 2000 0 0 {name=Cwire_f2 m=1 value=1f}
C {devices/lab_pin.sym} 400 1970 0 1 {name=l169 lab=f2}
C {devices/lab_pin.sym} 400 2030 0 1 {name=l170 lab=vss}
C {devices/capa.sym} 600 2000 0 0 {name=Cwire_x1 m=1 value=1f}
C {devices/lab_pin.sym} 600 1970 0 1 {name=l171 lab=x1}
C {devices/lab_pin.sym} 600 2030 0 1 {name=l172 lab=vss}
C {devices/capa.sym} 800 2000 0 0 {name=Cwire_out m=1 value=2f}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l173 lab=out}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l174 lab=vss}
