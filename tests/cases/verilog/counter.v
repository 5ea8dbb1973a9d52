// The paper's 4-bit counter of four ecrl_jkff_1 and three ecrl_and2_1, sampled in the middle of VCLK1's hold
`timescale 1ns/1ps
`ifndef QUARTER
`define QUARTER 10
`endif
module counter;
  localparam real QUARTER = `QUARTER;
  localparam PERIODS = 20;

  reg [1:4] VCLK;
  wire [0:3] T, T_N, Q, Q_N, Q1, Q1_N, Q2, Q2_N, Q3, Q3_N;
  wire P01, P01_N;
  reg [3:0] state;
  integer quarter, stage, bit;

  // toggle inputs, as in the Block table
  assign T[0] = 1'b1;
  assign T_N[0] = 1'b0;
  assign T[1] = Q3[0];
  assign T_N[1] = Q3_N[0];
  ecrl_and2_1 and2_a (.A(Q2[0]), .A_N(Q2_N[0]), .B(Q2[1]), .B_N(Q2_N[1]), .Y(T[2]), .Y_N(T_N[2]), .VCLK(VCLK[4]));
  ecrl_and2_1 and2_b (.A(Q1[0]), .A_N(Q1_N[0]), .B(Q1[1]), .B_N(Q1_N[1]), .Y(P01), .Y_N(P01_N), .VCLK(VCLK[3]));
  ecrl_and2_1 and2_c (.A(P01), .A_N(P01_N), .B(Q2[2]), .B_N(Q2_N[2]), .Y(T[3]), .Y_N(T_N[3]), .VCLK(VCLK[4]));

  // flip-flop i toggles when T_i is 1, with J = K = T_i
  genvar i;
  generate
    for (i = 0; i < 4; i = i + 1) begin : flipflop
      ecrl_jkff_1 jkff (.J(T[i]), .J_N(T_N[i]), .K(T[i]), .K_N(T_N[i]),
                        .Q(Q[i]), .Q_N(Q_N[i]), .Q1(Q1[i]), .Q1_N(Q1_N[i]),
                        .Q2(Q2[i]), .Q2_N(Q2_N[i]), .Q3(Q3[i]), .Q3_N(Q3_N[i]),
                        .VCLK1(VCLK[1]), .VCLK2(VCLK[2]), .VCLK3(VCLK[3]), .VCLK4(VCLK[4]));
    end
  endgenerate

  initial begin
    for (quarter = 0; quarter < 4 * PERIODS; quarter = quarter + 1) begin
      // each clock waits for its first rise, then is high for evaluate and hold
      for (stage = 1; stage <= 4; stage = stage + 1)
        VCLK[stage] = quarter >= stage - 1 && (quarter - stage + 1) % 4 < 2;
      #(QUARTER / 2);

      // VCLK1 holds in quarter 4n + 1; a pair that is not complementary reads x
      if (quarter % 4 == 1) begin
        for (bit = 0; bit < 4; bit = bit + 1)
          state[bit] = (Q[bit] ^ Q_N[bit]) === 1'b1 ? Q[bit] : 1'bx;
        $display("period %0d state %b", quarter / 4, state);
      end
      #(QUARTER / 2);
    end
    $finish;
  end
endmodule
