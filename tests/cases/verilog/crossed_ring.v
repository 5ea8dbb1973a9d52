// Four stages in a ring with one crossed link, so the bit toggles every period; stage 3 is an
// ecrl_and2_1 with B held true, so it passes A on
`timescale 1ns/1ps
`ifndef QUARTER
`define QUARTER 10
`endif
module crossed_ring;
  localparam real QUARTER = `QUARTER;
  localparam PERIODS = 12;
  localparam START_UP = 2;

  reg [1:4] VCLK;
  wire [1:4] Y, Y_N;
  reg held [1:4];
  integer errors, quarter, stage, period;
  reg value;

  ecrl_buf_1 stage1 (.A(Y_N[4]), .A_N(Y[4]), .Y(Y[1]), .Y_N(Y_N[1]), .VCLK(VCLK[1]));
  ecrl_buf_1 stage2 (.A(Y[1]), .A_N(Y_N[1]), .Y(Y[2]), .Y_N(Y_N[2]), .VCLK(VCLK[2]));
  ecrl_and2_1 stage3 (.A(Y[2]), .A_N(Y_N[2]), .B(1'b1), .B_N(1'b0), .Y(Y[3]), .Y_N(Y_N[3]), .VCLK(VCLK[3]));
  ecrl_buf_1 stage4 (.A(Y[3]), .A_N(Y_N[3]), .Y(Y[4]), .Y_N(Y_N[4]), .VCLK(VCLK[4]));

  // Stage k holds in quarter 4n + k of its period n
  task check_hold;
    begin
      stage = (quarter - 1) % 4 + 1;
      period = (quarter - stage) / 4;
      value = (Y[stage] ^ Y_N[stage]) === 1'b1 ? Y[stage] : 1'bx;
      if (period >= START_UP) begin
        if (value === 1'bx) begin
          errors = errors + 1;
          $display("miss: stage %0d period %0d: hold ends with Y=%b Y_N=%b", stage, period, Y[stage], Y_N[stage]);
        end else begin
          if (held[stage] !== 1'bx && value !== !held[stage]) begin
            errors = errors + 1;
            $display("miss: stage %0d period %0d: %b, same as the period before", stage, period, value);
          end
          // stage 1 reads stage 4 of the period before, crossed
          if (stage == 1 && held[4] !== 1'bx && value !== !held[4]) begin
            errors = errors + 1;
            $display("miss: stage 1 period %0d: %b, stage 4 held %b", period, value, held[4]);
          end
          if (stage > 1 && held[stage - 1] !== 1'bx && value !== held[stage - 1]) begin
            errors = errors + 1;
            $display("miss: stage %0d period %0d: %b, stage %0d held %b",
                     stage, period, value, stage - 1, held[stage - 1]);
          end
        end
      end
      held[stage] = value;
    end
  endtask

  initial begin
    errors = 0;
    for (stage = 1; stage <= 4; stage = stage + 1)
      held[stage] = 1'bx;
    for (quarter = 0; quarter < 4 * PERIODS; quarter = quarter + 1) begin
      // each clock waits for its first rise, then is high for evaluate and hold
      for (stage = 1; stage <= 4; stage = stage + 1)
        VCLK[stage] = quarter >= stage - 1 && (quarter - stage + 1) % 4 < 2;
      #(QUARTER - 1);
      if (quarter >= 1)
        check_hold;
      #1;
    end
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
