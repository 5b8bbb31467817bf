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
T {icmp from the mirror sets the bias leg. The tail and the second stage load mirror MBT.
The pair and its load are split into equal units, as drawn in common centroid (pair ABBA over BAAB, load ABBA).} -200 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -120 -260 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -200 100 2 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -120 -160 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} 2560 -20 0 0 {name=p8 lab=out}
N -200 -400 2440 -400 {lab=vdd}
N -200 300 2440 300 {lab=vss}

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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MP2A L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP2, unit 1 of 4,
lvt for headroom,
40 um2 in all for
3 mV offset sigma} 590 40 0 0 0.2 0.2 {}
N 580 -80 580 -30 {lab=tail}
N 580 30 580 100 {lab=o1b}
N 540 0 510 0 {lab=inm}
C {devices/lab_pin.sym} 510 0 0 0 {name=l24 sig_type=std_logic lab=inm}
N 580 0 610 0 {lab=tail}
C {devices/lab_pin.sym} 610 0 0 1 {name=l25 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MP2B L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP2,
unit 2 of 4} 790 40 0 0 0.2 0.2 {}
N 780 -80 780 -30 {lab=tail}
N 780 30 780 100 {lab=o1b}
N 740 0 710 0 {lab=inm}
C {devices/lab_pin.sym} 710 0 0 0 {name=l26 sig_type=std_logic lab=inm}
N 780 0 810 0 {lab=tail}
C {devices/lab_pin.sym} 810 0 0 1 {name=l27 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP2C L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP2,
unit 3 of 4} 990 40 0 0 0.2 0.2 {}
N 980 -80 980 -30 {lab=tail}
N 980 30 980 100 {lab=o1b}
N 940 0 910 0 {lab=inm}
C {devices/lab_pin.sym} 910 0 0 0 {name=l28 sig_type=std_logic lab=inm}
N 980 0 1010 0 {lab=tail}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l29 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MP2D L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP2,
unit 4 of 4} 1190 40 0 0 0.2 0.2 {}
N 1180 -80 1180 -30 {lab=tail}
N 1180 30 1180 100 {lab=o1b}
N 1140 0 1110 0 {lab=inm}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l30 sig_type=std_logic lab=inm}
N 1180 0 1210 0 {lab=tail}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l31 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 1 {name=MP1A L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP1, unit 1 of 4,
lvt for headroom,
40 um2 in all for
3 mV offset sigma} 1390 40 0 0 0.2 0.2 {}
N 1380 -80 1380 -30 {lab=tail}
N 1380 30 1380 100 {lab=o1}
N 1420 0 1450 0 {lab=inp}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l32 sig_type=std_logic lab=inp}
N 1380 0 1350 0 {lab=tail}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l33 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 1 {name=MP1B L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP1,
unit 2 of 4} 1590 40 0 0 0.2 0.2 {}
N 1580 -80 1580 -30 {lab=tail}
N 1580 30 1580 100 {lab=o1}
N 1620 0 1650 0 {lab=inp}
C {devices/lab_pin.sym} 1650 0 0 1 {name=l34 sig_type=std_logic lab=inp}
N 1580 0 1550 0 {lab=tail}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l35 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 1 {name=MP1C L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP1,
unit 3 of 4} 1790 40 0 0 0.2 0.2 {}
N 1780 -80 1780 -30 {lab=tail}
N 1780 30 1780 100 {lab=o1}
N 1820 0 1850 0 {lab=inp}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l36 sig_type=std_logic lab=inp}
N 1780 0 1750 0 {lab=tail}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l37 sig_type=std_logic lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 1 {name=MP1D L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2: MP1,
unit 4 of 4} 1990 40 0 0 0.2 0.2 {}
N 1980 -80 1980 -30 {lab=tail}
N 1980 30 1980 100 {lab=o1}
N 2020 0 2050 0 {lab=inp}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l38 sig_type=std_logic lab=inp}
N 1980 0 1950 0 {lab=tail}
C {devices/lab_pin.sym} 1950 0 0 0 {name=l39 sig_type=std_logic lab=tail}

