v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=column dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bias_n dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=power_down dir=in}
T {@symname} -45 -7 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {vdd} 4 -36 0 0 0.15 0.15 {}
T {vss} 4 26 0 0 0.15 0.15 {}
T {column} 55 -10 0 1 0.15 0.15 {}
T {bias_n} -55 -30 0 0 0.15 0.15 {}
T {power_down} -55 10 0 0 0.15 0.15 {}
