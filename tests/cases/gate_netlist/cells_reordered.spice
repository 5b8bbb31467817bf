* The same cells with inputs and power pins in another order

.subckt sky130_fd_sc_hd__nand2_1 B A VPWR VGND VPB VNB Y
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 RESET_B D CLK VGND VNB VPB VPWR Q
.ends