N 580 -80 1980 -80 {lab=tail}
C {devices/lab_wire.sym} 1280 -80 0 0 {name=l10 sig_type=std_logic lab=tail}
N 580 100 1180 100 {lab=o1b}
C {devices/lab_wire.sym} 880 100 0 0 {name=l15 sig_type=std_logic lab=o1b}
N 1380 100 2100 100 {lab=o1}
C {devices/lab_wire.sym} 2060 100 0 0 {name=l18 sig_type=std_logic lab=o1}

C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 1 {name=MN3A L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2: MN3 load diode,
unit 1 of 2, L = 2
keeps its share of
the offset low} 750 240 0 0 0.2 0.2 {}
N 740 170 740 100 {lab=o1b}
N 740 230 740 300 {lab=vss}
N 780 200 810 200 {lab=o1b}
C {devices/lab_pin.sym} 810 200 0 1 {name=l40 sig_type=std_logic lab=o1b}
N 740 200 710 200 {lab=vss}
C {devices/lab_pin.sym} 710 200 0 0 {name=l41 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 1 {name=MN3B L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2: MN3,
unit 2 of 2} 950 240 0 0 0.2 0.2 {}
N 940 170 940 100 {lab=o1b}
N 940 230 940 300 {lab=vss}
N 980 200 1010 200 {lab=o1b}
C {devices/lab_pin.sym} 1010 200 0 1 {name=l42 sig_type=std_logic lab=o1b}
N 940 200 910 200 {lab=vss}
C {devices/lab_pin.sym} 910 200 0 0 {name=l43 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN4A L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2: MN4 mirror
load, unit 1 of 2} 1630 240 0 0 0.2 0.2 {}
N 1620 170 1620 100 {lab=o1}
N 1620 230 1620 300 {lab=vss}
N 1580 200 1550 200 {lab=o1b}
C {devices/lab_pin.sym} 1550 200 0 0 {name=l44 sig_type=std_logic lab=o1b}
N 1620 200 1650 200 {lab=vss}
C {devices/lab_pin.sym} 1650 200 0 1 {name=l45 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN4B L=2 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/2: MN4,
unit 2 of 2} 1830 240 0 0 0.2 0.2 {}
N 1820 170 1820 100 {lab=o1}
N 1820 230 1820 300 {lab=vss}
N 1780 200 1750 200 {lab=o1b}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l46 sig_type=std_logic lab=o1b}
N 1820 200 1850 200 {lab=vss}
C {devices/lab_pin.sym} 1850 200 0 1 {name=l47 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2120 100 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4/1: second stage,
short for a fast o1} 2150 180 0 0 0.2 0.2 {}
N 2140 -170 2140 70 {lab=out}
N 2140 130 2140 300 {lab=vss}
N 2140 100 2190 100 {lab=vss}
C {devices/lab_pin.sym} 2190 100 0 1 {name=l19 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2120 -200 0 0 {name=MP6 L=1 W=16 nf=1 mult=1 ad=4.64 pd=32.58 as=4.64 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16/1: second stage load,
two thirds of the tail} 2150 -330 0 0 0.2 0.2 {}
N 2140 -400 2140 -230 {lab=vdd}
N 2100 -200 2070 -200 {lab=vbt}
C {devices/lab_pin.sym} 2070 -200 0 0 {name=l20 sig_type=std_logic lab=vbt}
N 2140 -200 2190 -200 {lab=vdd}
C {devices/lab_pin.sym} 2190 -200 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 2140 -20 2560 -20 {lab=out}

C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: holds out
low in power-down} 2430 180 0 0 0.2 0.2 {}
N 2420 -20 2420 70 {lab=out}
N 2420 130 2420 300 {lab=vss}
N 2380 100 2350 100 {lab=pd}
C {devices/lab_pin.sym} 2350 100 0 0 {name=l22 sig_type=std_logic lab=pd}
N 2420 100 2470 100 {lab=vss}
C {devices/lab_pin.sym} 2470 100 0 1 {name=l23 sig_type=std_logic lab=vss}
