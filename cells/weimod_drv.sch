v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weimod_drv (written by cells/schematics.py)} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 2 0 {name=l4 sig_type=std_logic lab=mid}
T {first inverter, light load on comp} -60 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 100 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {first inverter} 340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 820 100 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l12 sig_type=std_logic lab=out}
T {drives a cell input and 20 fF} 740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l16 sig_type=std_logic lab=vss}
T {second inverter} 1140 145 0 0 0.18 0.18 {}
