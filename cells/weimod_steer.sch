v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weimod_steer (written by cells/schematics.py)} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbc}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=x}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=ramp}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=8 W=2.5 nf=1 mult=1 ad=0.725 pd=5.58 as=0.725 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 20 100 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 2 0 {name=l4 sig_type=std_logic lab=vss}
T {long channel for the square law, full diversion near 0.95 V} -60 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MS L=1 W=60 nf=1 mult=1 ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 420 100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 2 0 {name=l8 sig_type=std_logic lab=ramp}
T {I1 cascode, steers I1 - I(M1) to the ramp} 340 145 0 0 0.18 0.18 {}
