// Drives ecrl_jkff_1 from a stimulus file (J J_N K K_N VCLK1 VCLK2 VCLK3 VCLK4 a line) and prints every output after each step
`timescale 1ns/1ps
module jkff_phases;
  localparam STEPS = 256;
  reg [7:0] stimulus [0:STEPS - 1];
  reg J, J_N, K, K_N, VCLK1, VCLK2, VCLK3, VCLK4;
  wire Q, Q_N, Q1, Q1_N, Q2, Q2_N, Q3, Q3_N;
  integer step;

  ecrl_jkff_1 dut (.J(J), .J_N(J_N), .K(K), .K_N(K_N), .Q(Q), .Q_N(Q_N), .Q1(Q1), .Q1_N(Q1_N),
                   .Q2(Q2), .Q2_N(Q2_N), .Q3(Q3), .Q3_N(Q3_N),
                   .VCLK1(VCLK1), .VCLK2(VCLK2), .VCLK3(VCLK3), .VCLK4(VCLK4));

  initial begin
    for (step = 0; step < STEPS; step = step + 1)
      stimulus[step] = 8'bxxxxxxxx;
    $readmemb(`STIMULUS, stimulus);
    for (step = 0; step < STEPS && stimulus[step] !== 8'bxxxxxxxx; step = step + 1) begin
      {J, J_N, K, K_N, VCLK1, VCLK2, VCLK3, VCLK4} = stimulus[step];
      #10;
      $display("step %0d Q=%b Q_N=%b Q1=%b Q1_N=%b Q2=%b Q2_N=%b Q3=%b Q3_N=%b",
               step, Q, Q_N, Q1, Q1_N, Q2, Q2_N, Q3, Q3_N);
    end
    $finish;
  end
endmodule
