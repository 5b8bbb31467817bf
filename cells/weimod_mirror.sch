v {xschem version=3.4.5 file_version=1.2
* -----------------------------------------------------------------------------
* weimod_mirror.sch   Unit current mirror and cascode bias
* -----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {weimod_mirror   unit current mirror and cascode bias} -100 -840 0 0 0.5 0.5 {}
T {Every unit is 2/4 at ibias / 9 = 0.222 uA and is its own instance, so mismatch is drawn per unit.} -100 -770 0 0 0.25 0.25 {}
T {pd inverter} -100 -680 0 0 0.3 0.3 {}
T {reference, 9 units, and its cascode} 480 -680 0 0 0.3 0.3 {}
T {I1, 30 units in three rows} 2300 -680 0 0 0.3 0.3 {}
T {I2} 4440 -680 0 0 0.3 0.3 {}
T {cascode bias vbc} 4860 -680 0 0 0.3 0.3 {}
T {comparator bias} 5540 -680 0 0 0.3 0.3 {}
C {devices/iopin.sym} -100 -600 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 400 2 0 {name=p2 lab=vss}
C {devices/iopin.sym} 1450 -100 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} 0 0 0 0 {name=p4 lab=pd}
C {devices/opin.sym} 260 0 0 0 {name=p5 lab=pdb}
C {devices/iopin.sym} 1550 -300 0 0 {name=p6 lab=vbp}
C {devices/iopin.sym} 5460 0 0 0 {name=p7 lab=vbc}
C {devices/iopin.sym} 4330 -100 0 0 {name=p8 lab=x}
C {devices/iopin.sym} 4600 -300 0 0 {name=p9 lab=ramp}
C {devices/iopin.sym} 6300 -500 0 0 {name=p10 lab=icmp}
N -100 -600 6200 -600 {lab=vdd}
N -100 400 5180 400 {lab=vss}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {1/0.15 hvt: pd inverter,
off in power-down, hvt for leakage} 140 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: pd inverter} 140 160 0 0 0.2 0.2 {}
N 0 0 80 0 {lab=pd}
N 80 -100 80 100 {lab=pd}
N 120 -600 120 -130 {lab=vdd}
N 120 130 120 400 {lab=vss}
N 120 -70 120 70 {lab=pdb}
N 120 0 260 0 {lab=pdb}
N 120 -100 170 -100 {lab=vdd}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
N 120 100 170 100 {lab=vss}
C {devices/lab_pin.sym} 170 100 0 1 {name=l2 sig_type=std_logic lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/0.15: pulls the unit gates
to vdd in power-down} 470 -380 0 0 0.2 0.2 {}
N 400 -600 400 -450 {lab=vdd}
N 400 -390 400 -300 {lab=vbp}
N 360 -420 330 -420 {lab=pdb}
C {devices/lab_pin.sym} 330 -420 0 0 {name=l3 sig_type=std_logic lab=pdb}
N 400 -420 450 -420 {lab=vdd}
C {devices/lab_pin.sym} 450 -420 0 1 {name=l4 sig_type=std_logic lab=vdd}

N 520 -500 2120 -500 {lab=xr}
C {devices/lab_wire.sym} 2000 -500 0 0 {name=l5 sig_type=std_logic lab=xr}

