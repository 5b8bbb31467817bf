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
T {weimod_comp   ramp comparator} -200 -620 0 0 0.5 0.5 {}
T {A folded first stage keeps the lvt pair's drains low, so the ramp side stays saturated from 0.05 V of ramp with the well on the common source.
Resistor loads give it a gain near 6 without a matched active load. A resistor-loaded second stage and a push-pull third stage follow, so the
devices behind the pair add little offset. The two MIM capacitors feed the ramp's slope into the far folding node and take back the charge
that the pair's channels hand to their drains near the crossing. icmp (0.89 uA) sets every current, in units of its own device sizes.} -200 -560 0 0 0.25 0.25 {}
T {bias} 0 -360 0 0 0.3 0.3 {}
T {first stage, folded} 700 -360 0 0 0.3 0.3 {}
T {second stage} 2700 -360 0 0 0.3 0.3 {}
T {third stage and output} 3400 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -400 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 760 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -120 -260 0 0 {name=p4 lab=inm}
C {devices/iopin.sym} -200 -120 2 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -120 -200 0 0 {name=p6 lab=pd}
C {devices/ipin.sym} -120 -160 0 0 {name=p7 lab=pdb}
C {devices/opin.sym} 4420 200 0 0 {name=p8 lab=out}
N -200 -400 4320 -400 {lab=vdd}
N -200 760 4320 760 {lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 100 -60 0 0 {name=RCB[3:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {4 x 40 um: lifts ibias to the
cascode gates, 0.18 V above vq} 130 -90 0 0 0.2 0.2 {}
N -200 -120 100 -120 {lab=ibias}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l1 lab=rcb[1:3],vq}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l2 lab=ibias,rcb[1:3]}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l4 lab=ibias}

C {sky130_fd_pr/res_high_po_0p35.sym} 100 120 0 0 {name=RQ[1:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {2 x 40 um: sets the sink
cascode gate vq 0.07 V
above vbn} 130 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 90 0 0 {name=l5 lab=vq,rq[1]}
C {devices/lab_pin.sym} 100 150 0 0 {name=l6 lab=rq[1],vbn}
C {devices/lab_pin.sym} 80 120 0 0 {name=l7 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 120 660 0 1 {name=MN1[1:0] L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units of 3/8: reference
diode for every nfet copy,
icmp over two units} 130 700 0 0 0.2 0.2 {}
N 100 630 100 560 {lab=vbn}
N 100 690 100 760 {lab=vss}
N 140 660 180 660 {lab=vbn}
N 180 660 180 560 {lab=vbn}
N 100 560 180 560 {lab=vbn}
C {devices/lab_pin.sym} 100 560 0 0 {name=l8 lab=vbn}
N 100 660 60 660 {lab=vss}
C {devices/lab_pin.sym} 60 660 0 0 {name=l9 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: every nfet
copy off in power-down} 30 440 0 0 0.2 0.2 {}
N 20 470 20 440 {lab=vbn}
C {devices/lab_pin.sym} 20 440 0 1 {name=l10 lab=vbn}
N 20 530 20 560 {lab=vss}
C {devices/lab_pin.sym} 20 560 0 0 {name=l11 lab=vss}
N -20 500 -50 500 {lab=pd}
C {devices/lab_pin.sym} -50 500 0 0 {name=l12 lab=pd}
N 20 500 50 500 {lab=vss}
C {devices/lab_pin.sym} 50 500 0 1 {name=l13 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MN2 L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3/8 unit: pfet
reference leg} 430 700 0 0 0.2 0.2 {}
N 420 630 420 -120 {lab=vbp}
N 420 690 420 760 {lab=vss}
N 380 660 350 660 {lab=vbn}
C {devices/lab_pin.sym} 350 660 0 0 {name=l14 lab=vbn}
N 420 660 460 660 {lab=vss}
C {devices/lab_pin.sym} 460 660 0 1 {name=l15 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 1 {name=MBT L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/2 unit: tail reference.
Small gates, so vbp falls
fast after power-down} 300 -330 0 0 0.2 0.2 {}
N 420 -400 420 -230 {lab=vdd}
N 420 -170 420 -120 {lab=vbp}
N 460 -200 500 -200 {lab=vbp}
N 500 -200 500 -120 {lab=vbp}
N 420 -120 500 -120 {lab=vbp}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l16 lab=vbp}
N 420 -200 380 -200 {lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l17 lab=vdd}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 220 -200 0 0 {name=MPD L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {0.5/0.15 hvt: tail off
in power-down, leaks
little into vbp} 230 -130 0 0 0.2 0.2 {}
N 240 -400 240 -230 {lab=vdd}
N 240 -170 240 -150 {lab=vbp}
C {devices/lab_pin.sym} 240 -150 0 0 {name=l18 lab=vbp}
N 200 -200 170 -200 {lab=pdb}
C {devices/lab_pin.sym} 170 -200 0 0 {name=l19 lab=pdb}
N 240 -200 280 -200 {lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 1 {name=l20 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 760 -260 0 0 {name=MT[3:0] L=2 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 units of 1/2:
tail, 1.78 uA} 790 -330 0 0 0.2 0.2 {}
N 780 -400 780 -290 {lab=vdd}
N 780 -230 780 -140 {lab=tail}
N 740 -260 710 -260 {lab=vbp}
C {devices/lab_pin.sym} 710 -260 0 0 {name=l21 lab=vbp}
N 780 -260 820 -260 {lab=vdd}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l22 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -80 0 1 {name=MA[3:0] L=7.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4 units of 4/7.5 lvt a side:
120 um2 for 1.4 mV of offset,
L 7.5 for drain headroom at
fast pfet, 85 C. Well on tail} 610 -150 0 0 0.2 0.2 {}
N 780 -140 1060 -140 {lab=tail}
N 860 -140 860 -110 {lab=tail}
N 860 -50 860 40 {lab=f1}
C {devices/lab_pin.sym} 860 40 0 0 {name=l85 lab=f1}
N 900 -80 930 -80 {lab=inp}
C {devices/lab_pin.sym} 930 -80 0 1 {name=l23 lab=inp}
N 860 -80 820 -80 {lab=tail}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l24 lab=tail}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -80 0 0 {name=MB[3:0] L=7.5 W=4 nf=1 mult=1 ad=1.16 pd=8.58 as=1.16 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {MB: vref side,
as MA} 1110 -60 0 0 0.2 0.2 {}
N 1100 -140 1100 -110 {lab=tail}
N 1060 -140 1100 -140 {lab=tail}
N 1100 -50 1100 40 {lab=f1b}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l86 lab=f1b}
N 1060 -80 1030 -80 {lab=inm}
C {devices/lab_pin.sym} 1030 -80 0 0 {name=l25 lab=inm}
N 1100 -80 1140 -80 {lab=tail}
C {devices/lab_pin.sym} 1140 -80 0 1 {name=l26 lab=tail}

C {sky130_fd_pr/cap_mim_m3_1.sym} 960 160 0 0 {name=CNA W=10.5 L=10.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {10.5 x 10.5 MIM, 0.22 pF: the ramp's
slope into f1b, which cancels the
charge that MA hands to f1 as it turns
off, and is counted in the ramp's
timing capacitance} 620 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 960 130 0 0 {name=l27 lab=inp}
C {devices/lab_pin.sym} 960 190 0 0 {name=l28 lab=f1b}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 160 0 0 {name=CNB W=10.5 L=10.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {as CNA, vref side:
f1 and f1b alike} 1200 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1180 130 0 0 {name=l29 lab=inm}
C {devices/lab_pin.sym} 1180 190 0 0 {name=l30 lab=f1}

C {sky130_fd_pr/res_high_po_0p35.sym} 1500 -260 0 0 {name=RDA[11:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {12 x 40 um a side, 0.49 MOhm:
first-stage gain near 5,
interleaved ABBA with RDB} 1530 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1500 -290 0 0 {name=l31 lab=vdd,rda[1:11]}
C {devices/lab_pin.sym} 1500 -230 0 0 {name=l32 lab=rda[1:11],o1}
C {devices/lab_pin.sym} 1480 -260 0 0 {name=l33 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -260 0 0 {name=RDB[11:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {RDB: load of o1b} 1830 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800 -290 0 0 {name=l34 lab=vdd,rdb[1:11]}
C {devices/lab_pin.sym} 1800 -230 0 0 {name=l35 lab=rdb[1:11],o1b}
C {devices/lab_pin.sym} 1780 -260 0 0 {name=l36 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=CA L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2/0.5: cascode, f1 at
0.2 to 0.3 V} 1510 -50 0 0 0.2 0.2 {}
N 1500 -30 1500 -60 {lab=o1}
C {devices/lab_pin.sym} 1500 -60 0 0 {name=l87 lab=o1}
N 1500 30 1500 100 {lab=f1}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l37 lab=f1}
N 1460 0 1430 0 {lab=ibias}
C {devices/lab_pin.sym} 1430 0 0 0 {name=l38 lab=ibias}
N 1500 0 1540 0 {lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l39 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=CB L=0.5 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {CB: as CA} 1810 -50 0 0 0.2 0.2 {}
N 1800 -30 1800 -60 {lab=o1b}
C {devices/lab_pin.sym} 1800 -60 0 0 {name=l88 lab=o1b}
N 1800 30 1800 100 {lab=f1b}
C {devices/lab_pin.sym} 1800 100 0 0 {name=l40 lab=f1b}
N 1760 0 1730 0 {lab=ibias}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l41 lab=ibias}
N 1800 0 1840 0 {lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=l42 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 340 0 0 {name=QA L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {8/0.5 lvt: sink cascode,
keeps the sinks' gate
capacitance off f1} 1510 280 0 0 0.2 0.2 {}
N 1500 310 1500 280 {lab=f1}
C {devices/lab_pin.sym} 1500 280 0 0 {name=l43 lab=f1}
N 1500 370 1500 480 {lab=sa}
N 1460 340 1430 340 {lab=vq}
C {devices/lab_pin.sym} 1430 340 0 0 {name=l44 lab=vq}
N 1500 340 1540 340 {lab=vss}
C {devices/lab_pin.sym} 1540 340 0 1 {name=l45 lab=vss}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 340 0 0 {name=QB L=0.5 W=8 nf=1 mult=1 ad=2.32 pd=16.58 as=2.32 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {QB: as QA} 1810 280 0 0 0.2 0.2 {}
N 1800 310 1800 280 {lab=f1b}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l46 lab=f1b}
N 1800 370 1800 480 {lab=sb}
N 1760 340 1730 340 {lab=vq}
C {devices/lab_pin.sym} 1730 340 0 0 {name=l47 lab=vq}
N 1800 340 1840 340 {lab=vss}
C {devices/lab_pin.sym} 1840 340 0 1 {name=l48 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1480 540 0 0 {name=SA[4:0] L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {5 units of 3/8: sink,
2.22 uA, 1.25 x the tail} 1510 590 0 0 0.2 0.2 {}
N 1500 510 1500 480 {lab=sa}
N 1500 570 1500 760 {lab=vss}
N 1460 540 1430 540 {lab=vbn}
C {devices/lab_pin.sym} 1430 540 0 0 {name=l49 lab=vbn}
N 1500 540 1540 540 {lab=vss}
C {devices/lab_pin.sym} 1540 540 0 1 {name=l50 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1780 540 0 0 {name=SB[4:0] L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {SB: as SA} 1810 590 0 0 0.2 0.2 {}
N 1800 510 1800 480 {lab=sb}
N 1800 570 1800 760 {lab=vss}
N 1760 540 1730 540 {lab=vbn}
C {devices/lab_pin.sym} 1730 540 0 0 {name=l51 lab=vbn}
N 1800 540 1840 540 {lab=vss}
C {devices/lab_pin.sym} 1840 540 0 1 {name=l52 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -260 0 0 {name=R2A[7:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {8 x 40 um a side, 0.33 MOhm:
gain near 4 on three tail units,
few units keep o2a fast} 2430 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -290 0 0 {name=l53 lab=vdd,r2a[1:7]}
C {devices/lab_pin.sym} 2400 -230 0 0 {name=l54 lab=r2a[1:7],o2a}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l55 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -260 0 0 {name=R2B[7:0] L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
T {R2B: load of o2b} 2730 -300 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2700 -290 0 0 {name=l56 lab=vdd,r2b[1:7]}
C {devices/lab_pin.sym} 2700 -230 0 0 {name=l57 lab=r2b[1:7],o2b}
C {devices/lab_pin.sym} 2680 -260 0 0 {name=l58 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2380 200 0 0 {name=N2A L=1 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1.5/1: second-stage pair,
small on o1 for speed} 2410 240 0 0 0.2 0.2 {}
N 2400 170 2400 140 {lab=o2a}
C {devices/lab_pin.sym} 2400 140 0 0 {name=l89 lab=o2a}
N 2400 230 2400 300 {lab=tail2}
N 2400 300 2700 300 {lab=tail2}
N 2360 200 2330 200 {lab=o1}
C {devices/lab_pin.sym} 2330 200 0 0 {name=l59 lab=o1}
N 2400 200 2440 200 {lab=vss}
C {devices/lab_pin.sym} 2440 200 0 1 {name=l60 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 1 {name=N2B L=1 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.193333 nrs=0.193333 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N2B} 2600 240 0 0 0.2 0.2 {}
N 2700 170 2700 140 {lab=o2b}
C {devices/lab_pin.sym} 2700 140 0 1 {name=l90 lab=o2b}
N 2700 230 2700 300 {lab=tail2}
N 2740 200 2770 200 {lab=o1b}
C {devices/lab_pin.sym} 2770 200 0 1 {name=l61 lab=o1b}
N 2700 200 2660 200 {lab=vss}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l62 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 2530 540 0 0 {name=T2[2:0] L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 units of 3/8:
second-stage tail, 1.3 uA
for a fast o2a and o2b} 2560 590 0 0 0.2 0.2 {}
N 2550 510 2550 300 {lab=tail2}
N 2550 570 2550 760 {lab=vss}
N 2510 540 2480 540 {lab=vbn}
C {devices/lab_pin.sym} 2480 540 0 0 {name=l63 lab=vbn}
N 2550 540 2590 540 {lab=vss}
C {devices/lab_pin.sym} 2590 540 0 1 {name=l64 lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3220 -320 0 0 {name=MH L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: cuts the lvt
loads from vdd in power-
down, where they leak} 3250 -390 0 0 0.2 0.2 {}
N 3240 -400 3240 -350 {lab=vdd}
N 3240 -290 3240 -260 {lab=vs3}
N 3240 -260 3560 -260 {lab=vs3}
N 3200 -320 3170 -320 {lab=pd}
C {devices/lab_pin.sym} 3170 -320 0 0 {name=l65 lab=pd}
N 3240 -320 3280 -320 {lab=vdd}
C {devices/lab_pin.sym} 3280 -320 0 1 {name=l66 lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -160 0 1 {name=P3A L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {0.5/0.5 lvt unit:
third-stage diode} 3040 -230 0 0 0.2 0.2 {}
N 3180 -260 3180 -190 {lab=vs3}
N 3180 -260 3240 -260 {lab=vs3}
N 3180 -130 3180 -60 {lab=d3a}
N 3220 -160 3260 -160 {lab=d3a}
N 3260 -160 3260 -60 {lab=d3a}
N 3180 -60 3260 -60 {lab=d3a}
N 3180 -160 3140 -160 {lab=vs3}
C {devices/lab_pin.sym} 3140 -160 0 0 {name=l67 lab=vs3}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3460 -160 0 0 {name=P3B L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {P3B} 3490 -230 0 0 0.2 0.2 {}
N 3480 -260 3480 -190 {lab=vs3}
N 3480 -130 3480 -60 {lab=d3b}
N 3440 -160 3400 -160 {lab=d3b}
N 3400 -160 3400 -60 {lab=d3b}
N 3400 -60 3480 -60 {lab=d3b}
N 3480 -160 3520 -160 {lab=vs3}
C {devices/lab_pin.sym} 3520 -160 0 1 {name=l68 lab=vs3}

C {sky130_fd_pr/nfet_01v8.sym} 3160 200 0 0 {name=N3A L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.5: third-stage pair,
its offset divided by the
gain of 30 in front} 2930 260 0 0 0.2 0.2 {}
N 3180 170 3180 -60 {lab=d3a}
N 3180 230 3180 300 {lab=tail3}
N 3180 300 3480 300 {lab=tail3}
N 3140 200 3110 200 {lab=o2b}
C {devices/lab_pin.sym} 3110 200 0 0 {name=l69 lab=o2b}
N 3180 200 3220 200 {lab=vss}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l70 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 1 {name=N3B L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N3B} 3380 240 0 0 0.2 0.2 {}
N 3480 170 3480 -60 {lab=d3b}
N 3480 230 3480 300 {lab=tail3}
N 3520 200 3550 200 {lab=o2a}
C {devices/lab_pin.sym} 3550 200 0 1 {name=l71 lab=o2a}
N 3480 200 3440 200 {lab=vss}
C {devices/lab_pin.sym} 3440 200 0 0 {name=l72 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3310 540 0 0 {name=T3[1:0] L=8 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 units of 3/8:
third-stage tail} 3340 590 0 0 0.2 0.2 {}
N 3330 510 3330 300 {lab=tail3}
N 3330 570 3330 760 {lab=vss}
N 3290 540 3260 540 {lab=vbn}
C {devices/lab_pin.sym} 3260 540 0 0 {name=l73 lab=vbn}
N 3330 540 3370 540 {lab=vss}
C {devices/lab_pin.sym} 3370 540 0 1 {name=l74 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3720 -160 0 0 {name=P4B[1:0] L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 units: copy of P3B} 3750 -230 0 0 0.2 0.2 {}
N 3740 -260 3740 -190 {lab=vs3}
N 3560 -260 3740 -260 {lab=vs3}
N 3740 -130 3740 360 {lab=n5}
N 3700 -160 3670 -160 {lab=d3b}
C {devices/lab_pin.sym} 3670 -160 0 0 {name=l75 lab=d3b}
N 3740 -160 3780 -160 {lab=vs3}
C {devices/lab_pin.sym} 3780 -160 0 1 {name=l76 lab=vs3}

C {sky130_fd_pr/nfet_01v8.sym} 3760 420 0 1 {name=N5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.5: diode of the
pull-down mirror} 3590 460 0 0 0.2 0.2 {}
N 3740 390 3740 360 {lab=n5}
N 3740 450 3740 760 {lab=vss}
N 3780 420 3820 420 {lab=n5}
N 3820 420 3820 360 {lab=n5}
N 3740 360 3820 360 {lab=n5}
N 3740 420 3700 420 {lab=vss}
C {devices/lab_pin.sym} 3700 420 0 0 {name=l77 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3980 420 0 0 {name=N6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {N6: as N5,
pulls m down} 4010 460 0 0 0.2 0.2 {}
N 4000 390 4000 200 {lab=m}
N 4000 450 4000 760 {lab=vss}
N 3820 420 3960 420 {lab=n5}
N 4000 420 4040 420 {lab=vss}
C {devices/lab_pin.sym} 4040 420 0 1 {name=l78 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3980 -160 0 0 {name=P4A[1:0] L=0.5 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {2 units: copy of P3A, pulls
m up. Source on vdd, so m
held high in power-down
draws nothing} 4010 -250 0 0 0.2 0.2 {}
N 4000 -400 4000 -190 {lab=vdd}
N 4000 -130 4000 200 {lab=m}
N 3960 -160 3930 -160 {lab=d3a}
C {devices/lab_pin.sym} 3930 -160 0 0 {name=l79 lab=d3a}
N 4000 -160 4040 -160 {lab=vdd}
C {devices/lab_pin.sym} 4040 -160 0 1 {name=l80 lab=vdd}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 4100 -20 0 0 {name=MPM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {0.42/0.15 hvt: m high,
out low in power-down} 4130 -80 0 0 0.2 0.2 {}
N 4120 -400 4120 -50 {lab=vdd}
N 4120 10 4120 200 {lab=m}
N 4080 -20 4050 -20 {lab=pdb}
C {devices/lab_pin.sym} 4050 -20 0 0 {name=l81 lab=pdb}
N 4120 -20 4160 -20 {lab=vdd}
C {devices/lab_pin.sym} 4160 -20 0 1 {name=l82 lab=vdd}
N 4000 200 4200 200 {lab=m}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 4240 120 0 0 {name=MPO L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: output
pull-up, off and tight
in power-down} 4270 40 0 0 0.2 0.2 {}
N 4260 -400 4260 90 {lab=vdd}
N 4260 150 4260 250 {lab=out}
N 4220 120 4200 120 {lab=m}
N 4200 120 4200 280 {lab=m}
N 4260 120 4300 120 {lab=vdd}
C {devices/lab_pin.sym} 4300 120 0 1 {name=l83 lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 4240 280 0 0 {name=MNO L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: output
pull-down} 4270 320 0 0 0.2 0.2 {}
N 4260 250 4260 200 {lab=out}
N 4260 200 4420 200 {lab=out}
N 4260 310 4260 760 {lab=vss}
N 4220 280 4200 280 {lab=m}
N 4260 280 4300 280 {lab=vss}
C {devices/lab_pin.sym} 4300 280 0 1 {name=l84 lab=vss}

C {devices/lab_wire.sym} 920 -140 0 0 {name=l91 lab=tail}
C {devices/lab_wire.sym} 1500 480 0 0 {name=l92 lab=sa}
C {devices/lab_wire.sym} 1800 480 0 0 {name=l93 lab=sb}
C {devices/lab_wire.sym} 2480 300 0 0 {name=l94 lab=tail2}
C {devices/lab_wire.sym} 3260 300 0 0 {name=l95 lab=tail3}
C {devices/lab_wire.sym} 3320 -260 0 0 {name=l96 lab=vs3}
C {devices/lab_wire.sym} 3220 -60 0 0 {name=l97 lab=d3a}
C {devices/lab_wire.sym} 3440 -60 0 0 {name=l98 lab=d3b}
C {devices/lab_wire.sym} 3780 360 0 0 {name=l99 lab=n5}
C {devices/lab_wire.sym} 4100 200 0 0 {name=l100 lab=m}
