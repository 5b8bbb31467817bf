v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_comp.sch   Ramp comparator
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {weimod_comp   ramp comparator} -200 -560 0 0 0.5 0.5 {}
T {icmp from the mirror sets the bias leg. The tail and the second stage load mirror MBT.} -200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -120 -260 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -200 100 2 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -120 -160 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} 1560 -20 0 0 {name=p8 lab=out}
N -200 -400 1440 -400 {lab=vdd}
N -200 300 1440 300 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: bias off
in power-down} 30 240 0 0 0.2 0.2 {}
N 20 100 20 170 {lab=ibias}
N 20 230 20 300 {lab=vss}
N -20 200 -50 200 {lab=pd}
C {devices/lab_pin.sym} -50 200 0 0 {name=l1 sig_type=std_logic lab=pd}
N 20 200 70 200 {lab=vss}
C {devices/lab_pin.sym} 70 200 0 1 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 260 200 0 1 {name=MN1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/2: takes icmp
from the mirror} 250 240 0 0 0.2 0.2 {}
N -200 100 320 100 {lab=ibias}
N 240 100 240 170 {lab=ibias}
N 240 230 240 300 {lab=vss}
N 320 100 320 200 {lab=ibias}
N 280 200 400 200 {lab=ibias}
N 240 200 160 200 {lab=vss}
C {devices/lab_pin.sym} 160 200 0 0 {name=l3 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=MN2 L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2: bias leg,
twice icmp} 450 240 0 0 0.2 0.2 {}
N 440 -170 440 170 {lab=vbt}
N 440 230 440 300 {lab=vss}
N 440 200 470 200 {lab=vss}
C {devices/lab_pin.sym} 470 200 0 1 {name=l4 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.15: tail off
in power-down} 230 -330 0 0 0.2 0.2 {}
N 220 -400 220 -230 {lab=vdd}
N 220 -170 220 -120 {lab=vbt}
N 220 -120 440 -120 {lab=vbt}
N 180 -200 150 -200 {lab=pdb}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l5 sig_type=std_logic lab=pdb}
N 220 -200 270 -200 {lab=vdd}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 1 {name=MBT L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4/1: tail bias diode,
low Vdsat} 450 -330 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 440 -40 3 0 {name=l7 sig_type=std_logic lab=vbt}
N 440 -400 440 -230 {lab=vdd}
N 480 -200 480 -140 {lab=vbt}
N 480 -140 440 -140 {lab=vbt}
N 480 -200 730 -200 {lab=vbt}
N 440 -200 360 -200 {lab=vdd}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MT L=1 W=24 nf=1 mult=1 ad=6.96 pd=48.58 as=6.96 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {24/1: wide tail, six times
the leg, 10.7 uA for speed} 780 -330 0 0 0.2 0.2 {}
N 770 -400 770 -230 {lab=vdd}
N 770 -170 770 -80 {lab=tail}
N 770 -200 820 -200 {lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 640 -80 900 -80 {lab=tail}
C {devices/lab_wire.sym} 720 -80 0 0 {name=l10 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 0 0 0 {name=MP2 L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/2: lvt for headroom at 0.5 V,
40 um2 for 3 mV offset sigma} 650 40 0 0 0.2 0.2 {}
N 640 -80 640 -30 {lab=tail}
N 600 0 570 0 {lab=inm}
C {devices/lab_pin.sym} 570 0 0 0 {name=l11 sig_type=std_logic lab=inm}
N 640 0 670 0 {lab=tail}
C {devices/lab_pin.sym} 670 0 0 1 {name=l12 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 0 0 1 {name=MP1 L=2 W=20 nf=1 mult=1 ad=5.8 pd=40.58 as=5.8 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {20/2: lvt for headroom at 0.5 V,
40 um2 for 3 mV offset sigma} 910 30 0 0 0.2 0.2 {}
N 900 -80 900 -30 {lab=tail}
N 940 0 970 0 {lab=inp}
C {devices/lab_pin.sym} 970 0 0 1 {name=l13 sig_type=std_logic lab=inp}
N 900 0 820 0 {lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=tail}

C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 1 {name=MN3 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/2: load diode, L = 2 keeps
its share of the offset low} 650 240 0 0 0.2 0.2 {}
N 640 30 640 170 {lab=o1b}
C {devices/lab_wire.sym} 640 80 3 0 {name=l15 sig_type=std_logic lab=o1b}
N 640 230 640 300 {lab=vss}
N 640 120 720 120 {lab=o1b}
N 720 120 720 200 {lab=o1b}
N 680 200 860 200 {lab=o1b}
N 640 200 570 200 {lab=vss}
C {devices/lab_pin.sym} 570 200 0 0 {name=l16 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN4 L=2 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/2: mirror load} 910 240 0 0 0.2 0.2 {}
N 900 30 900 170 {lab=o1}
N 900 230 900 300 {lab=vss}
N 900 200 950 200 {lab=vss}
C {devices/lab_pin.sym} 950 200 0 1 {name=l17 sig_type=std_logic lab=vss}

N 900 100 1100 100 {lab=o1}
C {devices/lab_wire.sym} 1020 100 0 0 {name=l18 sig_type=std_logic lab=o1}

C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/1: second stage,
short for a fast o1} 1150 180 0 0 0.2 0.2 {}
N 1140 -170 1140 70 {lab=out}
N 1140 130 1140 300 {lab=vss}
N 1140 100 1190 100 {lab=vss}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l19 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=MP6 L=1 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16/1: second stage load,
two thirds of the tail} 1150 -330 0 0 0.2 0.2 {}
N 1140 -400 1140 -230 {lab=vdd}
N 1100 -200 1070 -200 {lab=vbt}
C {devices/lab_pin.sym} 1070 -200 0 0 {name=l20 sig_type=std_logic lab=vbt}
N 1140 -200 1190 -200 {lab=vdd}
C {devices/lab_pin.sym} 1190 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1140 -20 1560 -20 {lab=out}

C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: holds out
low in power-down} 1430 180 0 0 0.2 0.2 {}
N 1420 -20 1420 70 {lab=out}
N 1420 130 1420 300 {lab=vss}
N 1380 100 1350 100 {lab=pd}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l22 sig_type=std_logic lab=pd}
N 1420 100 1470 100 {lab=vss}
C {devices/lab_pin.sym} 1470 100 0 1 {name=l23 sig_type=std_logic lab=vss}
