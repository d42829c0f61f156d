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
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -142.5 -22.5 -137.5 -17.5 {name=iref dir=in sim_pinnumber=3}
B 5 -142.5 17.5 -137.5 22.5 {name=standby dir=in sim_pinnumber=4}
B 5 137.5 -22.5 142.5 -17.5 {name=bias_n dir=out sim_pinnumber=5}
B 5 137.5 -2.5 142.5 2.5 {name=bias_p dir=out sim_pinnumber=6}
B 5 137.5 17.5 142.5 22.5 {name=bias_cn dir=out sim_pinnumber=7}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {iref} -115 -27 0 0 0.2 0.2 {}
T {standby} -115 13 0 0 0.2 0.2 {}
T {bias_n} 115 -27 0 1 0.2 0.2 {}
T {bias_p} 115 -7 0 1 0.2 0.2 {}
T {bias_cn} 115 13 0 1 0.2 0.2 {}
T {@symname} 10 -115 0 0 0.2 0.2 {}
T {@name} 10 90 0 0 0.2 0.2 {}
