v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -240 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -170 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -460 0 0 0 {name=p4 lab=standby}
C {devices/opin.sym} 220 0 0 1 {name=p5 lab=bias_n}
C {devices/opin.sym} 1960 0 0 0 {name=p6 lab=bias_p}
C {devices/opin.sym} 2320 850 0 0 {name=p7 lab=bias_cn}
N -700 -240 -280 -240 {lab=vdd}
N -280 -240 1840 -240 {lab=vdd}
N 1840 -240 2100 -240 {lab=vdd}
N -700 240 -280 240 {lab=vss}
N -280 240 320 240 {lab=vss}
N 320 240 1500 240 {lab=vss}
N 1500 240 2100 240 {lab=vss}
N -700 520 -280 520 {lab=vdd}
N -280 520 200 520 {lab=vdd}
N 200 520 1720 520 {lab=vdd}
N 1720 520 2400 520 {lab=vdd}
N -700 1040 -280 1040 {lab=vss}
N -280 1040 1720 1040 {lab=vss}
N 1720 1040 2200 1040 {lab=vss}
N 2200 1040 2400 1040 {lab=vss}
C {devices/lab_pin.sym} -700 520 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -700 1040 0 0 {name=l2 lab=vss}

T {standby inverter} -440 -340 0 0 0.3 0.3 {}
T {minimum logic,
pmos twice the nmos width} -170 -102 0 0 0.2 0.2 {}
T {minimum logic} -170 68 0 0 0.2 0.2 {}
N -460 0 -340 0 {lab=standby}
N -340 -80 -340 0 {lab=standby}
N -340 0 -340 80 {lab=standby}
N -340 -80 -320 -80 {lab=standby}
N -340 80 -320 80 {lab=standby}
N -280 -240 -280 -110 {lab=vdd}
N -280 -80 -260 -80 {lab=vdd}
N -260 -80 -260 -110 {lab=vdd}
N -260 -110 -280 -110 {lab=vdd}
N -280 -50 -280 0 {lab=standby_b}
N -280 0 -280 50 {lab=standby_b}
N -280 0 -160 0 {lab=standby_b}
N -280 110 -280 240 {lab=vss}
N -280 80 -260 80 {lab=vss}
N -260 80 -260 110 {lab=vss}
N -260 110 -280 110 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 80 0 0 {name=Mpower_inv_n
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
C {sky130_fd_pr/pfet_01v8.sym} -300 -80 0 0 {name=Mpower_inv_p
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
C {devices/lab_pin.sym} -160 0 0 1 {name=l3 lab=standby_b}

T {enable switch and bias_n pull} 180 -340 0 0 0.3 0.3 {}
T {passes iref to the sink reference diode
outside standby, w=1 for a drop under 1 mv} 430 -102 0 0 0.2 0.2 {}
T {pulls bias_n to vss in standby only,
minimum size} 430 58 0 0 0.2 0.2 {}
N 200 -170 320 -170 {lab=iref}
N 320 -170 320 -110 {lab=iref}
N 320 -50 320 0 {lab=bias_n}
N 320 0 320 50 {lab=bias_n}
N 220 0 320 0 {lab=bias_n}
N 320 -80 340 -80 {lab=vss}
N 340 -80 340 80 {lab=vss}
N 320 80 340 80 {lab=vss}
N 340 80 340 110 {lab=vss}
N 340 110 320 110 {lab=vss}
N 320 110 320 240 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=Menable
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
C {devices/lab_pin.sym} 280 -80 0 0 {name=l4 lab=standby_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=Mpull_n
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
C {devices/lab_pin.sym} 280 80 0 0 {name=l5 lab=standby}

T {bias_p branch} -440 440 0 0 0.3 0.3 {}
T {unit copy of the sink reference,
w=16 l=4 as its diode} -170 758 0 0 0.2 0.2 {}
T {opens the copy in standby,
w=1 for a drop under 1 mv} -170 898 0 0 0.2 0.2 {}
T {pmos diode, w=2 l=2
matches the tail units of the ota} -170 618 0 0 0.2 0.2 {}
T {pulls bias_p to vdd in standby only,
minimum size} 310 618 0 0 0.2 0.2 {}
N -280 520 -280 610 {lab=vdd}
N -280 640 -260 640 {lab=vdd}
N -260 640 -260 610 {lab=vdd}
N -260 610 -280 610 {lab=vdd}
N -320 640 -340 640 {lab=bias_p_diode}
N -340 640 -340 700 {lab=bias_p_diode}
N -340 700 -280 700 {lab=bias_p_diode}
N -280 670 -280 700 {lab=bias_p_diode}
N -280 700 -280 750 {lab=bias_p_diode}
N -280 700 -160 700 {lab=bias_p_diode}
N -280 810 -280 890 {lab=s1}
N -280 780 -260 780 {lab=vss}
N -260 780 -260 920 {lab=vss}
N -280 920 -260 920 {lab=vss}
N -260 920 -260 950 {lab=vss}
N -260 950 -280 950 {lab=vss}
N -280 950 -280 1040 {lab=vss}
N 200 520 200 610 {lab=vdd}
N 200 640 220 640 {lab=vdd}
N 220 640 220 610 {lab=vdd}
N 220 610 200 610 {lab=vdd}
N 200 670 200 700 {lab=bias_p}
C {sky130_fd_pr/nfet_01v8.sym} -300 780 0 0 {name=Mcopy_p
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
C {devices/lab_pin.sym} -320 780 0 0 {name=l6 lab=bias_n}
C {sky130_fd_pr/nfet_01v8.sym} -300 920 0 0 {name=Mswitch_p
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
C {devices/lab_pin.sym} -320 920 0 0 {name=l7 lab=standby_b}
C {devices/lab_wire.sym} -280 850 0 0 {name=l8 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} -300 640 0 0 {name=Mdiode_p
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
C {devices/lab_pin.sym} -160 700 0 1 {name=l9 lab=bias_p_diode}
C {sky130_fd_pr/pfet_01v8.sym} 180 640 0 0 {name=Mpull_p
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
C {devices/lab_pin.sym} 160 640 0 0 {name=l10 lab=standby_b}
C {devices/lab_pin.sym} 200 700 0 1 {name=l11 lab=bias_p}

T {bias_cn branch} 1560 440 0 0 0.3 0.3 {}
T {unit copy of the unfiltered bias_p diode,
w=2 l=2 as the diode} 1830 758 0 0 0.2 0.2 {}
T {opens the copy in standby,
w=1 for a drop of about 2 mv} 1830 618 0 0 0.2 0.2 {}
T {long diode, w=0.42 l=10
lifts bias_cn near 0.88 v} 1830 898 0 0 0.2 0.2 {}
T {pulls bias_cn to vss in standby only,
minimum size} 2310 898 0 0 0.2 0.2 {}
N 1720 520 1720 610 {lab=vdd}
N 1720 640 1740 640 {lab=vdd}
N 1740 640 1740 610 {lab=vdd}
N 1740 610 1720 610 {lab=vdd}
N 1720 780 1740 780 {lab=vdd}
N 1740 780 1740 640 {lab=vdd}
N 1720 670 1720 750 {lab=s3}
N 1680 920 1660 920 {lab=bias_cn}
N 1660 920 1660 850 {lab=bias_cn}
N 1660 850 1720 850 {lab=bias_cn}
N 1720 890 1720 850 {lab=bias_cn}
N 1720 850 1720 810 {lab=bias_cn}
N 1720 850 2200 850 {lab=bias_cn}
N 2200 890 2200 850 {lab=bias_cn}
N 2200 850 2320 850 {lab=bias_cn}
N 1720 920 1740 920 {lab=vss}
N 1740 920 1740 950 {lab=vss}
N 1740 950 1720 950 {lab=vss}
N 1720 950 1720 1040 {lab=vss}
N 2200 920 2220 920 {lab=vss}
N 2220 920 2220 950 {lab=vss}
N 2220 950 2200 950 {lab=vss}
N 2200 950 2200 1040 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=Mcopy_cn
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
C {devices/lab_pin.sym} 1680 780 0 0 {name=l16 lab=bias_p_diode}
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=Mswitch_cn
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
C {devices/lab_pin.sym} 1680 640 0 0 {name=l17 lab=standby}
C {devices/lab_wire.sym} 1720 710 0 0 {name=l18 lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 1700 920 0 0 {name=Mdiode_cn
L=10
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
C {sky130_fd_pr/nfet_01v8.sym} 2180 920 0 0 {name=Mpull_cn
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
C {devices/lab_pin.sym} 2160 920 0 0 {name=l19 lab=standby}

T {bias_p filter} 1480 -340 0 0 0.3 0.3 {}
T {20 kohm and 200 ff, a pole near 37 mhz without the ota load
top plate on the bias line, bottom plate on vdd} 1480 -305 0 0 0.2 0.2 {}
T {20 kohm, l=20 at w=0.35} 1620 -185 0 0 0.2 0.2 {}
T {10 um square, 200 ff} 1960 -82 0 0 0.2 0.2 {}
N 1520 -140 1600 -140 {lab=bias_p_diode}
N 1600 -140 1600 -90 {lab=bias_p_diode}
N 1600 -30 1600 0 {lab=bias_p}
N 1600 0 1840 0 {lab=bias_p}
N 1840 0 1960 0 {lab=bias_p}
N 1840 -30 1840 0 {lab=bias_p}
N 1840 -240 1840 -90 {lab=vdd}
N 1580 -60 1500 -60 {lab=vss}
N 1500 -60 1500 240 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 -60 2 1 {name=Cfilter_p model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -60 0 0 {name=Rfilter_p
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l21 lab=bias_p_diode}
