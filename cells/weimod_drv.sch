v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_drv.sch   Trip driver, two inverters
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {weimod_drv   trip driver, two inverters} -100 -320 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 -200 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 200 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 700 0 0 0 {name=p4 lab=out}
N -100 -200 700 -200 {lab=vdd}
N -100 200 700 200 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -60 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: first inverter, light load
on the comparator, on in power-down} 140 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: first inverter} 140 110 0 0 0.2 0.2 {}
N 0 0 80 0 {lab=in}
N 80 -60 80 60 {lab=in}
N 120 -200 120 -90 {lab=vdd}
N 120 90 120 200 {lab=vss}
N 120 -30 120 30 {lab=mid}
N 120 -60 170 -60 {lab=vdd}
C {devices/lab_pin.sym} 170 -60 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 120 60 170 60 {lab=vss}
C {devices/lab_pin.sym} 170 60 0 1 {name=l2 sig_type=std_logic lab=vss}

N 120 0 480 0 {lab=mid}
C {devices/lab_wire.sym} 300 0 0 0 {name=l3 sig_type=std_logic lab=mid}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -60 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {2/0.15 hvt: drives a cell input and 20 fF,
off in power-down, hvt for leakage} 540 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: second inverter} 540 110 0 0 0.2 0.2 {}
N 480 -60 480 60 {lab=mid}
N 520 -200 520 -90 {lab=vdd}
N 520 90 520 200 {lab=vss}
N 520 -30 520 30 {lab=out}
N 520 -60 570 -60 {lab=vdd}
C {devices/lab_pin.sym} 570 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 520 60 570 60 {lab=vss}
C {devices/lab_pin.sym} 570 60 0 1 {name=l5 sig_type=std_logic lab=vss}
N 520 0 700 0 {lab=out}
