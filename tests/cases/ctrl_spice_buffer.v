module buffer(a, x);
  input a;
  output x;
  sky130_fd_sc_hd__buf_2 _0_ (.A(a), .X(x));
endmodule
