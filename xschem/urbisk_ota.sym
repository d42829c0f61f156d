v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=column dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vref dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bias_p dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=bias_cn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=reset dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=sample dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=power_down dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=gate_bus dir=inout}
T {@symname} -40 100 0 0 0.25 0.25 {}
T {@name} 85 -155 0 0 0.2 0.2 {}
T {vdd} 4 -136 0 0 0.15 0.15 {}
T {vss} 4 126 0 0 0.15 0.15 {}
T {column} -75 -127 0 0 0.15 0.15 {}
T {vref} -75 -107 0 0 0.15 0.15 {}
T {bias_p} -75 -67 0 0 0.15 0.15 {}
T {bias_cn} -75 -47 0 0 0.15 0.15 {}
T {reset} -75 33 0 0 0.15 0.15 {}
T {sample} -75 53 0 0 0.15 0.15 {}
T {power_down} -75 73 0 0 0.15 0.15 {}
T {gate_bus} 75 -10 0 1 0.15 0.15 {}
