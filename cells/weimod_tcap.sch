v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_tcap.sch   Timing capacitor and reset
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {weimod_tcap   timing capacitor and reset} -100 -300 0 0 0.5 0.5 {}
T {Each plate is (14.8 + 0.15)^2 um^2 at 2 fF/um^2, so 0.45 pF, 1.79 pF in all.
The comparator's 20/2 input device adds about 0.2 pF, so the ramp holds 2 pF.
The top plate (c0) is on ramp.} 280 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -100 180 2 0 {name=p1 lab=vss}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} -100 -120 2 0 {name=p3 lab=ramp}
N -100 -120 1000 -120 {lab=ramp}
N -100 180 1000 180 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.15: reset, under 1 kOhm
so 2 pF clears in 20 ns} 140 -90 0 0 0.2 0.2 {}
N 0 40 80 40 {lab=rst}
N 120 -120 120 10 {lab=ramp}
N 120 70 120 180 {lab=vss}
N 120 40 170 40 {lab=vss}
C {devices/lab_pin.sym} 170 40 0 1 {name=l1 sig_type=std_logic lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 30 0 0 {name=C1 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
T {14.8 x 14.8:
timing plate, one of four} 410 80 0 0 0.2 0.2 {}
N 400 -120 400 0 {lab=ramp}
N 400 60 400 180 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 600 30 0 0 {name=C2 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
T {14.8 x 14.8:
timing plate, one of four} 610 80 0 0 0.2 0.2 {}
N 600 -120 600 0 {lab=ramp}
N 600 60 600 180 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 30 0 0 {name=C3 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
T {14.8 x 14.8:
timing plate, one of four} 810 80 0 0 0.2 0.2 {}
N 800 -120 800 0 {lab=ramp}
N 800 60 800 180 {lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 30 0 0 {name=C4 model=cap_mim_m3_1 W=14.8 L=14.8 MF=1 spiceprefix=X}
T {14.8 x 14.8:
timing plate, one of four} 1010 80 0 0 0.2 0.2 {}
N 1000 -120 1000 0 {lab=ramp}
N 1000 60 1000 180 {lab=vss}
