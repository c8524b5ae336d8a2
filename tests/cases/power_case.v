module rutherm_ctrl (clk, a, y);
  input clk;
  input a;
  output y;

  sky130_fd_sc_hd__inv_1 invert (.A(a), .Y(y));
endmodule
