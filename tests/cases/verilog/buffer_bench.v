// ecrl_buf_1 model against the stage's state table, one step at a time
`timescale 1ns/1ps
module buffer_bench;
  reg A, A_N, VCLK;
  wire Y, Y_N;
  integer errors;

  ecrl_buf_1 dut (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .VCLK(VCLK));

  task step(input a, input a_n, input clock, input y, input y_n, input [8*40-1:0] what);
    begin
      A = a; A_N = a_n; VCLK = clock;
      #1;
      if (Y !== y || Y_N !== y_n) begin
        errors = errors + 1;
        $display("miss: %0s: Y=%b Y_N=%b, expected %b %b", what, Y, Y_N, y, y_n);
      end
    end
  endtask

  initial begin
    errors = 0;
    step(0, 0, 0, 0, 0, "power-up with the clock low");
    step(0, 0, 1, 0, 1, "power-up state, P1 wider");
    step(1, 0, 0, 0, 0, "data moves while the clock is low");
    step(1, 0, 1, 1, 0, "set while the clock is high");
    step(0, 0, 1, 1, 0, "hold on 0/0 as the stage before recovers");
    step(0, 0, 0, 0, 0, "recovered");
    step(0, 1, 0, 0, 0, "data moves while the clock is low");
    step(0, 1, 1, 0, 1, "reset while the clock is high");
    step(0, 0, 1, 0, 1, "hold on 0/0 after a reset");
    step(1, 0, 1, 1, 0, "open while the clock is high");
    step(0, 0, 0, 0, 0, "recovered");
    step(1, 0, 0, 0, 0, "data while the clock is low");
    step(0, 0, 0, 0, 0, "data gone before the clock rises");
    step(0, 0, 1, 1, 0, "state kept from the last hold");
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
