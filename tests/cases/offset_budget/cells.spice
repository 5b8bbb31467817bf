* cells.spice   Small comparator netlist for the offset budget tests
.subckt weimod_comp vdd vss inp inm ibias pd pdb out
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 m=1
XMA[1] f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1 m=1
XMA[0] f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1 m=1
XMB[1] f1b inm tail tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1
+ m=1
XMB[0] f1b inm tail tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1 m=1
XDUMMY tail tail tail tail sky130_fd_pr__pfet_01v8_lvt L=7.5 W=4 nf=1 m=1
XRDA[1] rda[1] vss vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XRDA[0] f1 rda[1] vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XRDB[1] rdb[1] vss vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XRDB[0] f1b rdb[1] vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XMO out f1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
C1 f1 vss 2f
.ends
