// EMPAS wake-up sequencer with the macro's real-number model: self-checking bench (Icarus, -g2012).
// Prints `failures = N` (function) and `x_outputs = N` (reset test); benches/seq.sh runs it.
`timescale 1ns / 1ps
module seq_tb;
  parameter int  N_HOLD = 2;         // the sequencer's count, as built
  localparam real P      = 1000.0;   // ns, 1 MHz CLK
  localparam real T_STEP = 1.0;      // ns, the model's update step (its default)
  localparam int  K_REL  = 2 + N_HOLD;  // HOLD falls at this rising edge after EN rises

  logic clk, en;
  wire  hold;
  real  vout = 2.3, vin = 1.8;       // VOUT - VIN = 0.5 V: I1 about 2.2 uA
  real  islope;

  empas_seq #(.N_HOLD(N_HOLD)) dut (.clk(clk), .en(en), .hold(hold));
  empas_model model (.vout(vout), .vin(vin), .clk(clk), .en(en), .hold(hold), .islope(islope));

  // EN low from the start (the sequencer's only reset), CLK running: rising edges at 500 + k P
  initial begin
    $timeformat(-9, 3, " ns", 0);
    en  = 1'b0;
    clk = 1'b0;
    forever #(P / 2) clk = ~clk;
  end

  int  failures = 0, x_outputs = 0;
  int  n_edges = 0;             // rising CLK edges since EN rose (EN high at each)
  int  releases = 0, exp_releases = 0;
  int  n_edge_checks = 0, n_async_checks = 0, n_off = 0, n_held = 0, n_ramp = 0, n_x = 0;
  real t_en_rise = -1.0e9, t_en_fall = 0.0, t_hold_move = 0.0, t_posedge = -1.0e9;
  real t_release = 1.0e18;      // HOLD's last fall; 1e18 while held
  real last_islope = 0.0, last_edge_seen = -1.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t: %s (en=%b hold=%b edges=%0d islope=%g)", $realtime, what, en, hold,
             n_edges, islope);
  endtask

  // ---- HOLD against EN and CLK ----
  always @(posedge en) begin
    n_edges   = 0;
    t_en_rise = $realtime;
  end

  // HOLD is high as soon as EN falls, asynchronously (1 ps later, no CLK edge)
  always @(negedge en) begin
    t_en_fall = $realtime;
    t_release = 1.0e18;
    #0.001;
    n_async_checks++;
    if (hold !== 1'b1) fail("HOLD not high right after EN fell");
  end

  // After each rising edge: HOLD high up to edge K_REL - 1, low from edge K_REL on
  always @(posedge clk) begin
    t_posedge = $realtime;
    if (en === 1'b1) n_edges++;
    #0.01;
    if (en === 1'b1) begin
      n_edge_checks++;
      if (n_edges < K_REL && hold !== 1'b1)
        fail($sformatf("HOLD fell early, at edge %0d of %0d", n_edges, K_REL));
      if (n_edges >= K_REL && hold !== 1'b0)
        fail($sformatf("HOLD still high at edge %0d, due low at %0d", n_edges, K_REL));
    end
  end

  // HOLD moves only at a rising CLK edge (falling) or when EN falls (rising)
  always @(hold) begin
    t_hold_move = $realtime;
    if ($realtime > 0.0) begin
      if (hold === 1'b0) begin
        releases++;
        t_release = $realtime;
        if ($realtime != t_posedge) fail("HOLD fell between CLK edges");
      end else if (hold === 1'b1) begin
        if (en !== 1'b0 || $realtime != t_en_fall) fail("HOLD rose without EN falling");
      end
    end
  end

  // ---- The model's ISLOPE, sampled between its 1 ns updates, where nothing moved within 1.5 ns ----
  always begin
    #0.5;
    forever begin
      if ($realtime - t_hold_move > 1.5 && $realtime - t_en_rise > 1.5 &&
          $realtime - t_en_fall > T_STEP + 0.5 && $realtime - t_posedge > 1.5) begin
        if (en === 1'b0) begin
          n_off++;
          if (islope != 0.0) fail("ISLOPE not 0 with EN low");
        end else if (hold === 1'b1) begin
          n_held++;
          if (model.i1 <= 0.0) fail("I1 not positive with EN high");
          if (islope != 0.0) fail("ISLOPE not 0 while HOLD is high");
        end else if (t_posedge > t_release + 1.5 && $realtime - t_posedge > model.T_RST + 1.5) begin
          // a whole cycle after the release: the ramp rises from its reset level
          n_ramp++;
          if (!(islope > model.A0 * model.i1)) fail("ISLOPE not above its reset level after release");
          if (t_posedge == last_edge_seen && !(islope > last_islope))
            fail("ISLOPE not rising after release");
          last_islope    = islope;
          last_edge_seen = t_posedge;
        end
      end
      #5.0;
    end
  end

  // ---- Reset test: HOLD at every CLK edge, and at fixed times after EN goes low at start-up ----
  always @(clk) begin
    #0.001;
    n_x++;
    if ($isunknown(hold)) begin
      x_outputs++;
      $display("X %0t: HOLD = %b at a CLK edge", $realtime, hold);
    end
  end

  initial begin : startup_samples
    static real at[7] = '{0.001, 0.01, 0.1, 1.0, 10.0, 100.0, 499.0};
    real t0;
    t0 = $realtime;
    foreach (at[i]) begin
      #(t0 + at[i] - $realtime);
      n_x++;
      if ($isunknown(hold)) begin
        x_outputs++;
        $display("X %0t: HOLD = %b, %g ns after EN went low", $realtime, hold, at[i]);
      end
    end
  end

  // ---- Scenarios: EN raised at a phase after a rising CLK edge ----
  task automatic rise_at(input real phase);
    @(posedge clk);
    #(phase);
    en = 1'b1;
  endtask

  // EN high through the release and `cycles` more edges, then low at `drop` after an edge
  task automatic full(input real phase, input real drop, input int cycles);
    rise_at(phase);
    exp_releases++;
    repeat (K_REL + cycles) @(posedge clk);
    #(drop);
    en = 1'b0;
    #(1.7 * P);
  endtask

  // EN dropped mid-count, after `k` edges (k < K_REL), then raised again for a full release
  task automatic mid(input real phase, input int k, input real drop, input real low_for);
    rise_at(phase);
    repeat (k) @(posedge clk);
    #(drop);
    en = 1'b0;
    #(low_for);
    en = 1'b1;                           // a new rise: the count starts over
    exp_releases++;
    repeat (K_REL + 2) @(posedge clk);
    #(300.0);
    en = 1'b0;
    #(1.3 * P);
  endtask

  initial begin
    #(3.2 * P);                          // EN low for three cycles after start-up
    full(250.0, 300.0, 5);               // a quarter cycle after an edge
    full(500.0, 999.0, 4);               // at the falling edge; dropped 1 ns before an edge
    full(750.0, 0.1, 3);                 // dropped 100 ps after an edge
    full(999.0, 500.0, 3);               // 1 ns before an edge
    full(999.9, 20.0, 3);                // 100 ps before an edge
    full(0.1, 10.0, 3);                  // 100 ps after an edge (that edge does not count)
    full(1.0, 700.0, 2);                 // 1 ns after an edge
    for (int k = 0; k < K_REL; k++)
      mid(400.0 + 100.0 * k, k, 600.0, 1.4 * P);   // dropped before each edge of the count
    mid(200.0, K_REL - 1, 999.5, 0.3);   // a 300 ps drop just before the release edge
    mid(650.0, 1, 100.0, 50.0);          // a 50 ns drop between edges
    #(2.0 * P);

    if (releases != exp_releases)
      fail($sformatf("%0d releases of HOLD, %0d expected", releases, exp_releases));
    // every check must have run
    if (n_edge_checks == 0 || n_async_checks == 0 || n_off == 0 || n_held == 0 || n_ramp == 0)
      fail("a check never ran");
    $display("checks: %0d at edges, %0d at EN falls, ISLOPE %0d off, %0d held, %0d ramping; %0d releases",
             n_edge_checks, n_async_checks, n_off, n_held, n_ramp, releases);
    $display("reset test: %0d samples of HOLD", n_x);
    $display("x_outputs = %0d", x_outputs);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
