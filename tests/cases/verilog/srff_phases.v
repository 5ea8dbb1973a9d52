// Drives ecrl_srff_1 from a stimulus file (S R VCLK a line) and prints both outputs after each step
`timescale 1ns/1ps
module srff_phases;
  localparam STEPS = 128;
  reg [2:0] stimulus [0:STEPS - 1];
  reg S, R, VCLK;
  wire Q, Q_N;
  integer step;

  ecrl_srff_1 dut (.S(S), .R(R), .Q(Q), .Q_N(Q_N), .VCLK(VCLK));

  initial begin
    for (step = 0; step < STEPS; step = step + 1)
      stimulus[step] = 3'bxxx;
    $readmemb(`STIMULUS, stimulus);
    for (step = 0; step < STEPS && stimulus[step] !== 3'bxxx; step = step + 1) begin
      {S, R, VCLK} = stimulus[step];
      #10;
      $display("step %0d Q=%b Q_N=%b", step, Q, Q_N);
    end
    $finish;
  end
endmodule
