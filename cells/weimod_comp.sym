v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_comp.sym   Ramp comparator symbol
* -----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 100 60 100 {}
L 4 -60 -40 -60 100 {}
L 4 60 -40 60 100 {}
T {@name} -60 -75 0 0 0.25 0.25 {}
T {@symname} -60 125 0 0 0.25 0.25 {}

B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}

B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 0 82 0 0 0.2 0.2 {hcenter=true}

B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.2 0.2 {}

B 5 -82.5 17.5 -77.5 22.5 {name=inm dir=in}
L 4 -80 20 -60 20 {}
T {inm} -55 14 0 0 0.2 0.2 {}

B 5 -82.5 77.5 -77.5 82.5 {name=ibias dir=inout}
L 4 -80 80 -60 80 {}
T {ibias} -55 74 0 0 0.2 0.2 {}

B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
L 4 -80 40 -60 40 {}
T {pd} -55 34 0 0 0.2 0.2 {}

B 5 -82.5 57.5 -77.5 62.5 {name=pdb dir=in}
L 4 -80 60 -60 60 {}
T {pdb} -55 54 0 0 0.2 0.2 {}

B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 60 0 80 0 {}
T {out} 55 -6 0 1 0.2 0.2 {}
