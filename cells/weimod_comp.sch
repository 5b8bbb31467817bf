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
T {icmp from the mirror sets the bias leg, and vbt biases both tails and the standing currents.
The preamplifier drives resistor loads, and the second stage folds n4 onto m through MP9 and MP10.
Matched devices are drawn unit by unit: the pair ABBA over BAAB, and the loads interleaved ABAB with a dummy at each end.} -200 -500 0 0 0.25 0.25 {}
T {bias} 0 -360 0 0 0.3 0.3 {}
T {first stage and resistor loads} 560 -360 0 0 0.3 0.3 {}
T {second stage and mirrors} 2100 -360 0 0 0.3 0.3 {}
T {output} 3080 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 760 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -120 -260 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -200 500 2 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -120 -160 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} 3300 200 0 0 {name=p8 lab=out}
N -200 -400 3120 -400 {lab=vdd}
N -200 760 3120 760 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: bias off
in power-down} 30 700 0 0 0.2 0.2 {}
N -200 500 320 500 {lab=ibias}
N 20 500 20 630 {lab=ibias}
N 20 690 20 760 {lab=vss}
N -20 660 -50 660 {lab=pd}
C {devices/lab_pin.sym} -50 660 0 0 {name=l1 sig_type=std_logic lab=pd}
N 20 660 70 660 {lab=vss}
C {devices/lab_pin.sym} 70 660 0 1 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 1 {name=MN1 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/2: takes icmp
(0.89 uA) from
the mirror} 250 700 0 0 0.2 0.2 {}
N 240 500 240 630 {lab=ibias}
N 240 690 240 760 {lab=vss}
N 320 500 320 660 {lab=ibias}
N 280 660 400 660 {lab=ibias}
N 240 660 160 660 {lab=vss}
C {devices/lab_pin.sym} 160 660 0 0 {name=l3 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MN2 L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/2: bias leg,
equal to icmp} 450 700 0 0 0.2 0.2 {}
N 440 -170 440 630 {lab=vbt}
N 440 690 440 760 {lab=vss}
N 440 660 470 660 {lab=vss}
C {devices/lab_pin.sym} 470 660 0 1 {name=l4 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.15: tails off
in power-down} 230 -330 0 0 0.2 0.2 {}
N 220 -400 220 -230 {lab=vdd}
N 220 -170 220 -120 {lab=vbt}
N 220 -120 440 -120 {lab=vbt}
N 180 -200 150 -200 {lab=pdb}
C {devices/lab_pin.sym} 150 -200 0 0 {name=l5 sig_type=std_logic lab=pdb}
N 220 -200 270 -200 {lab=vdd}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l6 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 1 {name=MBT L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4/1: tail bias diode} 450 -300 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 440 -40 3 0 {name=l7 sig_type=std_logic lab=vbt}
N 440 -400 440 -230 {lab=vdd}
N 480 -200 480 -140 {lab=vbt}
N 480 -140 440 -140 {lab=vbt}
N 480 -200 730 -200 {lab=vbt}
N 440 -200 360 -200 {lab=vdd}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MT L=1 W=14 nf=1 mult=1 ad=4.06 pd=28.58 as=4.06 ps=28.58 nrd=0.0207143 nrs=0.0207143 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {14/1: first-stage
tail, 3.1 uA} 780 -300 0 0 0.2 0.2 {}
N 770 -400 770 -230 {lab=vdd}
N 770 -170 770 -80 {lab=tail}
N 770 -200 820 -200 {lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l9 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=MP2A L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2 lvt: MP2, unit 1 of 4,
40 um2 a side for offset.
Well on vdd, so the body
effect lifts tail and the
loads fit under it at ff} 590 -60 0 0 0.2 0.2 {}
N 580 -80 580 -30 {lab=tail}
N 580 30 580 100 {lab=o1b}
N 540 0 510 0 {lab=inm}
C {devices/lab_pin.sym} 510 0 0 0 {name=l10 sig_type=std_logic lab=inm}
N 580 0 610 0 {lab=vdd}
C {devices/lab_pin.sym} 610 0 0 1 {name=l11 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=MP2B L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP2,
unit 2 of 4} 790 40 0 0 0.2 0.2 {}
N 780 -80 780 -30 {lab=tail}
N 780 30 780 100 {lab=o1b}
N 740 0 710 0 {lab=inm}
C {devices/lab_pin.sym} 710 0 0 0 {name=l12 sig_type=std_logic lab=inm}
N 780 0 810 0 {lab=vdd}
C {devices/lab_pin.sym} 810 0 0 1 {name=l13 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP2C L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP2,
unit 3 of 4} 990 40 0 0 0.2 0.2 {}
N 980 -80 980 -30 {lab=tail}
N 980 30 980 100 {lab=o1b}
N 940 0 910 0 {lab=inm}
C {devices/lab_pin.sym} 910 0 0 0 {name=l14 sig_type=std_logic lab=inm}
N 980 0 1010 0 {lab=vdd}
C {devices/lab_pin.sym} 1010 0 0 1 {name=l15 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MP2D L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP2,
unit 4 of 4} 1190 40 0 0 0.2 0.2 {}
N 1180 -80 1180 -30 {lab=tail}
N 1180 30 1180 100 {lab=o1b}
N 1140 0 1110 0 {lab=inm}
C {devices/lab_pin.sym} 1110 0 0 0 {name=l16 sig_type=std_logic lab=inm}
N 1180 0 1210 0 {lab=vdd}
C {devices/lab_pin.sym} 1210 0 0 1 {name=l17 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 1 {name=MP1A L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {5/2 lvt: MP1,
unit 1 of 4} 1390 40 0 0 0.2 0.2 {}
N 1380 -80 1380 -30 {lab=tail}
N 1380 30 1380 100 {lab=o1}
N 1420 0 1450 0 {lab=inp}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l18 sig_type=std_logic lab=inp}
N 1380 0 1350 0 {lab=vdd}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l19 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 1 {name=MP1B L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1,
unit 2 of 4} 1590 40 0 0 0.2 0.2 {}
N 1580 -80 1580 -30 {lab=tail}
N 1580 30 1580 100 {lab=o1}
N 1620 0 1650 0 {lab=inp}
C {devices/lab_pin.sym} 1650 0 0 1 {name=l20 sig_type=std_logic lab=inp}
N 1580 0 1550 0 {lab=vdd}
C {devices/lab_pin.sym} 1550 0 0 0 {name=l21 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 1 {name=MP1C L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1,
unit 3 of 4} 1790 40 0 0 0.2 0.2 {}
N 1780 -80 1780 -30 {lab=tail}
N 1780 30 1780 100 {lab=o1}
N 1820 0 1850 0 {lab=inp}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l22 sig_type=std_logic lab=inp}
N 1780 0 1750 0 {lab=vdd}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l23 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 1 {name=MP1D L=2 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MP1,
unit 4 of 4} 1990 40 0 0 0.2 0.2 {}
N 1980 -80 1980 -30 {lab=tail}
N 1980 30 1980 100 {lab=o1}
N 2020 0 2050 0 {lab=inp}
C {devices/lab_pin.sym} 2050 0 0 1 {name=l24 sig_type=std_logic lab=inp}
N 1980 0 1950 0 {lab=vdd}
C {devices/lab_pin.sym} 1950 0 0 0 {name=l25 sig_type=std_logic lab=vdd}

N 580 -80 1980 -80 {lab=tail}
C {devices/lab_wire.sym} 1280 -80 0 0 {name=l26 sig_type=std_logic lab=tail}
N 580 100 1180 100 {lab=o1b}
C {devices/lab_wire.sym} 1060 100 0 0 {name=l27 sig_type=std_logic lab=o1b}
N 1380 100 2150 100 {lab=o1}
C {devices/lab_wire.sym} 2060 100 0 0 {name=l28 sig_type=std_logic lab=o1}

T {XR2A..H: load of o1b,
eight 0.35 x 25 um units
in series, 224 kOhm.
The whole tail current
drops less than the tail's
headroom, so the pair stays
saturated along the ramp,
gain about 3} 900 140 0 0 0.2 0.2 {}
N 880 100 880 130 {lab=o1b}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 160 0 0 {name=R2A L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 190 880 200 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 230 0 0 {name=R2B L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 260 880 270 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 300 0 0 {name=R2C L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 330 880 340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 370 0 0 {name=R2D L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 400 880 410 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 440 0 0 {name=R2E L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 470 880 480 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 510 0 0 {name=R2F L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 540 880 550 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 580 0 0 {name=R2G L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 610 880 620 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 650 0 0 {name=R2H L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 680 880 760 {lab=vss}
N 840 160 840 760 {lab=vss}
N 860 160 840 160 {lab=vss}
N 860 230 840 230 {lab=vss}
N 860 300 840 300 {lab=vss}
N 860 370 840 370 {lab=vss}
N 860 440 840 440 {lab=vss}
N 860 510 840 510 {lab=vss}
N 860 580 840 580 {lab=vss}
N 860 650 840 650 {lab=vss}

T {XR1A..H: load of o1,
as XR2} 1700 140 0 0 0.2 0.2 {}
N 1680 100 1680 130 {lab=o1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 160 0 0 {name=R1A L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 190 1680 200 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 230 0 0 {name=R1B L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 260 1680 270 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 300 0 0 {name=R1C L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 330 1680 340 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 370 0 0 {name=R1D L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 400 1680 410 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 440 0 0 {name=R1E L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 470 1680 480 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 510 0 0 {name=R1F L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 540 1680 550 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 580 0 0 {name=R1G L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 610 1680 620 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 650 0 0 {name=R1H L=25 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 680 1680 760 {lab=vss}
N 1640 160 1640 760 {lab=vss}
N 1660 160 1640 160 {lab=vss}
N 1660 230 1640 230 {lab=vss}
N 1660 300 1640 300 {lab=vss}
N 1660 370 1640 370 {lab=vss}
N 1660 440 1640 440 {lab=vss}
N 1660 510 1640 510 {lab=vss}
N 1660 580 1640 580 {lab=vss}
N 1660 650 1640 650 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2380 -200 0 0 {name=MT2 L=1 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10/1: second-stage
tail, 2.2 uA} 2410 -300 0 0 0.2 0.2 {}
N 2400 -400 2400 -230 {lab=vdd}
N 2400 -170 2400 -100 {lab=tail2}
N 2360 -200 2330 -200 {lab=vbt}
C {devices/lab_pin.sym} 2330 -200 0 0 {name=l29 sig_type=std_logic lab=vbt}
N 2400 -200 2450 -200 {lab=vdd}
C {devices/lab_pin.sym} 2450 -200 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 2220 -100 2520 -100 {lab=tail2}
C {devices/lab_wire.sym} 2300 -100 0 0 {name=l31 sig_type=std_logic lab=tail2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MP30 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2/1 lvt: second-stage
pair on o1 and o1b
(0 to 0.45 V)} 2240 -60 0 0 0.2 0.2 {}
N 2150 0 2150 100 {lab=o1}
N 2150 0 2180 0 {lab=o1}
N 2220 -100 2220 -30 {lab=tail2}
N 2220 0 2250 0 {lab=tail2}
C {devices/lab_pin.sym} 2250 0 0 1 {name=l32 sig_type=std_logic lab=tail2}
N 2220 30 2220 630 {lab=n3}
C {devices/lab_wire.sym} 2220 420 3 0 {name=l33 sig_type=std_logic lab=n3}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 0 0 1 {name=MP40 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2520 -100 2520 -30 {lab=tail2}
N 2520 0 2490 0 {lab=tail2}
C {devices/lab_pin.sym} 2490 0 0 0 {name=l34 sig_type=std_logic lab=tail2}
N 2560 0 2590 0 {lab=o1b}
C {devices/lab_pin.sym} 2590 0 0 1 {name=l35 sig_type=std_logic lab=o1b}
N 2520 30 2520 630 {lab=n4}
C {devices/lab_wire.sym} 2520 420 3 0 {name=l36 sig_type=std_logic lab=n4}

C {sky130_fd_pr/pfet_01v8.sym} 2120 250 0 0 {name=MS3 L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/2: 0.1 uA standing,
so the mirrors never
start from off} 2030 300 0 0 0.2 0.2 {}
N 2140 220 2140 190 {lab=vdd}
C {devices/lab_pin.sym} 2140 190 3 0 {name=l37 sig_type=std_logic lab=vdd}
N 2140 280 2220 280 {lab=n3}
N 2100 250 2070 250 {lab=vbt}
C {devices/lab_pin.sym} 2070 250 0 0 {name=l38 sig_type=std_logic lab=vbt}
N 2140 250 2170 250 {lab=vdd}
C {devices/lab_pin.sym} 2170 250 0 1 {name=l39 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2600 250 0 1 {name=MS4 L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/2: as MS3} 2590 300 0 0 0.2 0.2 {}
N 2580 220 2580 190 {lab=vdd}
C {devices/lab_pin.sym} 2580 190 3 0 {name=l40 sig_type=std_logic lab=vdd}
N 2580 280 2520 280 {lab=n4}
N 2620 250 2650 250 {lab=vbt}
C {devices/lab_pin.sym} 2650 250 0 1 {name=l41 sig_type=std_logic lab=vbt}
N 2580 250 2550 250 {lab=vdd}
C {devices/lab_pin.sym} 2550 250 0 0 {name=l42 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 660 0 1 {name=MN5 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/1.5 lvt: diode load,
lvt for headroom
under tail2} 2100 700 0 0 0.2 0.2 {}
N 2220 690 2220 760 {lab=vss}
N 2260 660 2260 600 {lab=n3}
N 2260 600 2220 600 {lab=n3}
N 2260 660 2300 660 {lab=n3}
N 2220 660 2190 660 {lab=vss}
C {devices/lab_pin.sym} 2190 660 0 0 {name=l43 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2320 660 0 0 {name=MN7 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/1.5 lvt: 1:1
mirror of MN5} 2350 700 0 0 0.2 0.2 {}
N 2340 690 2340 760 {lab=vss}
N 2340 630 2340 560 {lab=m}
C {devices/lab_pin.sym} 2340 560 3 1 {name=l44 sig_type=std_logic lab=m}
N 2340 660 2370 660 {lab=vss}
C {devices/lab_pin.sym} 2370 660 0 1 {name=l45 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 660 0 1 {name=MN6 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/1.5 lvt:
diode load} 2420 700 0 0 0.2 0.2 {}
N 2520 690 2520 760 {lab=vss}
N 2560 660 2560 600 {lab=n4}
N 2560 600 2520 600 {lab=n4}
N 2560 660 2700 660 {lab=n4}
N 2520 660 2490 660 {lab=vss}
C {devices/lab_pin.sym} 2490 660 0 0 {name=l46 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 660 0 0 {name=MN8 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {1/1.5 lvt: 1:1
mirror of MN6} 2750 700 0 0 0.2 0.2 {}
N 2740 690 2740 760 {lab=vss}
N 2740 660 2770 660 {lab=vss}
C {devices/lab_pin.sym} 2770 660 0 1 {name=l47 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MPN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.15: holds n5
at vdd in power-down} 2540 -300 0 0 0.2 0.2 {}
N 2620 -400 2620 -230 {lab=vdd}
N 2620 -170 2620 -120 {lab=n5}
N 2620 -120 2740 -120 {lab=n5}
N 2580 -200 2550 -200 {lab=pdb}
C {devices/lab_pin.sym} 2550 -200 0 0 {name=l48 sig_type=std_logic lab=pdb}
N 2620 -200 2650 -200 {lab=vdd}
C {devices/lab_pin.sym} 2650 -200 0 1 {name=l49 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2760 -200 0 1 {name=MP9 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/1.5: MP9 and MP10
fold n4's current onto m,
which falls when the ramp
crosses vref} 2760 -120 0 0 0.2 0.2 {}
N 2740 -400 2740 -230 {lab=vdd}
N 2740 -170 2740 630 {lab=n5}
C {devices/lab_wire.sym} 2740 420 3 0 {name=l50 sig_type=std_logic lab=n5}
N 2780 -200 2780 -140 {lab=n5}
N 2780 -140 2740 -140 {lab=n5}
N 2780 -200 2820 -200 {lab=n5}
N 2740 -200 2710 -200 {lab=vdd}
C {devices/lab_pin.sym} 2710 -200 0 0 {name=l51 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2840 -200 0 0 {name=MP10 L=1.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2860 -400 2860 -230 {lab=vdd}
N 2860 -170 2860 200 {lab=m}
C {devices/lab_wire.sym} 2860 120 3 0 {name=l52 sig_type=std_logic lab=m}
N 2860 -200 2890 -200 {lab=vdd}
C {devices/lab_pin.sym} 2890 -200 0 1 {name=l53 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MPM L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.15: holds m
at vdd in power-down} 2960 -300 0 0 0.2 0.2 {}
N 3020 -400 3020 -230 {lab=vdd}
N 3020 -170 3020 -120 {lab=m}
N 3020 -120 2860 -120 {lab=m}
N 2980 -200 2950 -200 {lab=pdb}
C {devices/lab_pin.sym} 2950 -200 0 0 {name=l54 sig_type=std_logic lab=pdb}
N 3020 -200 3050 -200 {lab=vdd}
C {devices/lab_pin.sym} 3050 -200 0 1 {name=l55 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3100 100 0 0 {name=MPO L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: output pull-up,
off in power-down,
hvt for leakage} 3140 20 0 0 0.2 0.2 {}
N 3120 -400 3120 70 {lab=vdd}
N 3120 130 3120 270 {lab=out}
N 3120 200 3300 200 {lab=out}
N 3080 100 3080 300 {lab=m}
N 2860 200 3080 200 {lab=m}
N 3120 100 3150 100 {lab=vdd}
C {devices/lab_pin.sym} 3150 100 0 1 {name=l56 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: output pull-down,
holds out low
in power-down} 3140 340 0 0 0.2 0.2 {}
N 3120 330 3120 760 {lab=vss}
N 3120 300 3150 300 {lab=vss}
C {devices/lab_pin.sym} 3150 300 0 1 {name=l57 sig_type=std_logic lab=vss}
