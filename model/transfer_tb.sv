// The real-number model alone: the slope of ISLOPE against VOUT - VIN (Icarus, -g2012).
// VIN = 1.4 V, VOUT - VIN from -0.2 to 2.3 V in 0.01 V steps; at each, two cycles to settle,
// then a least-squares line through ISLOPE over 10 to 90% of the next cycle. Prints
// `dv_v slope_ua_per_us` a line (make model-transfer). The model runs with its defaults.
`timescale 1ns / 1ps
module transfer_tb;
  localparam real P        = 1000.0;  // ns, 1 MHz CLK
  localparam real VIN      = 1.4;     // V
  localparam int  N_SETTLE = 2;       // cycles at each point before the fit (TAU_EN 111 ns)
  localparam real T_FIT0   = 0.1 * P; // ns after the rising edge
  localparam real T_FIT1   = 0.9 * P;

  logic clk = 1'b0, en = 1'b0, hold = 1'b1;
  real  vout = VIN - 0.2, vin = VIN, islope;

  empas_model model (.vout(vout), .vin(vin), .clk(clk), .en(en), .hold(hold), .islope(islope));

  // rising edges a quarter update after k P, apart from the model's updates and the samples
  initial begin
    #(model.T_STEP / 4.0);
    forever begin
      clk = 1'b1;
      #(P / 2.0);
      clk = 1'b0;
      #(P / 2.0);
    end
  end

  initial begin
    real dv, tau, st, sx, stt, stx, n;
    #100.0 en = 1'b1;
    repeat (3) @(posedge clk);
    hold = 1'b0;
    $display("dv_v slope_ua_per_us");
    for (int i = 0; i <= 250; i++) begin
      dv   = (i - 20) * 0.01;
      vout = VIN + dv;
      repeat (N_SETTLE + 1) @(posedge clk);
      // samples half an update after each of the model's updates
      #(T_FIT0 + model.T_STEP / 4.0);
      st = 0.0; sx = 0.0; stt = 0.0; stx = 0.0; n = 0.0;
      for (tau = T_FIT0 + model.T_STEP / 4.0; tau <= T_FIT1; tau += model.T_STEP) begin
        st  += tau;
        sx  += islope;
        stt += tau * tau;
        stx += tau * islope;
        n   += 1.0;
        #(model.T_STEP);
      end
      // A/ns to uA/us
      $display("%.2f %.4f", dv, (n * stx - st * sx) / (n * stt - st * st) * 1.0e9);
    end
    $finish(0);
  end
endmodule
