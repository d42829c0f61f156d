v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=diode dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rg dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=sel dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=rge_b dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=column dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=gate_bus dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=rge dir=in}
T {@symname} -60 60 0 0 0.3 0.3 {}
T {@name} -80 -120 0 0 0.2 0.2 {}
T {vdd} -75 -86 0 0 0.15 0.15 {}
T {vss} -75 -66 0 0 0.15 0.15 {}
T {diode} -75 -46 0 0 0.15 0.15 {}
T {rg} -75 -26 0 0 0.15 0.15 {}
T {sel} -75 -6 0 0 0.15 0.15 {}
T {rge_b} -75 14 0 0 0.15 0.15 {}
T {column} 75 -86 0 1 0.15 0.15 {}
T {gate_bus} 75 -66 0 1 0.15 0.15 {}
T {rge} 75 -46 0 1 0.15 0.15 {}
