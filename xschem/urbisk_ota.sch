v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reset inverter, reset_b drives the output and boost switches} -340 -1010 0 0 0.25 0.25 {}
T {clamp is sample or power_down, nor then inverter} 1360 -1010 0 0 0.25 0.25 {}
T {supply switch, cuts the ota in power-down} -340 -670 0 0 0.25 0.25 {}
T {tail, four bias units for 2 ua} 1360 -670 0 0 0.25 0.25 {}
T {the power left under the column budget goes to the pair's gm} 1360 -650 0 0 0.25 0.25 {}
T {input pair, w=20 l=1 in four fingers, weak inversion for gm at 1 ua a side} -340 -330 0 0 0.25 0.25 {}
T {body on the tail keeps the tail node low at ss cold} -340 -310 0 0 0.25 0.25 {}
T {folding diode feed, two bias units and w=0.55 l=20 for half the tail plus 25 na} 1360 -330 0 0 0.25 0.25 {}
T {the folding sinks track the tail pmos to pmos, about 25 na a branch} 1360 -310 0 0 0.25 0.25 {}
T {folding diode and sinks, w=2 l=14} -340 10 0 0 0.25 0.25 {}
T {strong inversion, long l for low gm and flicker at their current} -340 30 0 0 0.25 0.25 {}
T {catch diode, takes the pair current that f1 cannot sink above vref} 1360 10 0 0 0.25 0.25 {}
T {lvt catch from f2 into f1, w=0.42 l=1} -340 350 0 0 0.25 0.25 {}
T {With the column far below vref, the current that f2 cannot sink goes into f1} -340 370 0 0 0.25 0.25 {}
T {and cuts the mirror current, so the pull-up near vref stays near twice the} -340 390 0 0 0.25 0.25 {}
T {branch current.} -340 410 0 0 0.25 0.25 {}
T {nmos cascodes of the folded branches} 1360 350 0 0 0.25 0.25 {}
T {branch switch in series with the output cascode} -340 690 0 0 0.25 0.25 {}
T {keeps the held-low output from drawing current back between resets} -340 710 0 0 0.25 0.25 {}
T {1 to 1 top mirror, w=4 l=2, no cascode} 1360 690 0 0 0.25 0.25 {}
T {the output device alone sets the ceiling, about vdd minus 0.08 v} 1360 710 0 0 0.25 0.25 {}
T {boost switch, on only during reset} -340 1030 0 0 0.25 0.25 {}
T {boost tail, w=4 l=2 for 1 ua} 1360 1030 0 0 0.25 0.25 {}
T {boost pair, w=64 l=1 in eight fingers on vref against w=2 l=4 on the column} -340 1370 0 0 0.25 0.25 {}
T {turns on only while the column is more than about 150 mv below vref} -340 1390 0 0 0.25 0.25 {}
T {boost diode and copy fold the boost into the mirror input} 1360 1370 0 0 0.25 0.25 {}
T {so it reaches the gate bus only through the top mirror} 1360 1390 0 0 0.25 0.25 {}
T {rate capacitor, 15 um mim from the column to the mirror input} -340 1710 0 0 0.25 0.25 {}
T {a fast rising column cuts the mirror current and slows the gate bus} -340 1730 0 0 0.25 0.25 {}
T {as the photodiode arrives} -340 1750 0 0 0.25 0.25 {}
T {output switch opens at the end of reset} 1360 1710 0 0 0.25 0.25 {}
T {holds the ota output low between resets} -340 2050 0 0 0.25 0.25 {}
T {clamp, holds the gate bus at vss in power-down and during sample} 1360 2050 0 0 0.25 0.25 {}
T {fixed gate bus load, 20 ff of about 60 ff on the gate bus, slows the ff approach} -340 2390 0 0 0.25 0.25 {}
T {replica pixel, the bus charges its diode node through a copy of M1} -340 2730 0 0 0.25 0.25 {}
T {the node only rises during reset, so a pull-back never rearms it} -340 2750 0 0 0.25 0.25 {}
T {follower copy w=6 l=0.5 at 25 na, a low vgs sets the precharge margin} -340 2770 0 0 0.25 0.25 {}
T {replica bias, w=0.55 l=20 from bias_p for about 25 na} 1360 2730 0 0 0.25 0.25 {}
T {precharge device on the boost tail, w=0.42 l=4 against the w=64 reference} -340 3070 0 0 0.25 0.25 {}
T {lets go once the replica column is within about 0.2 v of vref} -340 3090 0 0 0.25 0.25 {}
T {precharge mirror, w=4 to w=2 l=2 into the output} 1360 3070 0 0 0.25 0.25 {}
T {kept off the mirror input, whose rate capacitor would slow its turn-off} 1360 3090 0 0 0.25 0.25 {}
T {precharge window, set high between resets and run down by the replica bias} -340 3410 0 0 0.25 0.25 {}
T {its 3 um mim closes the window about 1 us into the reset, so that no} -340 3430 0 0 0.25 0.25 {}
T {operating point in reset sees the precharge on} -340 3450 0 0 0.25 0.25 {}
T {window switch in the precharge copy's source} 1360 3410 0 0 0.25 0.25 {}
N -300 -870 -300 -890 {lab=vdd}
N -300 -810 -300 -790 {lab=reset_b}
N -40 -870 -40 -890 {lab=reset_b}
N -40 -810 -40 -790 {lab=vss}
N 1400 -870 1400 -890 {lab=vdd}
N 1400 -810 1400 -790 {lab=c1}
N 1660 -870 1660 -890 {lab=c1}
N 1660 -810 1660 -790 {lab=clamp_b}
N 1920 -870 1920 -890 {lab=clamp_b}
N 1920 -810 1920 -790 {lab=vss}
N 2180 -870 2180 -890 {lab=clamp_b}
N 2180 -810 2180 -790 {lab=vss}
N 2440 -870 2440 -890 {lab=vdd}
N 2440 -810 2440 -790 {lab=clamp}
N 2700 -870 2700 -890 {lab=clamp}
N 2700 -810 2700 -790 {lab=vss}
N -300 -530 -300 -550 {lab=vdd}
N -300 -470 -300 -450 {lab=vdd_ota}
N 1400 -530 1400 -550 {lab=vdd_ota}
N 1400 -470 1400 -450 {lab=tail}
N 1660 -530 1660 -550 {lab=vdd_ota}
N 1660 -470 1660 -450 {lab=tail}
N 1920 -530 1920 -550 {lab=vdd_ota}
N 1920 -470 1920 -450 {lab=tail}
N 2180 -530 2180 -550 {lab=vdd_ota}
N 2180 -470 2180 -450 {lab=tail}
N -300 -190 -300 -210 {lab=tail}
N -300 -130 -300 -110 {lab=f1}
N -40 -190 -40 -210 {lab=tail}
N -40 -130 -40 -110 {lab=f2}
N 1400 -190 1400 -210 {lab=vdd_ota}
N 1400 -130 1400 -110 {lab=fold_gate}
N 1660 -190 1660 -210 {lab=vdd_ota}
N 1660 -130 1660 -110 {lab=fold_gate}
N 1920 -190 1920 -210 {lab=vdd_ota}
N 1920 -130 1920 -110 {lab=fold_gate}
N -300 150 -300 130 {lab=fold_gate}
N -300 210 -300 230 {lab=vss}
N -40 150 -40 130 {lab=f1}
N -40 210 -40 230 {lab=vss}
N 220 150 220 130 {lab=f2}
N 220 210 220 230 {lab=vss}
N 1400 150 1400 130 {lab=f1}
N 1400 210 1400 230 {lab=vss}
N -300 490 -300 470 {lab=f2}
N -300 550 -300 570 {lab=f1}
N 1400 490 1400 470 {lab=x1}
N 1400 550 1400 570 {lab=f1}
N 1660 490 1660 470 {lab=out2}
N 1660 550 1660 570 {lab=f2}
N -300 830 -300 810 {lab=out}
N -300 890 -300 910 {lab=out2}
N 1400 830 1400 810 {lab=vdd_ota}
N 1400 890 1400 910 {lab=x1}
N 1660 830 1660 810 {lab=vdd_ota}
N 1660 890 1660 910 {lab=out}
N -300 1170 -300 1150 {lab=vdd_ota}
N -300 1230 -300 1250 {lab=vdd_boost}
N 1400 1170 1400 1150 {lab=vdd_boost}
N 1400 1230 1400 1250 {lab=tail_boost}
N -300 1510 -300 1490 {lab=tail_boost}
N -300 1570 -300 1590 {lab=vss}
N -40 1510 -40 1490 {lab=tail_boost}
N -40 1570 -40 1590 {lab=boost_fold}
N 1400 1510 1400 1490 {lab=boost_fold}
N 1400 1570 1400 1590 {lab=vss}
N 1660 1510 1660 1490 {lab=x1}
N 1660 1570 1660 1590 {lab=vss}
N -300 1850 -300 1830 {lab=x1}
N -300 1910 -300 1930 {lab=column}
N 1400 1850 1400 1830 {lab=out}
N 1400 1910 1400 1930 {lab=gate_bus}
N 1660 1850 1660 1830 {lab=out}
N 1660 1910 1660 1930 {lab=gate_bus}
N -300 2190 -300 2170 {lab=out}
N -300 2250 -300 2270 {lab=vss}
N 1400 2190 1400 2170 {lab=gate_bus}
N 1400 2250 1400 2270 {lab=vss}
N -300 2530 -300 2510 {lab=gate_bus}
N -300 2590 -300 2610 {lab=vss}
C {devices/iopin.sym} -700 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -960 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -920 0 0 {name=p3 lab=column}
C {devices/ipin.sym} -700 -880 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -700 -840 0 0 {name=p5 lab=bias_p}
C {devices/ipin.sym} -700 -800 0 0 {name=p6 lab=bias_cn}
C {devices/ipin.sym} -700 -760 0 0 {name=p7 lab=reset}
C {devices/ipin.sym} -700 -720 0 0 {name=p8 lab=sample}
C {devices/ipin.sym} -700 -680 0 0 {name=p9 lab=power_down}
C {devices/iopin.sym} -700 -640 0 1 {name=p10 lab=gate_bus}
C {sky130_fd_pr/pfet_01v8.sym} -320 -840 0 0 {name=Mreset_inv_p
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
C {devices/lab_pin.sym} -300 -890 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 -790 0 1 {name=l2 lab=reset_b}
C {devices/lab_pin.sym} -300 -840 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -340 -840 0 0 {name=l4 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} -60 -840 0 0 {name=Mreset_inv_n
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
C {devices/lab_pin.sym} -40 -890 0 1 {name=l5 lab=reset_b}
C {devices/lab_pin.sym} -40 -790 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -40 -840 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -80 -840 0 0 {name=l8 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -840 0 0 {name=Mclamp_nor_p1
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
C {devices/lab_pin.sym} 1400 -890 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1400 -790 0 1 {name=l10 lab=c1}
C {devices/lab_pin.sym} 1400 -840 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1360 -840 0 0 {name=l12 lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -840 0 0 {name=Mclamp_nor_p2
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
C {devices/lab_pin.sym} 1660 -890 0 1 {name=l13 lab=c1}
C {devices/lab_pin.sym} 1660 -790 0 1 {name=l14 lab=clamp_b}
C {devices/lab_pin.sym} 1660 -840 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1620 -840 0 0 {name=l16 lab=power_down}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -840 0 0 {name=Mclamp_nor_n1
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
C {devices/lab_pin.sym} 1920 -890 0 1 {name=l17 lab=clamp_b}
C {devices/lab_pin.sym} 1920 -790 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1920 -840 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1880 -840 0 0 {name=l20 lab=sample}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -840 0 0 {name=Mclamp_nor_n2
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
C {devices/lab_pin.sym} 2180 -890 0 1 {name=l21 lab=clamp_b}
C {devices/lab_pin.sym} 2180 -790 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2180 -840 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2140 -840 0 0 {name=l24 lab=power_down}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -840 0 0 {name=Mclamp_inv_p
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
C {devices/lab_pin.sym} 2440 -890 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 2440 -790 0 1 {name=l26 lab=clamp}
C {devices/lab_pin.sym} 2440 -840 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 2400 -840 0 0 {name=l28 lab=clamp_b}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -840 0 0 {name=Mclamp_inv_n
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
C {devices/lab_pin.sym} 2700 -890 0 1 {name=l29 lab=clamp}
C {devices/lab_pin.sym} 2700 -790 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 2700 -840 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2660 -840 0 0 {name=l32 lab=clamp_b}
C {sky130_fd_pr/pfet_01v8.sym} -320 -500 0 0 {name=Msupply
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
C {devices/lab_pin.sym} -300 -550 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -300 -450 0 1 {name=l34 lab=vdd_ota}
C {devices/lab_pin.sym} -300 -500 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -340 -500 0 0 {name=l36 lab=power_down}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -500 0 0 {name=Mtail_1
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
C {devices/lab_pin.sym} 1400 -550 0 1 {name=l37 lab=vdd_ota}
C {devices/lab_pin.sym} 1400 -450 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 1400 -500 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l40 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -500 0 0 {name=Mtail_2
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
C {devices/lab_pin.sym} 1660 -550 0 1 {name=l41 lab=vdd_ota}
C {devices/lab_pin.sym} 1660 -450 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 1660 -500 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l44 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -500 0 0 {name=Mtail_3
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
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l45 lab=vdd_ota}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l46 lab=tail}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=l48 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -500 0 0 {name=Mtail_4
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
C {devices/lab_pin.sym} 2180 -550 0 1 {name=l49 lab=vdd_ota}
C {devices/lab_pin.sym} 2180 -450 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 2180 -500 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2140 -500 0 0 {name=l52 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} -320 -160 0 0 {name=Minput_a
L=1
W=20
nf=4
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
C {devices/lab_pin.sym} -300 -210 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} -300 -110 0 1 {name=l54 lab=f1}
C {devices/lab_pin.sym} -300 -160 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} -340 -160 0 0 {name=l56 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} -60 -160 0 0 {name=Minput_b
L=1
W=20
nf=4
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
C {devices/lab_pin.sym} -40 -210 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} -40 -110 0 1 {name=l58 lab=f2}
C {devices/lab_pin.sym} -40 -160 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l60 lab=column}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -160 0 0 {name=Mfeed_1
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
C {devices/lab_pin.sym} 1400 -210 0 1 {name=l61 lab=vdd_ota}
C {devices/lab_pin.sym} 1400 -110 0 1 {name=l62 lab=fold_gate}
C {devices/lab_pin.sym} 1400 -160 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l64 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -160 0 0 {name=Mfeed_2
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
C {devices/lab_pin.sym} 1660 -210 0 1 {name=l65 lab=vdd_ota}
C {devices/lab_pin.sym} 1660 -110 0 1 {name=l66 lab=fold_gate}
C {devices/lab_pin.sym} 1660 -160 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1620 -160 0 0 {name=l68 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -160 0 0 {name=Mfeed_extra
L=20
W=0.55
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
C {devices/lab_pin.sym} 1920 -210 0 1 {name=l69 lab=vdd_ota}
C {devices/lab_pin.sym} 1920 -110 0 1 {name=l70 lab=fold_gate}
C {devices/lab_pin.sym} 1920 -160 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1880 -160 0 0 {name=l72 lab=bias_p}
C {sky130_fd_pr/nfet_01v8.sym} -320 180 0 0 {name=Mfold_diode
L=14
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
C {devices/lab_pin.sym} -300 130 0 1 {name=l73 lab=fold_gate}
C {devices/lab_pin.sym} -300 230 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} -300 180 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} -340 180 0 0 {name=l76 lab=fold_gate}
C {sky130_fd_pr/nfet_01v8.sym} -60 180 0 0 {name=Mfold_1
L=14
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
C {devices/lab_pin.sym} -40 130 0 1 {name=l77 lab=f1}
C {devices/lab_pin.sym} -40 230 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} -40 180 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -80 180 0 0 {name=l80 lab=fold_gate}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=Mfold_2
L=14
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
C {devices/lab_pin.sym} 220 130 0 1 {name=l81 lab=f2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 220 180 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 180 180 0 0 {name=l84 lab=fold_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1380 180 0 0 {name=Mcatch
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
C {devices/lab_pin.sym} 1400 130 0 1 {name=l85 lab=f1}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1360 180 0 0 {name=l88 lab=f1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 520 0 0 {name=Mcatch_2
L=1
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
C {devices/lab_pin.sym} -300 470 0 1 {name=l89 lab=f2}
C {devices/lab_pin.sym} -300 570 0 1 {name=l90 lab=f1}
C {devices/lab_pin.sym} -300 520 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} -340 520 0 0 {name=l92 lab=f2}
C {sky130_fd_pr/nfet_01v8.sym} 1380 520 0 0 {name=Mcascode_n1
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
C {devices/lab_pin.sym} 1400 470 0 1 {name=l93 lab=x1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l94 lab=f1}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l96 lab=bias_cn}
C {sky130_fd_pr/nfet_01v8.sym} 1640 520 0 0 {name=Mcascode_n2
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
C {devices/lab_pin.sym} 1660 470 0 1 {name=l97 lab=out2}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l98 lab=f2}
C {devices/lab_pin.sym} 1660 520 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l100 lab=bias_cn}
C {sky130_fd_pr/nfet_01v8.sym} -320 860 0 0 {name=Mbranch_switch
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
C {devices/lab_pin.sym} -300 810 0 1 {name=l101 lab=out}
C {devices/lab_pin.sym} -300 910 0 1 {name=l102 lab=out2}
C {devices/lab_pin.sym} -300 860 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} -340 860 0 0 {name=l104 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1380 860 0 0 {name=Mmirror_in
L=2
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
C {devices/lab_pin.sym} 1400 810 0 1 {name=l105 lab=vdd_ota}
C {devices/lab_pin.sym} 1400 910 0 1 {name=l106 lab=x1}
C {devices/lab_pin.sym} 1400 860 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1360 860 0 0 {name=l108 lab=x1}
C {sky130_fd_pr/pfet_01v8.sym} 1640 860 0 0 {name=Mmirror_out
L=2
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
C {devices/lab_pin.sym} 1660 810 0 1 {name=l109 lab=vdd_ota}
C {devices/lab_pin.sym} 1660 910 0 1 {name=l110 lab=out}
C {devices/lab_pin.sym} 1660 860 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1620 860 0 0 {name=l112 lab=x1}
C {sky130_fd_pr/pfet_01v8.sym} -320 1200 0 0 {name=Mboost_switch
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
C {devices/lab_pin.sym} -300 1150 0 1 {name=l113 lab=vdd_ota}
C {devices/lab_pin.sym} -300 1250 0 1 {name=l114 lab=vdd_boost}
C {devices/lab_pin.sym} -300 1200 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -340 1200 0 0 {name=l116 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1200 0 0 {name=Mboost_tail
L=2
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
C {devices/lab_pin.sym} 1400 1150 0 1 {name=l117 lab=vdd_boost}
C {devices/lab_pin.sym} 1400 1250 0 1 {name=l118 lab=tail_boost}
C {devices/lab_pin.sym} 1400 1200 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l120 lab=bias_p}
C {sky130_fd_pr/pfet_01v8.sym} -320 1540 0 0 {name=Mboost_ref
L=1
W=64
nf=8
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
C {devices/lab_pin.sym} -300 1490 0 1 {name=l121 lab=tail_boost}
C {devices/lab_pin.sym} -300 1590 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} -300 1540 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -340 1540 0 0 {name=l124 lab=vref}
C {sky130_fd_pr/pfet_01v8.sym} -60 1540 0 0 {name=Mboost_col
L=4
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
C {devices/lab_pin.sym} -40 1490 0 1 {name=l125 lab=tail_boost}
C {devices/lab_pin.sym} -40 1590 0 1 {name=l126 lab=boost_fold}
C {devices/lab_pin.sym} -40 1540 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} -80 1540 0 0 {name=l128 lab=column}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1540 0 0 {name=Mboost_diode
L=2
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
C {devices/lab_pin.sym} 1400 1490 0 1 {name=l129 lab=boost_fold}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1400 1540 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1360 1540 0 0 {name=l132 lab=boost_fold}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1540 0 0 {name=Mboost_copy
L=2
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
C {devices/lab_pin.sym} 1660 1490 0 1 {name=l133 lab=x1}
C {devices/lab_pin.sym} 1660 1590 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1660 1540 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 1540 0 0 {name=l136 lab=boost_fold}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 1880 0 0 {name=Crate model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 1830 0 1 {name=l137 lab=x1}
C {devices/lab_pin.sym} -300 1930 0 1 {name=l138 lab=column}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1880 0 0 {name=Moutput_n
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
C {devices/lab_pin.sym} 1400 1830 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 1400 1930 0 1 {name=l140 lab=gate_bus}
C {devices/lab_pin.sym} 1400 1880 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1360 1880 0 0 {name=l142 lab=reset}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1880 0 0 {name=Moutput_p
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
C {devices/lab_pin.sym} 1660 1830 0 1 {name=l143 lab=out}
C {devices/lab_pin.sym} 1660 1930 0 1 {name=l144 lab=gate_bus}
C {devices/lab_pin.sym} 1660 1880 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1620 1880 0 0 {name=l146 lab=reset_b}
C {sky130_fd_pr/nfet_01v8.sym} -320 2220 0 0 {name=Mhold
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
C {devices/lab_pin.sym} -300 2170 0 1 {name=l147 lab=out}
C {devices/lab_pin.sym} -300 2270 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} -300 2220 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} -340 2220 0 0 {name=l150 lab=reset_b}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2220 0 0 {name=Mclamp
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
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l151 lab=gate_bus}
C {devices/lab_pin.sym} 1400 2270 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 1400 2220 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1360 2220 0 0 {name=l154 lab=clamp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 2560 0 0 {name=Cload model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 2510 0 1 {name=l155 lab=gate_bus}
C {devices/lab_pin.sym} -300 2610 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 2900 0 0 {name=Mreplica_reset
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
N -300 2870 -300 2850 {lab=vdd_ota}
N -300 2930 -300 2950 {lab=replica_diode}
C {devices/lab_pin.sym} -300 2850 0 1 {name=l157 lab=vdd_ota}
C {devices/lab_pin.sym} -300 2950 0 1 {name=l158 lab=replica_diode}
C {devices/lab_pin.sym} -300 2900 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} -340 2900 0 0 {name=l160 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} -60 2900 0 0 {name=Mreplica_clear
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
N -40 2870 -40 2850 {lab=replica_diode}
N -40 2930 -40 2950 {lab=vss}
C {devices/lab_pin.sym} -40 2850 0 1 {name=l161 lab=replica_diode}
C {devices/lab_pin.sym} -40 2950 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} -40 2900 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} -80 2900 0 0 {name=l164 lab=reset_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2900 0 0 {name=Mreplica_follower
L=0.5
W=6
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
N 220 2870 220 2850 {lab=vdd_ota}
N 220 2930 220 2950 {lab=replica_column}
C {devices/lab_pin.sym} 220 2850 0 1 {name=l165 lab=vdd_ota}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l166 lab=replica_column}
C {devices/lab_pin.sym} 220 2900 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 180 2900 0 0 {name=l168 lab=replica_diode}
C {sky130_fd_pr/nfet_01v8.sym} 460 2900 0 0 {name=Mreplica_sink
L=4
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
N 480 2870 480 2850 {lab=replica_column}
N 480 2930 480 2950 {lab=vss}
C {devices/lab_pin.sym} 480 2850 0 1 {name=l169 lab=replica_column}
C {devices/lab_pin.sym} 480 2950 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 480 2900 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 440 2900 0 0 {name=l172 lab=replica_bias}
C {sky130_fd_pr/pfet_01v8.sym} 1380 2900 0 0 {name=Mreplica_feed
L=20
W=0.55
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
N 1400 2870 1400 2850 {lab=vdd_ota}
N 1400 2930 1400 2950 {lab=replica_bias}
C {devices/lab_pin.sym} 1400 2850 0 1 {name=l173 lab=vdd_ota}
C {devices/lab_pin.sym} 1400 2950 0 1 {name=l174 lab=replica_bias}
C {devices/lab_pin.sym} 1400 2900 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1360 2900 0 0 {name=l176 lab=bias_p}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2900 0 0 {name=Mreplica_bias
L=4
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
N 1660 2870 1660 2850 {lab=replica_bias}
N 1660 2930 1660 2950 {lab=vss}
C {devices/lab_pin.sym} 1660 2850 0 1 {name=l177 lab=replica_bias}
C {devices/lab_pin.sym} 1660 2950 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 1660 2900 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1620 2900 0 0 {name=l180 lab=replica_bias}
C {sky130_fd_pr/pfet_01v8.sym} -320 3240 0 0 {name=Mprecharge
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
N -300 3210 -300 3190 {lab=tail_boost}
N -300 3270 -300 3290 {lab=precharge_fold}
C {devices/lab_pin.sym} -300 3190 0 1 {name=l181 lab=tail_boost}
C {devices/lab_pin.sym} -300 3290 0 1 {name=l182 lab=precharge_fold}
C {devices/lab_pin.sym} -300 3240 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} -340 3240 0 0 {name=l184 lab=replica_column}
C {sky130_fd_pr/nfet_01v8.sym} -60 3240 0 0 {name=Mprecharge_diode
L=2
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
N -40 3210 -40 3190 {lab=precharge_fold}
N -40 3270 -40 3290 {lab=vss}
C {devices/lab_pin.sym} -40 3190 0 1 {name=l185 lab=precharge_fold}
C {devices/lab_pin.sym} -40 3290 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} -40 3240 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} -80 3240 0 0 {name=l188 lab=precharge_fold}
C {sky130_fd_pr/nfet_01v8.sym} 200 3240 0 0 {name=Mprecharge_copy
L=2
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
N 220 3210 220 3190 {lab=precharge_in}
N 220 3270 220 3290 {lab=precharge_source}
C {devices/lab_pin.sym} 220 3190 0 1 {name=l189 lab=precharge_in}
C {devices/lab_pin.sym} 220 3290 0 1 {name=l190 lab=precharge_source}
C {devices/lab_pin.sym} 220 3240 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 180 3240 0 0 {name=l192 lab=precharge_fold}
C {sky130_fd_pr/pfet_01v8.sym} 1380 3240 0 0 {name=Mprecharge_in
L=2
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
N 1400 3210 1400 3190 {lab=vdd_ota}
N 1400 3270 1400 3290 {lab=precharge_in}
C {devices/lab_pin.sym} 1400 3190 0 1 {name=l193 lab=vdd_ota}
C {devices/lab_pin.sym} 1400 3290 0 1 {name=l194 lab=precharge_in}
C {devices/lab_pin.sym} 1400 3240 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 1360 3240 0 0 {name=l196 lab=precharge_in}
C {sky130_fd_pr/pfet_01v8.sym} 1640 3240 0 0 {name=Mprecharge_out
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
N 1660 3210 1660 3190 {lab=vdd_ota}
N 1660 3270 1660 3290 {lab=out}
C {devices/lab_pin.sym} 1660 3190 0 1 {name=l197 lab=vdd_ota}
C {devices/lab_pin.sym} 1660 3290 0 1 {name=l198 lab=out}
C {devices/lab_pin.sym} 1660 3240 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1620 3240 0 0 {name=l200 lab=precharge_in}
C {sky130_fd_pr/pfet_01v8.sym} -320 3580 0 0 {name=Mwindow_set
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
N -300 3550 -300 3530 {lab=vdd_ota}
N -300 3610 -300 3630 {lab=precharge_window}
C {devices/lab_pin.sym} -300 3530 0 1 {name=l201 lab=vdd_ota}
C {devices/lab_pin.sym} -300 3630 0 1 {name=l202 lab=precharge_window}
C {devices/lab_pin.sym} -300 3580 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} -340 3580 0 0 {name=l204 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} -60 3580 0 0 {name=Mwindow_sink
L=4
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
N -40 3550 -40 3530 {lab=precharge_window}
N -40 3610 -40 3630 {lab=vss}
C {devices/lab_pin.sym} -40 3530 0 1 {name=l205 lab=precharge_window}
C {devices/lab_pin.sym} -40 3630 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} -40 3580 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} -80 3580 0 0 {name=l208 lab=replica_bias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 3580 0 0 {name=Cwindow model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 220 3550 220 3530 {lab=precharge_window}
N 220 3610 220 3630 {lab=vss}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l209 lab=precharge_window}
C {devices/lab_pin.sym} 220 3630 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 3580 0 0 {name=Mprecharge_enable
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
N 1400 3550 1400 3530 {lab=precharge_source}
N 1400 3610 1400 3630 {lab=vss}
C {devices/lab_pin.sym} 1400 3530 0 1 {name=l211 lab=precharge_source}
C {devices/lab_pin.sym} 1400 3630 0 1 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1400 3580 0 1 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1360 3580 0 0 {name=l214 lab=precharge_window}
