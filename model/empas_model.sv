// EMPAS real-number model: ISLOPE from VOUT, VIN, CLK, EN and HOLD.
//   I1      = max(0, K (VOUT - VIN) - VOFF) / R0            level shift and clamp
//   I1(t)   follows I1 with the time constant TAU_EN        start-up and servo after EN
//   ISLOPE  = I1 (A0 + SQ (t - t_edge - T_RST))             ramp from each rising CLK edge
//   ISLOPE  = A0 I1 during the reset pulse; 0 while HOLD is high (the output held off) and
//             while EN is low
// I1 is the current that the servo node X carries (the clamp's copy into M8). The parameters
// are per corner, from block runs (benches/model.tcl, bench `model`); the defaults are the
// typical corner's from that bench (extracted core).
`timescale 1ns / 1ps
module empas_model #(
  parameter real K      = 0.3238,   // (V_O - V_I) / (VOUT - VIN) of the level shift
  parameter real VOFF   = -6.69e-3, // V, offset of level shift and clamp, at V_O - V_I
  parameter real R0     = 74.9e3,   // Ohm, the clamp's resistance, (V_O - V_I) / I1
  parameter real SQ     = 3.744e6,  // 1/s, ISLOPE's rate of rise per ampere of I1
  parameter real A0     = 0.569,    // ISLOPE at the ramp's start per ampere of I1
  parameter real T_RST  = 18.42,    // ns, from each rising CLK edge to the reset's end
  parameter real TAU_EN = 118.9,    // ns, settling of I1 after EN
  parameter real T_STEP = 1.0       // ns, output update step
) (
  input  real  vout,    // V
  input  real  vin,     // V
  input  logic clk,     // 1 MHz; the ramp resets at each rising edge
  input  logic en,      // low: power-down
  input  logic hold,    // high: ramp held in reset
  output real  islope   // A, sourced into the summing node
);
  real i1_final, i1, t_edge;

  initial begin
    i1     = 0.0;
    t_edge = 0.0;
    islope = 0.0;
  end

  always @(posedge clk) t_edge = $realtime;

  always #(T_STEP) begin
    i1_final = (K * (vout - vin) - VOFF) / R0;
    if (i1_final < 0.0) i1_final = 0.0;
    if (en !== 1'b1) i1 = 0.0;
    else             i1 = i1 + (i1_final - i1) * (1.0 - $exp(-T_STEP / TAU_EN));
    if (en !== 1'b1 || hold !== 1'b0)
      islope = 0.0;
    else if ($realtime - t_edge < T_RST)
      islope = A0 * i1;
    else
      islope = i1 * (A0 + SQ * ($realtime - t_edge - T_RST) * 1.0e-9);
  end
endmodule
