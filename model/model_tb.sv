// EMPAS real-number model at one operating point, as the macro's transfer and model decks drive
// the transistors: EN high from the start, CLK rising at 0.2 us + n us, HOLD until the first
// rising edge. Writes `time islope clk` (s, A, 0 or 1) every T_OUT from 0 to T_END into +out=FILE, the
// format of an ngspice wrdata file, for the same measurement as the transistors' run.
//   vvp model_tb.vvp +vout=2.55 +vin=1.4 +out=model_tb.dat
`timescale 1ns / 1ps
module model_tb;
  parameter real K      = 0.3238;   // the model's defaults (typical); the model bench gives each
  parameter real VOFF   = -6.69e-3;
  parameter real R0     = 74.9e3;
  parameter real SQ     = 3.744e6;
  parameter real A0     = 0.454;
  parameter real T_RST  = 16.85;
  parameter real TAU_EN = 111.0;
  localparam real P     = 1000.0;   // ns, 1 MHz
  localparam real T_END = 6250.0;   // ns, as the macro's model deck
  localparam real T_OUT = 2.0;      // ns, output step

  real vout, vin, islope;
  logic clk = 1'b0, en = 1'b1, hold = 1'b1;
  string out;
  int fd;

  empas_model #(.K(K), .VOFF(VOFF), .R0(R0), .SQ(SQ), .A0(A0), .T_RST(T_RST), .TAU_EN(TAU_EN))
    dut (.vout(vout), .vin(vin), .clk(clk), .en(en), .hold(hold), .islope(islope));

  initial begin
    if (!$value$plusargs("vout=%f", vout) || !$value$plusargs("vin=%f", vin) ||
        !$value$plusargs("out=%s", out)) begin
      $display("model_tb: give +vout=V +vin=V +out=FILE");
      $fatal(1);
    end
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("model_tb: cannot write %s", out);
      $fatal(1);
    end
    $fdisplay(fd, "time islope clk");
    #200.0;
    forever begin
      clk = 1'b1;
      #10.0 hold = 1'b0;
      #(P / 2 - 10.0) clk = 1'b0;
      #(P / 2);
    end
  end

  // samples halfway between the model's 1 ns updates, so none is taken at an update
  initial begin
    #0.5;
    while ($realtime <= T_END) begin
      $fdisplay(fd, "%.6e %.9e %0d", $realtime * 1.0e-9, islope, clk);
      #(T_OUT);
    end
    $fclose(fd);
    $finish;
  end
endmodule
