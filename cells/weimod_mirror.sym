v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 100 0 80 0 {}
T {vdd} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 100 20 80 20 {}
T {vss} 75 15 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ibias dir=inout}
L 4 100 40 80 40 {}
T {ibias} 75 35 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
L 4 -100 0 -80 0 {}
T {pd} -75 -5 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=pdb dir=out}
L 4 100 60 80 60 {}
T {pdb} 75 55 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vbp dir=inout}
L 4 100 80 80 80 {}
T {vbp} 75 75 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=vbc dir=inout}
L 4 100 100 80 100 {}
T {vbc} 75 95 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=x dir=inout}
L 4 100 120 80 120 {}
T {x} 75 115 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=ramp dir=inout}
L 4 100 140 80 140 {}
T {ramp} 75 135 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=icmp dir=inout}
L 4 100 160 80 160 {}
T {icmp} 75 155 0 1 0.2 0.2 {}
