// Drives ecrl_and2_1 from a stimulus file (A A_N B B_N VCLK a line) and prints both outputs after each step
`timescale 1ns/1ps
module and2_phases;
  localparam STEPS = 64;
  reg [4:0] stimulus [0:STEPS - 1];
  reg A, A_N, B, B_N, VCLK;
  wire Y, Y_N;
  integer step;

  ecrl_and2_1 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N), .VCLK(VCLK));

  initial begin
    for (step = 0; step < STEPS; step = step + 1)
      stimulus[step] = 5'bxxxxx;
    $readmemb(`STIMULUS, stimulus);
    for (step = 0; step < STEPS && stimulus[step] !== 5'bxxxxx; step = step + 1) begin
      {A, A_N, B, B_N, VCLK} = stimulus[step];
      #10;
      $display("step %0d Y=%b Y_N=%b", step, Y, Y_N);
    end
    $finish;
  end
endmodule
