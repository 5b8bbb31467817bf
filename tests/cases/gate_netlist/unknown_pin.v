/* A pin that the cell lacks */

(* top =  1  *)
module pair(clk, a, b, rst_n, q);
  input clk;
  wire clk;
  input a;
  wire a;
  input b;
  wire b;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire n1;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .Y(n1),
    .C(b),
    .A(a)
  );
  (* src = "pair.sv:12.3-14.6" *)
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(n1),
    .Q(q),
    .RESET_B(rst_n)
  );
endmodule