C {sky130_fd_pr/pfet_01v8.sym} 500 -550 0 0 {name=MR1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 480 -490 0 0 0.2 0.2 {}
N 520 -600 520 -580 {lab=vdd}
N 520 -520 520 -500 {lab=xr}
C {devices/lab_pin.sym} 480 -550 0 0 {name=gMR1 sig_type=std_logic lab=vbp}
N 520 -550 570 -550 {lab=vdd}
C {devices/lab_pin.sym} 570 -550 0 1 {name=bMR1 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 700 -550 0 0 {name=MR2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 680 -490 0 0 0.2 0.2 {}
N 720 -600 720 -580 {lab=vdd}
N 720 -520 720 -500 {lab=xr}
C {devices/lab_pin.sym} 680 -550 0 0 {name=gMR2 sig_type=std_logic lab=vbp}
N 720 -550 770 -550 {lab=vdd}
C {devices/lab_pin.sym} 770 -550 0 1 {name=bMR2 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 900 -550 0 0 {name=MR3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 880 -490 0 0 0.2 0.2 {}
N 920 -600 920 -580 {lab=vdd}
N 920 -520 920 -500 {lab=xr}
C {devices/lab_pin.sym} 880 -550 0 0 {name=gMR3 sig_type=std_logic lab=vbp}
N 920 -550 970 -550 {lab=vdd}
C {devices/lab_pin.sym} 970 -550 0 1 {name=bMR3 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1100 -550 0 0 {name=MR4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 1080 -490 0 0 0.2 0.2 {}
N 1120 -600 1120 -580 {lab=vdd}
N 1120 -520 1120 -500 {lab=xr}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=gMR4 sig_type=std_logic lab=vbp}
N 1120 -550 1170 -550 {lab=vdd}
C {devices/lab_pin.sym} 1170 -550 0 1 {name=bMR4 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -550 0 0 {name=MR5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 1280 -490 0 0 0.2 0.2 {}
N 1320 -600 1320 -580 {lab=vdd}
N 1320 -520 1320 -500 {lab=xr}
C {devices/lab_pin.sym} 1280 -550 0 0 {name=gMR5 sig_type=std_logic lab=vbp}
N 1320 -550 1370 -550 {lab=vdd}
C {devices/lab_pin.sym} 1370 -550 0 1 {name=bMR5 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -550 0 0 {name=MR6 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 1480 -490 0 0 0.2 0.2 {}
N 1520 -600 1520 -580 {lab=vdd}
N 1520 -520 1520 -500 {lab=xr}
C {devices/lab_pin.sym} 1480 -550 0 0 {name=gMR6 sig_type=std_logic lab=vbp}
N 1520 -550 1570 -550 {lab=vdd}
C {devices/lab_pin.sym} 1570 -550 0 1 {name=bMR6 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -550 0 0 {name=MR7 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 1680 -490 0 0 0.2 0.2 {}
N 1720 -600 1720 -580 {lab=vdd}
N 1720 -520 1720 -500 {lab=xr}
C {devices/lab_pin.sym} 1680 -550 0 0 {name=gMR7 sig_type=std_logic lab=vbp}
N 1720 -550 1770 -550 {lab=vdd}
C {devices/lab_pin.sym} 1770 -550 0 1 {name=bMR7 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1900 -550 0 0 {name=MR8 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 1880 -490 0 0 0.2 0.2 {}
N 1920 -600 1920 -580 {lab=vdd}
N 1920 -520 1920 -500 {lab=xr}
C {devices/lab_pin.sym} 1880 -550 0 0 {name=gMR8 sig_type=std_logic lab=vbp}
N 1920 -550 1970 -550 {lab=vdd}
C {devices/lab_pin.sym} 1970 -550 0 1 {name=bMR8 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2100 -550 0 0 {name=MR9 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: reference unit,
ibias / 9, long L for matching} 2080 -490 0 0 0.2 0.2 {}
N 2120 -600 2120 -580 {lab=vdd}
N 2120 -520 2120 -500 {lab=xr}
C {devices/lab_pin.sym} 2080 -550 0 0 {name=gMR9 sig_type=std_logic lab=vbp}
N 2120 -550 2170 -550 {lab=vdd}
C {devices/lab_pin.sym} 2170 -550 0 1 {name=bMR9 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1230 -400 0 0 {name=MRC L=1 W=18 nf=1 mult=1 ad=5.22 pd=36.58 as=5.22 ps=36.58 nrd=0.0161111 nrs=0.0161111 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {18/1: reference cascode at unit density,
so xr tracks x} 1350 -420 0 0 0.2 0.2 {}
N 1250 -500 1250 -430 {lab=xr}
N 1250 -370 1250 -300 {lab=vbp}
N 1210 -400 1180 -400 {lab=vbc}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l6 sig_type=std_logic lab=vbc}
N 1250 -400 1300 -400 {lab=vdd}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}

N 400 -300 1550 -300 {lab=vbp}

C {sky130_fd_pr/nfet_01v8.sym} 1230 -200 2 1 {name=MSI L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/0.15: opens the ibias path
in power-down} 1350 -220 0 0 0.2 0.2 {}
N 1250 -300 1250 -230 {lab=vbp}
N 1250 -170 1250 -100 {lab=ibias}
N 1250 -100 1450 -100 {lab=ibias}
N 1210 -200 1180 -200 {lab=pdb}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l8 sig_type=std_logic lab=pdb}
N 1250 -200 1300 -200 {lab=vss}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l9 sig_type=std_logic lab=vss}

N 2240 -600 2240 -200 {lab=vdd}
N 2240 -400 4120 -400 {lab=vdd}
N 2240 -200 4120 -200 {lab=vdd}
N 2320 -500 4250 -500 {lab=x}
N 2320 -300 4250 -300 {lab=x}
N 2320 -100 4250 -100 {lab=x}
N 4250 -500 4250 -100 {lab=x}
N 4250 -100 4330 -100 {lab=x}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -550 0 0 {name=MI1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2280 -490 0 0 0.2 0.2 {}
N 2320 -600 2320 -580 {lab=vdd}
N 2320 -520 2320 -500 {lab=x}
C {devices/lab_pin.sym} 2280 -550 0 0 {name=gMI1 sig_type=std_logic lab=vbp}
N 2320 -550 2370 -550 {lab=vdd}
C {devices/lab_pin.sym} 2370 -550 0 1 {name=bMI1 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -550 0 0 {name=MI2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2480 -490 0 0 0.2 0.2 {}
N 2520 -600 2520 -580 {lab=vdd}
N 2520 -520 2520 -500 {lab=x}
C {devices/lab_pin.sym} 2480 -550 0 0 {name=gMI2 sig_type=std_logic lab=vbp}
N 2520 -550 2570 -550 {lab=vdd}
C {devices/lab_pin.sym} 2570 -550 0 1 {name=bMI2 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -550 0 0 {name=MI3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2680 -490 0 0 0.2 0.2 {}
N 2720 -600 2720 -580 {lab=vdd}
N 2720 -520 2720 -500 {lab=x}
C {devices/lab_pin.sym} 2680 -550 0 0 {name=gMI3 sig_type=std_logic lab=vbp}
N 2720 -550 2770 -550 {lab=vdd}
C {devices/lab_pin.sym} 2770 -550 0 1 {name=bMI3 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -550 0 0 {name=MI4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2880 -490 0 0 0.2 0.2 {}
N 2920 -600 2920 -580 {lab=vdd}
N 2920 -520 2920 -500 {lab=x}
C {devices/lab_pin.sym} 2880 -550 0 0 {name=gMI4 sig_type=std_logic lab=vbp}
N 2920 -550 2970 -550 {lab=vdd}
C {devices/lab_pin.sym} 2970 -550 0 1 {name=bMI4 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -550 0 0 {name=MI5 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3080 -490 0 0 0.2 0.2 {}
N 3120 -600 3120 -580 {lab=vdd}
N 3120 -520 3120 -500 {lab=x}
C {devices/lab_pin.sym} 3080 -550 0 0 {name=gMI5 sig_type=std_logic lab=vbp}
N 3120 -550 3170 -550 {lab=vdd}
C {devices/lab_pin.sym} 3170 -550 0 1 {name=bMI5 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3300 -550 0 0 {name=MI6 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3280 -490 0 0 0.2 0.2 {}
N 3320 -600 3320 -580 {lab=vdd}
N 3320 -520 3320 -500 {lab=x}
C {devices/lab_pin.sym} 3280 -550 0 0 {name=gMI6 sig_type=std_logic lab=vbp}
N 3320 -550 3370 -550 {lab=vdd}
C {devices/lab_pin.sym} 3370 -550 0 1 {name=bMI6 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3500 -550 0 0 {name=MI7 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3480 -490 0 0 0.2 0.2 {}
N 3520 -600 3520 -580 {lab=vdd}
N 3520 -520 3520 -500 {lab=x}
C {devices/lab_pin.sym} 3480 -550 0 0 {name=gMI7 sig_type=std_logic lab=vbp}
N 3520 -550 3570 -550 {lab=vdd}
C {devices/lab_pin.sym} 3570 -550 0 1 {name=bMI7 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3700 -550 0 0 {name=MI8 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3680 -490 0 0 0.2 0.2 {}
N 3720 -600 3720 -580 {lab=vdd}
N 3720 -520 3720 -500 {lab=x}
C {devices/lab_pin.sym} 3680 -550 0 0 {name=gMI8 sig_type=std_logic lab=vbp}
N 3720 -550 3770 -550 {lab=vdd}
C {devices/lab_pin.sym} 3770 -550 0 1 {name=bMI8 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3900 -550 0 0 {name=MI9 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3880 -490 0 0 0.2 0.2 {}
N 3920 -600 3920 -580 {lab=vdd}
N 3920 -520 3920 -500 {lab=x}
C {devices/lab_pin.sym} 3880 -550 0 0 {name=gMI9 sig_type=std_logic lab=vbp}
N 3920 -550 3970 -550 {lab=vdd}
C {devices/lab_pin.sym} 3970 -550 0 1 {name=bMI9 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4100 -550 0 0 {name=MI10 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 4080 -490 0 0 0.2 0.2 {}
N 4120 -600 4120 -580 {lab=vdd}
N 4120 -520 4120 -500 {lab=x}
C {devices/lab_pin.sym} 4080 -550 0 0 {name=gMI10 sig_type=std_logic lab=vbp}
N 4120 -550 4170 -550 {lab=vdd}
C {devices/lab_pin.sym} 4170 -550 0 1 {name=bMI10 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -350 0 0 {name=MI11 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2280 -290 0 0 0.2 0.2 {}
N 2320 -400 2320 -380 {lab=vdd}
N 2320 -320 2320 -300 {lab=x}
C {devices/lab_pin.sym} 2280 -350 0 0 {name=gMI11 sig_type=std_logic lab=vbp}
N 2320 -350 2370 -350 {lab=vdd}
C {devices/lab_pin.sym} 2370 -350 0 1 {name=bMI11 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -350 0 0 {name=MI12 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2480 -290 0 0 0.2 0.2 {}
N 2520 -400 2520 -380 {lab=vdd}
N 2520 -320 2520 -300 {lab=x}
C {devices/lab_pin.sym} 2480 -350 0 0 {name=gMI12 sig_type=std_logic lab=vbp}
N 2520 -350 2570 -350 {lab=vdd}
C {devices/lab_pin.sym} 2570 -350 0 1 {name=bMI12 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -350 0 0 {name=MI13 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2680 -290 0 0 0.2 0.2 {}
N 2720 -400 2720 -380 {lab=vdd}
N 2720 -320 2720 -300 {lab=x}
C {devices/lab_pin.sym} 2680 -350 0 0 {name=gMI13 sig_type=std_logic lab=vbp}
N 2720 -350 2770 -350 {lab=vdd}
C {devices/lab_pin.sym} 2770 -350 0 1 {name=bMI13 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -350 0 0 {name=MI14 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2880 -290 0 0 0.2 0.2 {}
N 2920 -400 2920 -380 {lab=vdd}
N 2920 -320 2920 -300 {lab=x}
C {devices/lab_pin.sym} 2880 -350 0 0 {name=gMI14 sig_type=std_logic lab=vbp}
N 2920 -350 2970 -350 {lab=vdd}
C {devices/lab_pin.sym} 2970 -350 0 1 {name=bMI14 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -350 0 0 {name=MI15 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3080 -290 0 0 0.2 0.2 {}
N 3120 -400 3120 -380 {lab=vdd}
N 3120 -320 3120 -300 {lab=x}
C {devices/lab_pin.sym} 3080 -350 0 0 {name=gMI15 sig_type=std_logic lab=vbp}
N 3120 -350 3170 -350 {lab=vdd}
C {devices/lab_pin.sym} 3170 -350 0 1 {name=bMI15 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3300 -350 0 0 {name=MI16 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3280 -290 0 0 0.2 0.2 {}
N 3320 -400 3320 -380 {lab=vdd}
N 3320 -320 3320 -300 {lab=x}
C {devices/lab_pin.sym} 3280 -350 0 0 {name=gMI16 sig_type=std_logic lab=vbp}
N 3320 -350 3370 -350 {lab=vdd}
C {devices/lab_pin.sym} 3370 -350 0 1 {name=bMI16 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3500 -350 0 0 {name=MI17 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3480 -290 0 0 0.2 0.2 {}
N 3520 -400 3520 -380 {lab=vdd}
N 3520 -320 3520 -300 {lab=x}
C {devices/lab_pin.sym} 3480 -350 0 0 {name=gMI17 sig_type=std_logic lab=vbp}
N 3520 -350 3570 -350 {lab=vdd}
C {devices/lab_pin.sym} 3570 -350 0 1 {name=bMI17 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3700 -350 0 0 {name=MI18 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3680 -290 0 0 0.2 0.2 {}
N 3720 -400 3720 -380 {lab=vdd}
N 3720 -320 3720 -300 {lab=x}
C {devices/lab_pin.sym} 3680 -350 0 0 {name=gMI18 sig_type=std_logic lab=vbp}
N 3720 -350 3770 -350 {lab=vdd}
C {devices/lab_pin.sym} 3770 -350 0 1 {name=bMI18 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3900 -350 0 0 {name=MI19 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3880 -290 0 0 0.2 0.2 {}
N 3920 -400 3920 -380 {lab=vdd}
N 3920 -320 3920 -300 {lab=x}
C {devices/lab_pin.sym} 3880 -350 0 0 {name=gMI19 sig_type=std_logic lab=vbp}
N 3920 -350 3970 -350 {lab=vdd}
C {devices/lab_pin.sym} 3970 -350 0 1 {name=bMI19 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4100 -350 0 0 {name=MI20 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 4080 -290 0 0 0.2 0.2 {}
N 4120 -400 4120 -380 {lab=vdd}
N 4120 -320 4120 -300 {lab=x}
C {devices/lab_pin.sym} 4080 -350 0 0 {name=gMI20 sig_type=std_logic lab=vbp}
N 4120 -350 4170 -350 {lab=vdd}
C {devices/lab_pin.sym} 4170 -350 0 1 {name=bMI20 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=MI21 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2280 -90 0 0 0.2 0.2 {}
N 2320 -200 2320 -180 {lab=vdd}
N 2320 -120 2320 -100 {lab=x}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=gMI21 sig_type=std_logic lab=vbp}
N 2320 -150 2370 -150 {lab=vdd}
C {devices/lab_pin.sym} 2370 -150 0 1 {name=bMI21 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -150 0 0 {name=MI22 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2480 -90 0 0 0.2 0.2 {}
N 2520 -200 2520 -180 {lab=vdd}
N 2520 -120 2520 -100 {lab=x}
C {devices/lab_pin.sym} 2480 -150 0 0 {name=gMI22 sig_type=std_logic lab=vbp}
N 2520 -150 2570 -150 {lab=vdd}
C {devices/lab_pin.sym} 2570 -150 0 1 {name=bMI22 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2700 -150 0 0 {name=MI23 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2680 -90 0 0 0.2 0.2 {}
N 2720 -200 2720 -180 {lab=vdd}
N 2720 -120 2720 -100 {lab=x}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=gMI23 sig_type=std_logic lab=vbp}
N 2720 -150 2770 -150 {lab=vdd}
C {devices/lab_pin.sym} 2770 -150 0 1 {name=bMI23 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2900 -150 0 0 {name=MI24 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 2880 -90 0 0 0.2 0.2 {}
N 2920 -200 2920 -180 {lab=vdd}
N 2920 -120 2920 -100 {lab=x}
C {devices/lab_pin.sym} 2880 -150 0 0 {name=gMI24 sig_type=std_logic lab=vbp}
N 2920 -150 2970 -150 {lab=vdd}
C {devices/lab_pin.sym} 2970 -150 0 1 {name=bMI24 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=MI25 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3080 -90 0 0 0.2 0.2 {}
N 3120 -200 3120 -180 {lab=vdd}
N 3120 -120 3120 -100 {lab=x}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=gMI25 sig_type=std_logic lab=vbp}
N 3120 -150 3170 -150 {lab=vdd}
C {devices/lab_pin.sym} 3170 -150 0 1 {name=bMI25 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3300 -150 0 0 {name=MI26 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3280 -90 0 0 0.2 0.2 {}
N 3320 -200 3320 -180 {lab=vdd}
N 3320 -120 3320 -100 {lab=x}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=gMI26 sig_type=std_logic lab=vbp}
N 3320 -150 3370 -150 {lab=vdd}
C {devices/lab_pin.sym} 3370 -150 0 1 {name=bMI26 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3500 -150 0 0 {name=MI27 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3480 -90 0 0 0.2 0.2 {}
N 3520 -200 3520 -180 {lab=vdd}
N 3520 -120 3520 -100 {lab=x}
C {devices/lab_pin.sym} 3480 -150 0 0 {name=gMI27 sig_type=std_logic lab=vbp}
N 3520 -150 3570 -150 {lab=vdd}
C {devices/lab_pin.sym} 3570 -150 0 1 {name=bMI27 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3700 -150 0 0 {name=MI28 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3680 -90 0 0 0.2 0.2 {}
N 3720 -200 3720 -180 {lab=vdd}
N 3720 -120 3720 -100 {lab=x}
C {devices/lab_pin.sym} 3680 -150 0 0 {name=gMI28 sig_type=std_logic lab=vbp}
N 3720 -150 3770 -150 {lab=vdd}
C {devices/lab_pin.sym} 3770 -150 0 1 {name=bMI28 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 3900 -150 0 0 {name=MI29 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 3880 -90 0 0 0.2 0.2 {}
N 3920 -200 3920 -180 {lab=vdd}
N 3920 -120 3920 -100 {lab=x}
C {devices/lab_pin.sym} 3880 -150 0 0 {name=gMI29 sig_type=std_logic lab=vbp}
N 3920 -150 3970 -150 {lab=vdd}
C {devices/lab_pin.sym} 3970 -150 0 1 {name=bMI29 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4100 -150 0 0 {name=MI30 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I1 unit, one of 30,
own instance for matching} 4080 -90 0 0 0.2 0.2 {}
N 4120 -200 4120 -180 {lab=vdd}
N 4120 -120 4120 -100 {lab=x}
C {devices/lab_pin.sym} 4080 -150 0 0 {name=gMI30 sig_type=std_logic lab=vbp}
N 4120 -150 4170 -150 {lab=vdd}
C {devices/lab_pin.sym} 4170 -150 0 1 {name=bMI30 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4460 -550 0 0 {name=MJ L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: I2 unit} 4610 -570 0 0 0.2 0.2 {}
N 4480 -600 4480 -580 {lab=vdd}
N 4480 -520 4480 -430 {lab=y}
C {devices/lab_wire.sym} 4480 -470 3 0 {name=l10 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 4440 -550 0 0 {name=l11 sig_type=std_logic lab=vbp}
N 4480 -550 4530 -550 {lab=vdd}
C {devices/lab_pin.sym} 4530 -550 0 1 {name=l12 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4460 -400 0 0 {name=MJC L=1 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/1: I2 cascode
at unit density} 4610 -420 0 0 0.2 0.2 {}
N 4480 -370 4480 -300 {lab=ramp}
N 4480 -300 4600 -300 {lab=ramp}
C {devices/lab_pin.sym} 4440 -400 0 0 {name=l13 sig_type=std_logic lab=vbc}
N 4480 -400 4530 -400 {lab=vdd}
C {devices/lab_pin.sym} 4530 -400 0 1 {name=l14 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 4880 -550 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: vbc leg current,
one unit} 4920 -500 0 0 0.2 0.2 {}
N 4900 -600 4900 -580 {lab=vdd}
N 4900 -520 4900 170 {lab=nb}
C {devices/lab_wire.sym} 4900 -100 3 0 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 4860 -550 0 0 {name=l16 sig_type=std_logic lab=vbp}
N 4900 -550 4950 -550 {lab=vdd}
C {devices/lab_pin.sym} 4950 -550 0 1 {name=l17 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/nfet_01v8.sym} 4660 200 0 0 {name=MB5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.5/0.15: vbc leg off
in power-down} 4690 240 0 0 0.2 0.2 {}
N 4680 100 4680 170 {lab=nb}
N 4680 100 4900 100 {lab=nb}
N 4680 230 4680 400 {lab=vss}
N 4640 200 4610 200 {lab=pd}
C {devices/lab_pin.sym} 4610 200 0 0 {name=l18 sig_type=std_logic lab=pd}
N 4680 200 4730 200 {lab=vss}
C {devices/lab_pin.sym} 4730 200 0 1 {name=l19 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 4920 200 0 1 {name=MB2 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/4: vbc leg mirror,
long L} 4910 240 0 0 0.2 0.2 {}
N 4900 230 4900 400 {lab=vss}
N 4900 120 4980 120 {lab=nb}
N 4980 120 4980 200 {lab=nb}
N 4940 200 5080 200 {lab=nb}
N 4900 200 4820 200 {lab=vss}
C {devices/lab_pin.sym} 4820 200 0 0 {name=l20 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 5100 200 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/4: vbc leg sink} 5130 240 0 0 0.2 0.2 {}
N 5120 -270 5120 170 {lab=vbc}
N 5120 230 5120 400 {lab=vss}
N 5120 200 5170 200 {lab=vss}
C {devices/lab_pin.sym} 5170 200 0 1 {name=l21 sig_type=std_logic lab=vss}
N 5120 0 5460 0 {lab=vbc}

C {sky130_fd_pr/pfet_01v8.sym} 5140 -300 0 1 {name=MB4 L=16 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.42/16: vbc diode, Vsg above
a cascode's by Vdsat + margin} 5140 -470 0 0 0.2 0.2 {}
N 5120 -600 5120 -330 {lab=vdd}
N 5160 -300 5160 -240 {lab=vbc}
N 5160 -240 5120 -240 {lab=vbc}
N 5120 -300 5040 -300 {lab=vdd}
C {devices/lab_pin.sym} 5040 -300 0 0 {name=l22 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 5300 -300 0 0 {name=MB6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.15: cascodes off
in power-down} 5340 -470 0 0 0.2 0.2 {}
N 5320 -600 5320 -330 {lab=vdd}
N 5320 -270 5320 -200 {lab=vbc}
N 5320 -200 5120 -200 {lab=vbc}
N 5280 -300 5250 -300 {lab=pdb}
C {devices/lab_pin.sym} 5250 -300 0 0 {name=l23 sig_type=std_logic lab=pdb}
N 5320 -300 5370 -300 {lab=vdd}
C {devices/lab_pin.sym} 5370 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}

N 5580 -500 6300 -500 {lab=icmp}

C {sky130_fd_pr/pfet_01v8.sym} 5560 -550 0 0 {name=MC1 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: comparator bias,
one of four units} 5540 -490 0 0 0.2 0.2 {}
N 5580 -600 5580 -580 {lab=vdd}
N 5580 -520 5580 -500 {lab=icmp}
C {devices/lab_pin.sym} 5540 -550 0 0 {name=gMC1 sig_type=std_logic lab=vbp}
N 5580 -550 5630 -550 {lab=vdd}
C {devices/lab_pin.sym} 5630 -550 0 1 {name=bMC1 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 5760 -550 0 0 {name=MC2 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: comparator bias,
one of four units} 5740 -490 0 0 0.2 0.2 {}
N 5780 -600 5780 -580 {lab=vdd}
N 5780 -520 5780 -500 {lab=icmp}
C {devices/lab_pin.sym} 5740 -550 0 0 {name=gMC2 sig_type=std_logic lab=vbp}
N 5780 -550 5830 -550 {lab=vdd}
C {devices/lab_pin.sym} 5830 -550 0 1 {name=bMC2 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 5960 -550 0 0 {name=MC3 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: comparator bias,
one of four units} 5940 -490 0 0 0.2 0.2 {}
N 5980 -600 5980 -580 {lab=vdd}
N 5980 -520 5980 -500 {lab=icmp}
C {devices/lab_pin.sym} 5940 -550 0 0 {name=gMC3 sig_type=std_logic lab=vbp}
N 5980 -550 6030 -550 {lab=vdd}
C {devices/lab_pin.sym} 6030 -550 0 1 {name=bMC3 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 6160 -550 0 0 {name=MC4 L=4 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/4: comparator bias,
one of four units} 6140 -490 0 0 0.2 0.2 {}
N 6180 -600 6180 -580 {lab=vdd}
N 6180 -520 6180 -500 {lab=icmp}
C {devices/lab_pin.sym} 6140 -550 0 0 {name=gMC4 sig_type=std_logic lab=vbp}
N 6180 -550 6230 -550 {lab=vdd}
C {devices/lab_pin.sym} 6230 -550 0 1 {name=bMC4 sig_type=std_logic lab=vdd}
