v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_tcap.sym   Timing capacitor symbol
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
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
T {@name} -60 -65 0 0 0.25 0.25 {}
T {@symname} -60 65 0 0 0.25 0.25 {}

B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 0 22 0 0 0.2 0.2 {hcenter=true}

B 5 -82.5 -2.5 -77.5 2.5 {name=rst dir=in}
L 4 -80 0 -60 0 {}
T {rst} -55 -6 0 0 0.2 0.2 {}

B 5 77.5 -2.5 82.5 2.5 {name=ramp dir=inout}
L 4 60 0 80 0 {}
T {ramp} 55 -6 0 1 0.2 0.2 {}
