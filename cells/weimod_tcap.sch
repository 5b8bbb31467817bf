v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weimod_tcap (written by cells/schematics.py)} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=rst}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=ramp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 70 2 0 {name=l1 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 0 130 2 0 {name=l2 sig_type=std_logic lab=vss}
T {timing plate, 0.5 pF} -60 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 70 2 0 {name=l3 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 400 130 2 0 {name=l4 sig_type=std_logic lab=vss}
T {timing plate, 0.5 pF} 340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=C3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 2 0 {name=l5 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 800 130 2 0 {name=l6 sig_type=std_logic lab=vss}
T {timing plate, 0.5 pF} 740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 100 0 0 {name=C4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 70 2 0 {name=l7 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1200 130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {timing plate, 0.5 pF} 1140 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l9 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l10 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l12 sig_type=std_logic lab=vss}
T {reset, under 1 kOhm so 2 pF clears in 20 ns} 1540 145 0 0 0.18 0.18 {}
