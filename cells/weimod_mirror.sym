v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_mirror.sym   Unit mirror and cascode bias symbol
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
L 4 -60 120 60 120 {}
L 4 -60 -40 -60 120 {}
L 4 60 -40 60 120 {}
T {@name} -60 -75 0 0 0.25 0.25 {}
T {@symname} -60 145 0 0 0.25 0.25 {}

B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 0 -35 0 0 0.2 0.2 {hcenter=true}

B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {vss} 0 102 0 0 0.2 0.2 {hcenter=true}

B 5 -82.5 -2.5 -77.5 2.5 {name=ibias dir=inout}
L 4 -80 0 -60 0 {}
T {ibias} -55 -6 0 0 0.2 0.2 {}

B 5 -82.5 77.5 -77.5 82.5 {name=pd dir=in}
L 4 -80 80 -60 80 {}
T {pd} -55 74 0 0 0.2 0.2 {}

B 5 77.5 97.5 82.5 102.5 {name=pdb dir=out}
L 4 60 100 80 100 {}
T {pdb} 55 94 0 1 0.2 0.2 {}

B 5 77.5 -2.5 82.5 2.5 {name=vbp dir=inout}
L 4 60 0 80 0 {}
T {vbp} 55 -6 0 1 0.2 0.2 {}

B 5 77.5 17.5 82.5 22.5 {name=vbc dir=inout}
L 4 60 20 80 20 {}
T {vbc} 55 14 0 1 0.2 0.2 {}

B 5 77.5 37.5 82.5 42.5 {name=x dir=inout}
L 4 60 40 80 40 {}
T {x} 55 34 0 1 0.2 0.2 {}

B 5 77.5 57.5 82.5 62.5 {name=ramp dir=inout}
L 4 60 60 80 60 {}
T {ramp} 55 54 0 1 0.2 0.2 {}

B 5 77.5 77.5 82.5 82.5 {name=icmp dir=inout}
L 4 60 80 80 80 {}
T {icmp} 55 74 0 1 0.2 0.2 {}
