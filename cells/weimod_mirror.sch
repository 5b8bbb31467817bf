v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weimod_mirror (written by cells/schematics.py)} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=pdb}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vbc}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=x}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=ramp}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=icmp}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MR1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 130 2 0 {name=l4 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} -60 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MR2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 130 2 0 {name=l8 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MR3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 100 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l12 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MR4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l16 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 1140 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 100 0 0 {name=MR5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l20 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 1540 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=MR6 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 100 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l24 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 1940 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MR7 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 100 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 130 2 0 {name=l28 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 2340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 100 0 0 {name=MR8 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 100 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 130 2 0 {name=l32 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} 2740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MR9 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 340 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 370 2 0 {name=l36 sig_type=std_logic lab=xr}
T {reference unit, ibias / 9, long L for matching} -60 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MRC L=1 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 310 2 0 {name=l37 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 380 340 0 0 {name=l38 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 420 340 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 370 2 0 {name=l40 sig_type=std_logic lab=vbp}
T {reference cascode at unit density, so xr tracks x} 340 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 340 0 0 {name=MSI L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 2 0 {name=l41 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 340 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 340 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 370 2 0 {name=l44 sig_type=std_logic lab=vbp}
T {opens the ibias path in power-down} 740 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l46 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 340 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l48 sig_type=std_logic lab=vbp}
T {pulls the unit gates to vdd in power-down} 1140 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 340 0 0 {name=MI1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 340 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l52 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1540 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 340 0 0 {name=MI2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 310 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 340 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 370 2 0 {name=l56 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1940 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 340 0 0 {name=MI3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 310 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 340 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 340 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 370 2 0 {name=l60 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2340 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 340 0 0 {name=MI4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 310 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 340 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 340 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 370 2 0 {name=l64 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2740 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=MI5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 580 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 580 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 610 2 0 {name=l68 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} -60 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 580 0 0 {name=MI6 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 550 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 580 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 580 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 610 2 0 {name=l72 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 340 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 580 0 0 {name=MI7 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 550 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 580 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 580 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 610 2 0 {name=l76 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 740 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 580 0 0 {name=MI8 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l78 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 580 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 610 2 0 {name=l80 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1140 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 580 0 0 {name=MI9 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 550 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 580 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 580 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 610 2 0 {name=l84 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1540 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 580 0 0 {name=MI10 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 550 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 580 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 580 2 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 610 2 0 {name=l88 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1940 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 580 0 0 {name=MI11 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 580 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 580 2 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 610 2 0 {name=l92 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2340 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 580 0 0 {name=MI12 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 550 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 580 0 0 {name=l94 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 580 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 610 2 0 {name=l96 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2740 625 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=MI13 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 790 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 820 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 820 2 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 850 2 0 {name=l100 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} -60 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 820 0 0 {name=MI14 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 790 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 820 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 820 2 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 850 2 0 {name=l104 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 340 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 820 0 0 {name=MI15 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 790 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 820 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 820 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 850 2 0 {name=l108 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 740 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 820 0 0 {name=MI16 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l110 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 820 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 850 2 0 {name=l112 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1140 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 820 0 0 {name=MI17 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 790 2 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l114 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 820 2 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 850 2 0 {name=l116 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1540 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 820 0 0 {name=MI18 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 790 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l118 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 820 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 850 2 0 {name=l120 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1940 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 820 0 0 {name=MI19 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 790 2 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 820 0 0 {name=l122 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 820 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 850 2 0 {name=l124 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2340 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 820 0 0 {name=MI20 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 790 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 820 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 820 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 850 2 0 {name=l128 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2740 865 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MI21 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1060 2 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l132 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} -60 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1060 0 0 {name=MI22 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1060 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 1060 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1090 2 0 {name=l136 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 340 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1060 0 0 {name=MI23 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1060 0 0 {name=l138 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1060 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1090 2 0 {name=l140 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 740 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1060 0 0 {name=MI24 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1060 0 0 {name=l142 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1060 2 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1090 2 0 {name=l144 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1140 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1060 0 0 {name=MI25 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1030 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1060 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 1060 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1090 2 0 {name=l148 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1540 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1060 0 0 {name=MI26 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1030 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1060 0 0 {name=l150 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 1060 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1090 2 0 {name=l152 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 1940 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1060 0 0 {name=MI27 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1030 2 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1060 0 0 {name=l154 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2420 1060 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1090 2 0 {name=l156 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2340 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1060 0 0 {name=MI28 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1030 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1060 0 0 {name=l158 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2820 1060 2 0 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1090 2 0 {name=l160 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 2740 1105 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MI29 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l164 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} -60 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MI30 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l166 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 1300 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1330 2 0 {name=l168 sig_type=std_logic lab=x}
T {I1 unit, own instance for matching} 340 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MJ L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l170 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1300 2 0 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1330 2 0 {name=l172 sig_type=std_logic lab=y}
T {I2 unit} 740 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MJC L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 2 0 {name=l173 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l174 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 1300 2 0 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1330 2 0 {name=l176 sig_type=std_logic lab=ramp}
T {I2 cascode at unit density} 1140 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 2 0 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l178 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 1300 2 0 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1330 2 0 {name=l180 sig_type=std_logic lab=nb}
T {vbc leg current, one unit} 1540 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1300 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 2 0 {name=l181 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l182 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 1300 2 0 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1330 2 0 {name=l184 sig_type=std_logic lab=vss}
T {vbc leg mirror, long L} 1940 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 2 0 {name=l185 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l186 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2420 1300 2 0 {name=l187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1330 2 0 {name=l188 sig_type=std_logic lab=vss}
T {vbc leg sink} 2340 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=MB4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 2 0 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=l190 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2820 1300 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 1330 2 0 {name=l192 sig_type=std_logic lab=vbc}
T {vbc diode, Vsg above a cascode's by Vdsat + margin} 2740 1345 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MB5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l193 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l194 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l196 sig_type=std_logic lab=vss}
T {vbc leg off in power-down} -60 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1540 0 0 {name=MB6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1510 2 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1540 0 0 {name=l198 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 1540 2 0 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1570 2 0 {name=l200 sig_type=std_logic lab=vbc}
T {cascodes off in power-down} 340 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1540 0 0 {name=MC1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1510 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1540 0 0 {name=l202 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1540 2 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1570 2 0 {name=l204 sig_type=std_logic lab=icmp}
T {comparator bias, four units} 740 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1540 0 0 {name=MC2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1510 2 0 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l206 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1540 2 0 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1570 2 0 {name=l208 sig_type=std_logic lab=icmp}
T {comparator bias, four units} 1140 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1540 0 0 {name=MC3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1510 2 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l210 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 1540 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1570 2 0 {name=l212 sig_type=std_logic lab=icmp}
T {comparator bias, four units} 1540 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1540 0 0 {name=MC4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1510 2 0 {name=l213 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1540 0 0 {name=l214 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 1540 2 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1570 2 0 {name=l216 sig_type=std_logic lab=icmp}
T {comparator bias, four units} 1940 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1540 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1510 2 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1540 0 0 {name=l218 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2420 1540 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1570 2 0 {name=l220 sig_type=std_logic lab=pdb}
T {pd inverter} 2340 1585 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1540 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1510 2 0 {name=l221 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2780 1540 0 0 {name=l222 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2820 1540 2 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1570 2 0 {name=l224 sig_type=std_logic lab=vss}
T {pd inverter} 2740 1585 0 0 0.18 0.18 {}
