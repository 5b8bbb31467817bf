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
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 100 0 80 0 {}
T {vdd} 75 -5 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 100 20 80 20 {}
T {vss} 75 15 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 4 -100 0 -80 0 {}
T {inp} -75 -5 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inm dir=in}
L 4 -100 20 -80 20 {}
T {inm} -75 15 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ibias dir=inout}
L 4 100 40 80 40 {}
T {ibias} 75 35 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
L 4 -100 40 -80 40 {}
T {pd} -75 35 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=pdb dir=in}
L 4 -100 60 -80 60 {}
T {pdb} -75 55 0 0 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=out dir=out}
L 4 100 60 80 60 {}
T {out} 75 55 0 1 0.2 0.2 {}
