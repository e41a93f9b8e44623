// Power-down and wake sequencer of the modulator.
`timescale 1ns / 1ps

module porlune_sequencer (
    input  logic clock,
    input  logic power_down,
    output logic bias_enable,
    output logic clock_enable,
    output logic resonator_reset,
    output logic valid
);

  // STEPS
  // The step register holds the outputs themselves, in the order
  // bias_enable, clock_enable, resonator_reset, valid.
  localparam logic [3:0] OFF = 4'b0000;
  localparam logic [3:0] BIAS = 4'b1000;
  localparam logic [3:0] RESET = 4'b1110;
  localparam logic [3:0] SETTLE = 4'b1100;
  localparam logic [3:0] RUN = 4'b1101;

  localparam logic [3:0] BIAS_LAST = 4'd15;  // 16 cycles
  localparam logic [3:0] RESET_LAST = 4'd3;  // 4 cycles
  localparam logic [3:0] SETTLE_LAST = 4'd1;  // 2 cycles

  logic       released;
  logic [3:0] step;
  logic [3:0] step_next;
  logic [3:0] count;
  logic [3:0] count_next;

  assign {bias_enable, clock_enable, resonator_reset, valid} = step;

  // NEXT STEP
  // Any step or count that the sequence never holds falls through to OFF
  // with a zero count, which is the start of the sequence.
  always_comb begin
    step_next  = OFF;
    count_next = 4'd0;
    case (step)
      OFF: begin
        if (count == 4'd0) step_next = BIAS;
      end
      BIAS: begin
        if (count == BIAS_LAST) begin
          step_next = RESET;
        end else begin
          step_next  = BIAS;
          count_next = count + 4'd1;
        end
      end
      RESET: begin
        if (count == RESET_LAST) begin
          step_next = SETTLE;
        end else if (count < RESET_LAST) begin
          step_next  = RESET;
          count_next = count + 4'd1;
        end
      end
      SETTLE: begin
        if (count == SETTLE_LAST) begin
          step_next = RUN;
        end else if (count < SETTLE_LAST) begin
          step_next  = SETTLE;
          count_next = count + 4'd1;
        end
      end
      RUN: begin
        if (count == 4'd0) step_next = RUN;
      end
      default: ;
    endcase
  end

  // FLOPS
  // released and bias_enable form the two-stage synchronizer of the
  // power_down release. From OFF only bias_enable takes the value of
  // released, and the other flops are held at zero whatever it resolves to.
  always_ff @(posedge clock or posedge power_down) begin
    if (power_down) begin
      released <= 1'b0;
      step     <= OFF;
      count    <= 4'd0;
    end else begin
      released <= 1'b1;
      step     <= released ? step_next : OFF;
      count    <= released ? count_next : 4'd0;
    end
  end

endmodule
