v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -140 -20 -120 -20 {}
L 4 120 0 140 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -22.5 -137.5 -17.5 {name=hold dir=in sim_pinnumber=3}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out sim_pinnumber=4}
B 5 -142.5 17.5 -137.5 22.5 {name=bias_p dir=in sim_pinnumber=5}
B 5 -142.5 37.5 -137.5 42.5 {name=power_down dir=in sim_pinnumber=6}
T {vdd} -10 -55 0 0 0.2 0.2 {}
T {vss} -10 40 0 0 0.2 0.2 {}
T {hold} -115 -27 0 0 0.2 0.2 {}
T {out} 115 -7 0 1 0.2 0.2 {}
T {bias_p} -115 13 0 0 0.2 0.2 {}
T {power_down} -115 33 0 0 0.2 0.2 {}
T {@symname} 10 -95 0 0 0.2 0.2 {}
T {@name} 10 70 0 0 0.2 0.2 {}
