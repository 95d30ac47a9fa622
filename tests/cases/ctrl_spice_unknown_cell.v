module unknown(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__nand9_1 _0_ (.A(a), .B(b), .Y(y));
endmodule
