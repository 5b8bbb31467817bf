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
The preamplifier drives resistor loads. Four copies of n3's current pull m down against a reference
of twice the second-stage tail, so m falls when the ramp crosses vref.
Matched devices are drawn unit by unit: the pair ABBA over BAAB, and the loads interleaved ABAB with a dummy at each end.} -200 -500 0 0 0.25 0.25 {}
T {bias} 0 -360 0 0 0.3 0.3 {}
T {first stage and resistor loads} 560 -360 0 0 0.3 0.3 {}
T {second stage} 2100 -360 0 0 0.3 0.3 {}
T {output stage} 2780 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 760 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -120 -260 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -200 500 2 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -120 -160 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} 4620 200 0 0 {name=p8 lab=out}
N -200 -400 4440 -400 {lab=vdd}
N -200 760 4440 760 {lab=vss}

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

C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MT L=1 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {18/1: first-stage
tail, 4.0 uA} 780 -300 0 0 0.2 0.2 {}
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
eight 0.35 x 20 um units
in series, 180 kOhm.
The whole tail current
drops less than the tail's
headroom, so the pair stays
saturated along the ramp,
gain about 3} 900 140 0 0 0.2 0.2 {}
N 880 100 880 130 {lab=o1b}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 160 0 0 {name=R2A L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 190 880 200 {lab=r21}
C {devices/lab_wire.sym} 880 200 3 0 {name=l201 sig_type=std_logic lab=r21}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 230 0 0 {name=R2B L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 260 880 270 {lab=r22}
C {devices/lab_wire.sym} 880 270 3 0 {name=l202 sig_type=std_logic lab=r22}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 300 0 0 {name=R2C L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 330 880 340 {lab=r23}
C {devices/lab_wire.sym} 880 340 3 0 {name=l203 sig_type=std_logic lab=r23}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 370 0 0 {name=R2D L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 400 880 410 {lab=r24}
C {devices/lab_wire.sym} 880 410 3 0 {name=l204 sig_type=std_logic lab=r24}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 440 0 0 {name=R2E L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 470 880 480 {lab=r25}
C {devices/lab_wire.sym} 880 480 3 0 {name=l205 sig_type=std_logic lab=r25}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 510 0 0 {name=R2F L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 540 880 550 {lab=r26}
C {devices/lab_wire.sym} 880 550 3 0 {name=l206 sig_type=std_logic lab=r26}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 580 0 0 {name=R2G L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 880 610 880 620 {lab=r27}
C {devices/lab_wire.sym} 880 620 3 0 {name=l207 sig_type=std_logic lab=r27}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 650 0 0 {name=R2H L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 160 0 0 {name=R1A L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 190 1680 200 {lab=r11}
C {devices/lab_wire.sym} 1680 200 3 0 {name=l208 sig_type=std_logic lab=r11}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 230 0 0 {name=R1B L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 260 1680 270 {lab=r12}
C {devices/lab_wire.sym} 1680 270 3 0 {name=l209 sig_type=std_logic lab=r12}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 300 0 0 {name=R1C L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 330 1680 340 {lab=r13}
C {devices/lab_wire.sym} 1680 340 3 0 {name=l210 sig_type=std_logic lab=r13}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 370 0 0 {name=R1D L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 400 1680 410 {lab=r14}
C {devices/lab_wire.sym} 1680 410 3 0 {name=l211 sig_type=std_logic lab=r14}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 440 0 0 {name=R1E L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 470 1680 480 {lab=r15}
C {devices/lab_wire.sym} 1680 480 3 0 {name=l212 sig_type=std_logic lab=r15}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 510 0 0 {name=R1F L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 540 1680 550 {lab=r16}
C {devices/lab_wire.sym} 1680 550 3 0 {name=l213 sig_type=std_logic lab=r16}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 580 0 0 {name=R1G L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1680 610 1680 620 {lab=r17}
C {devices/lab_wire.sym} 1680 620 3 0 {name=l214 sig_type=std_logic lab=r17}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 650 0 0 {name=R1H L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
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

C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MT2A L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2320 -400 2320 -230 {lab=vdd}
N 2320 -170 2320 -100 {lab=tail2}
N 2280 -200 2250 -200 {lab=vbt}
C {devices/lab_pin.sym} 2250 -200 0 0 {name=l101 sig_type=std_logic lab=vbt}
N 2320 -200 2350 -200 {lab=vdd}
C {devices/lab_pin.sym} 2350 -200 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {4/1: second-stage tail,
1.8 uA, two units of
the reference unit} 2330 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2460 -200 0 0 {name=MT2B L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2480 -400 2480 -230 {lab=vdd}
N 2480 -170 2480 -100 {lab=tail2}
N 2440 -200 2410 -200 {lab=vbt}
C {devices/lab_pin.sym} 2410 -200 0 0 {name=l103 sig_type=std_logic lab=vbt}
N 2480 -200 2510 -200 {lab=vdd}
C {devices/lab_pin.sym} 2510 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}

N 2220 -100 2520 -100 {lab=tail2}
C {devices/lab_wire.sym} 2400 -100 0 0 {name=l31 sig_type=std_logic lab=tail2}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MP30 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2/1 lvt: second-stage
pair on o1 and o1b
(0 to 0.7 V), well on vdd
to keep it out of triode} 2240 -60 0 0 0.2 0.2 {}
N 2150 0 2150 100 {lab=o1}
N 2150 0 2180 0 {lab=o1}
N 2220 -100 2220 -30 {lab=tail2}
N 2220 0 2250 0 {lab=vdd}
C {devices/lab_pin.sym} 2250 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
N 2220 30 2220 630 {lab=n3}
C {devices/lab_wire.sym} 2220 420 3 0 {name=l33 sig_type=std_logic lab=n3}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 0 0 1 {name=MP40 L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2520 -100 2520 -30 {lab=tail2}
N 2520 0 2490 0 {lab=vdd}
C {devices/lab_pin.sym} 2490 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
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

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 660 0 1 {name=MN5 L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.5/0.75 lvt: diode
load, small so n3
moves fast} 2100 700 0 0 0.2 0.2 {}
N 2220 690 2220 760 {lab=vss}
N 2260 660 2260 600 {lab=n3}
N 2260 600 2220 600 {lab=n3}
N 2220 660 2190 660 {lab=vss}
C {devices/lab_pin.sym} 2190 660 0 0 {name=l43 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 660 0 1 {name=MN6 L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {0.5/0.75 lvt: diode
load, as MN5} 2400 700 0 0 0.2 0.2 {}
N 2520 690 2520 760 {lab=vss}
N 2560 660 2560 600 {lab=n4}
N 2560 600 2520 600 {lab=n4}
N 2520 660 2490 660 {lab=vss}
C {devices/lab_pin.sym} 2490 660 0 0 {name=l46 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=MT3A L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2820 -400 2820 -230 {lab=vdd}
N 2820 -170 2820 -100 {lab=m}
N 2780 -200 2750 -200 {lab=vbt}
C {devices/lab_pin.sym} 2750 -200 0 0 {name=l105 sig_type=std_logic lab=vbt}
N 2820 -200 2850 -200 {lab=vdd}
C {devices/lab_pin.sym} 2850 -200 0 1 {name=l106 sig_type=std_logic lab=vdd}
T {4/1, four units: reference of
twice the second-stage tail,
so m trips at balance} 2830 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2960 -200 0 0 {name=MT3B L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2980 -400 2980 -230 {lab=vdd}
N 2980 -170 2980 -100 {lab=m}
N 2940 -200 2910 -200 {lab=vbt}
C {devices/lab_pin.sym} 2910 -200 0 0 {name=l107 sig_type=std_logic lab=vbt}
N 2980 -200 3010 -200 {lab=vdd}
C {devices/lab_pin.sym} 3010 -200 0 1 {name=l108 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3120 -200 0 0 {name=MT3C L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3140 -400 3140 -230 {lab=vdd}
N 3140 -170 3140 -100 {lab=m}
N 3100 -200 3070 -200 {lab=vbt}
C {devices/lab_pin.sym} 3070 -200 0 0 {name=l109 sig_type=std_logic lab=vbt}
N 3140 -200 3170 -200 {lab=vdd}
C {devices/lab_pin.sym} 3170 -200 0 1 {name=l110 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3280 -200 0 0 {name=MT3D L=1 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3300 -400 3300 -230 {lab=vdd}
N 3300 -170 3300 -100 {lab=m}
N 3260 -200 3230 -200 {lab=vbt}
C {devices/lab_pin.sym} 3230 -200 0 0 {name=l111 sig_type=std_logic lab=vbt}
N 3300 -200 3330 -200 {lab=vdd}
C {devices/lab_pin.sym} 3330 -200 0 1 {name=l112 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3440 -200 0 0 {name=MSRA L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3460 -400 3460 -230 {lab=vdd}
N 3460 -170 3460 -100 {lab=m}
N 3420 -200 3390 -200 {lab=vbt}
C {devices/lab_pin.sym} 3390 -200 0 0 {name=l113 sig_type=std_logic lab=vbt}
N 3460 -200 3490 -200 {lab=vdd}
C {devices/lab_pin.sym} 3490 -200 0 1 {name=l114 sig_type=std_logic lab=vdd}
T {0.5/2: five copies of the
standing current of n3; the
fifth cancels the copies'
DIBL at mid-rail} 3470 -330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MSRB L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -400 3620 -230 {lab=vdd}
N 3620 -170 3620 -100 {lab=m}
N 3580 -200 3550 -200 {lab=vbt}
C {devices/lab_pin.sym} 3550 -200 0 0 {name=l115 sig_type=std_logic lab=vbt}
N 3620 -200 3650 -200 {lab=vdd}
C {devices/lab_pin.sym} 3650 -200 0 1 {name=l116 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3760 -200 0 0 {name=MSRC L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3780 -400 3780 -230 {lab=vdd}
N 3780 -170 3780 -100 {lab=m}
N 3740 -200 3710 -200 {lab=vbt}
C {devices/lab_pin.sym} 3710 -200 0 0 {name=l117 sig_type=std_logic lab=vbt}
N 3780 -200 3810 -200 {lab=vdd}
C {devices/lab_pin.sym} 3810 -200 0 1 {name=l118 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3920 -200 0 0 {name=MSRD L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3940 -400 3940 -230 {lab=vdd}
N 3940 -170 3940 -100 {lab=m}
N 3900 -200 3870 -200 {lab=vbt}
C {devices/lab_pin.sym} 3870 -200 0 0 {name=l119 sig_type=std_logic lab=vbt}
N 3940 -200 3970 -200 {lab=vdd}
C {devices/lab_pin.sym} 3970 -200 0 1 {name=l120 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4080 -200 0 0 {name=MSRE L=2 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4100 -400 4100 -230 {lab=vdd}
N 4100 -170 4100 -100 {lab=m}
N 4060 -200 4030 -200 {lab=vbt}
C {devices/lab_pin.sym} 4030 -200 0 0 {name=l419 sig_type=std_logic lab=vbt}
N 4100 -200 4130 -200 {lab=vdd}
C {devices/lab_pin.sym} 4130 -200 0 1 {name=l420 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4240 -200 0 0 {name=MPM L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4260 -400 4260 -230 {lab=vdd}
N 4260 -170 4260 -100 {lab=m}
N 4220 -200 4190 -200 {lab=pdb}
C {devices/lab_pin.sym} 4190 -200 0 0 {name=l121 sig_type=std_logic lab=pdb}
N 4260 -200 4290 -200 {lab=vdd}
C {devices/lab_pin.sym} 4290 -200 0 1 {name=l122 sig_type=std_logic lab=vdd}
T {0.5/0.15: holds m
at vdd in power-down} 4270 -330 0 0 0.2 0.2 {}

N 2820 -100 4320 -100 {lab=m}
C {devices/lab_wire.sym} 2900 -100 0 0 {name=l52 sig_type=std_logic lab=m}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 660 0 0 {name=MN7A L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2820 630 2820 560 {lab=m}
N 2820 690 2820 760 {lab=vss}
N 2780 660 2750 660 {lab=n3}
C {devices/lab_pin.sym} 2750 660 0 0 {name=l123 sig_type=std_logic lab=n3}
N 2820 660 2850 660 {lab=vss}
C {devices/lab_pin.sym} 2850 660 0 1 {name=l124 sig_type=std_logic lab=vss}
T {0.5/0.75 lvt, four units:
copies of MN5 pull m down} 2830 700 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2960 660 0 0 {name=MN7B L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2980 630 2980 560 {lab=m}
N 2980 690 2980 760 {lab=vss}
N 2940 660 2910 660 {lab=n3}
C {devices/lab_pin.sym} 2910 660 0 0 {name=l125 sig_type=std_logic lab=n3}
N 2980 660 3010 660 {lab=vss}
C {devices/lab_pin.sym} 3010 660 0 1 {name=l126 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3120 660 0 0 {name=MN7C L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3140 630 3140 560 {lab=m}
N 3140 690 3140 760 {lab=vss}
N 3100 660 3070 660 {lab=n3}
C {devices/lab_pin.sym} 3070 660 0 0 {name=l127 sig_type=std_logic lab=n3}
N 3140 660 3170 660 {lab=vss}
C {devices/lab_pin.sym} 3170 660 0 1 {name=l128 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 660 0 0 {name=MN7D L=0.75 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3300 630 3300 560 {lab=m}
N 3300 690 3300 760 {lab=vss}
N 3260 660 3230 660 {lab=n3}
C {devices/lab_pin.sym} 3230 660 0 0 {name=l129 sig_type=std_logic lab=n3}
N 3300 660 3330 660 {lab=vss}
C {devices/lab_pin.sym} 3330 660 0 1 {name=l130 sig_type=std_logic lab=vss}

N 2820 560 4320 560 {lab=m}
C {devices/lab_wire.sym} 2900 560 0 0 {name=l44 sig_type=std_logic lab=m}
N 4320 -100 4320 200 {lab=m}
N 4320 200 4320 560 {lab=m}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 4420 100 0 0 {name=MPO L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: output pull-up,
off in power-down,
hvt for leakage} 4460 20 0 0 0.2 0.2 {}
N 4440 -400 4440 70 {lab=vdd}
N 4440 130 4440 270 {lab=out}
N 4440 200 4620 200 {lab=out}
N 4400 100 4400 300 {lab=m}
N 4320 200 4400 200 {lab=m}
N 4440 100 4470 100 {lab=vdd}
C {devices/lab_pin.sym} 4470 100 0 1 {name=l56 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 4420 300 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: output pull-down,
holds out low
in power-down} 4460 340 0 0 0.2 0.2 {}
N 4440 330 4440 760 {lab=vss}
N 4440 300 4470 300 {lab=vss}
C {devices/lab_pin.sym} 4470 300 0 1 {name=l57 sig_type=std_logic lab=vss}
