// EMPAS wake bench: two copies of the wake-up sequencer for d_cosim (simulation="ivlng"), one for
// each macro core of benches/wake.sp. One input vector and one output vector, first net first:
// the deck's [clk en] are in[1] and in[0], its [hold_a hold_b] out[1] and out[0].
`timescale 1ns / 1ps
module wake_seq (
  input  logic [1:0] in,   // [clk, en] from the deck's adc_bridge
  output logic [1:0] out   // [hold_a, hold_b] to the deck's dac_bridge
);
  // d_cosim sets its inputs to 0 before any process waits on them, so EN's low level at t = 0
  // is no event to `negedge en`. This copy runs once at t = 0 (x to 0): the sequencers reset
  // there, and HOLD is high from t = 0 until the counted edge, as the RTL means.
  logic clk, en;
  always_comb {clk, en} = in;

  empas_seq seq_a (.clk(clk), .en(en), .hold(out[1]));   // core A, VOUT - VIN = 0.5 V
  empas_seq seq_b (.clk(clk), .en(en), .hold(out[0]));   // core B, VOUT - VIN = 2.3 V
endmodule
