v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {weimod_comp (written by cells/schematics.py)} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 100 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 130 2 0 {name=l4 sig_type=std_logic lab=vss}
T {takes icmp from the mirror} -60 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l5 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 420 100 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {bias leg, twice icmp} 340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=MBT L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 820 100 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l12 sig_type=std_logic lab=vbt}
T {tail bias diode, low Vdsat} 740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MT L=1 W=12 nf=1 mult=1 ad=3.48 pd=24.58 as=3.48 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l16 sig_type=std_logic lab=tail}
T {wide tail, three times the leg} 1140 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=MP1 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1620 100 2 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l20 sig_type=std_logic lab=o1}
T {lvt pair for headroom at 0.5 V} 1540 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MP2 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 2 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l22 sig_type=std_logic lab=inm}
C {devices/lab_pin.sym} 2020 100 2 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l24 sig_type=std_logic lab=o1b}
T {lvt pair for headroom at 0.5 V} 1940 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 2 0 {name=l25 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l26 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2420 100 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 130 2 0 {name=l28 sig_type=std_logic lab=vss}
T {mirror load diode} 2340 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 2 0 {name=l29 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l30 sig_type=std_logic lab=o1b}
C {devices/lab_pin.sym} 2820 100 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 130 2 0 {name=l32 sig_type=std_logic lab=vss}
T {mirror load} 2740 145 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 310 2 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 340 0 0 {name=l34 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 20 340 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 370 2 0 {name=l36 sig_type=std_logic lab=vss}
T {second stage, density of MN4 at 1.3 x} -60 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 340 0 0 {name=MP6 L=1 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 310 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 340 0 0 {name=l38 sig_type=std_logic lab=vbt}
C {devices/lab_pin.sym} 420 340 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 370 2 0 {name=l40 sig_type=std_logic lab=out}
T {second stage load, tail current} 340 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 340 0 0 {name=MPD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 310 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 340 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 340 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 370 2 0 {name=l44 sig_type=std_logic lab=vbt}
T {tail off in power-down} 740 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 310 2 0 {name=l45 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 340 0 0 {name=l46 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 340 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l48 sig_type=std_logic lab=vss}
T {bias off in power-down} 1140 385 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 340 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 2 0 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 340 0 0 {name=l50 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 340 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l52 sig_type=std_logic lab=vss}
T {holds out low in power-down} 1540 385 0 0 0.18 0.18 {}
