module rutherm_ctrl(clk, rst_n, rdy, done, flag);
  wire _0_;
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input rdy;
  wire rdy;
  output done;
  wire done;
  output [1:0] flag;
  wire [1:0] flag;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(rdy),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(done),
    .RESET_B(rst_n)
  );
  assign flag = {done, 1'h0};
endmodule
