v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_steer.sch   Steering device and I1 cascode
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {weimod_steer   steering device and I1 cascode} -100 -320 0 0 0.5 0.5 {}
T {I1 enters at x. M1 (two units) takes I(M1) to vss and MS passes the rest to the ramp.} -100 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 -180 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 200 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} 680 -60 0 0 {name=p4 lab=vbc}
C {devices/iopin.sym} -100 -120 2 0 {name=p5 lab=x}
C {devices/iopin.sym} 680 60 0 0 {name=p6 lab=ramp}
N -100 -120 400 -120 {lab=x}
N -100 200 120 200 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M1A L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/8: M1, one of two units, long channel
for the square law, W centres the span} 140 110 0 0 0.2 0.2 {}
N 0 40 80 40 {lab=vctrl}
N 120 -120 120 10 {lab=x}
N 120 70 120 200 {lab=vss}
N 120 40 170 40 {lab=vss}
C {devices/lab_pin.sym} 170 40 0 1 {name=l1 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M1B L=8 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/8: M1, second unit} 300 110 0 0 0.2 0.2 {}
N 200 40 240 40 {lab=vctrl}
C {devices/lab_pin.sym} 200 40 0 0 {name=l3 sig_type=std_logic lab=vctrl}
N 280 -120 280 10 {lab=x}
N 280 70 280 200 {lab=vss}
N 120 200 280 200 {lab=vss}
N 280 40 330 40 {lab=vss}
C {devices/lab_pin.sym} 330 40 0 1 {name=l4 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 1 {name=MS L=1 W=60 nf=1 mult=1 ad=17.4 pd=120.58 as=17.4 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {60/1: I1 cascode, 30 units of 2/1,
steers I1 - I(M1) to the ramp} 460 -30 0 0 0.2 0.2 {}
N 400 -120 400 -90 {lab=x}
N 440 -60 680 -60 {lab=vbc}
N 400 -30 400 60 {lab=ramp}
N 400 60 680 60 {lab=ramp}
N 400 -60 320 -60 {lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l2 sig_type=std_logic lab=vdd}
