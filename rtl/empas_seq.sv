// EMPAS wake-up sequencer, DVDD domain. EN is the macro's power-down pin (low = off) and the
// sequencer's only reset: while EN is low, HOLD is high and every register is cleared. After EN
// rises, a two-stage synchroniser brings it into the CLK domain, and HOLD stays high for N_HOLD
// more rising CLK edges. HOLD falls at the (2 + N_HOLD)-th rising edge after EN rises.
`timescale 1ns / 1ps
module empas_seq #(
  parameter int N_HOLD = 2  // cycles of reset after the synchroniser; set from the wake bench
) (
  input  logic clk,   // the converter's 1 MHz clock
  input  logic en,    // asynchronous enable, low resets
  output logic hold   // ramp held in reset while high
);
  localparam int W = $clog2(N_HOLD + 1);

  logic       sync1, en_sync;
  logic [W-1:0] cnt;

  // synchroniser: released by EN, set by CLK
  always_ff @(posedge clk or negedge en)
    if (!en) {en_sync, sync1} <= 2'b00;
    else     {en_sync, sync1} <= {sync1, 1'b1};

  // counted cycles; HOLD is a register, so it has no glitch
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      cnt  <= '0;
      hold <= 1'b1;
    end else if (en_sync && cnt != W'(N_HOLD)) begin
      cnt  <= cnt + 1'b1;
      hold <= (cnt + 1'b1) != W'(N_HOLD);
    end
endmodule
