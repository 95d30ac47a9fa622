module truncated(a, y);
  input a;
  output y;
  wire n;
  sky130_fd_sc_hd__inv_1 _0_ (.A(a), .Y(n));
  sky130_fd_sc_hd__inv_1 _1_ (.A(n), .
