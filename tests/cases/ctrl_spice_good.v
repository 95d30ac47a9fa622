/* Gate-level netlist for the converter tests */

(* top = 1 *)
module pair(q, y, clk, rst_n, a);
  input clk;
  wire clk;
  input rst_n;
  input a;
  output q;
  output y;
  wire [1:0] state;
  wire \n.1 ;
  wire n_1;
  wire N2;
  wire n2;
  wire high;
  wire low;

  // pins in another order than the cell's
  (* src = "pair.sv:12.5" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_ (
    .Q(state[0]),
    .RESET_B(rst_n),
    .D(a),
    .CLK(clk)
  );
  sky130_fd_sc_hd__dfrtp_1 \state[1]$_DFF_PN0_ (.D(state[0]), .CLK(clk), .Q(state[1]), .RESET_B(rst_n));
  sky130_fd_sc_hd__nand2_1 _1_ (.Y(\n.1 ), .B(state[1]), .A(state[0]));
  sky130_fd_sc_hd__inv_1 _2_ (.Y(n_1), .A(\n.1 ));
  sky130_fd_sc_hd__buf_2 _3_ (.X(N2), .A(n_1));
  sky130_fd_sc_hd__inv_1 _4_ (.A(N2), .Y(n2));
  sky130_fd_sc_hd__inv_1 _5_ (.A(n2), .Y(y));
  sky130_fd_sc_hd__conb_1 _6_ (.LO(low), .HI(high));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  sky130_fd_sc_hd__fill_1 FILLER_0 ();
  assign q = state[1];
endmodule
