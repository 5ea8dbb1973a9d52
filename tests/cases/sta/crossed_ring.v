// four ecrl_buf_1 on four phases, stage 1 fed crossed, for static timing
module ring (VCLK1, VCLK2, VCLK3, VCLK4, Y4);
  input VCLK1, VCLK2, VCLK3, VCLK4;
  output Y4;
  wire y1, y1n, y2, y2n, y3, y3n, y4n;
  ecrl_buf_1 s1 (.A(y4n), .A_N(Y4), .Y(y1), .Y_N(y1n), .VCLK(VCLK1));
  ecrl_buf_1 s2 (.A(y1), .A_N(y1n), .Y(y2), .Y_N(y2n), .VCLK(VCLK2));
  ecrl_buf_1 s3 (.A(y2), .A_N(y2n), .Y(y3), .Y_N(y3n), .VCLK(VCLK3));
  ecrl_buf_1 s4 (.A(y3), .A_N(y3n), .Y(Y4), .Y_N(y4n), .VCLK(VCLK4));
endmodule
