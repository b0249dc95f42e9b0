// EMPAS real-number model at one operating point, as the macro's transfer and model decks drive
// the transistors: EN high from the start, CLK rising at 0.2 us + n us, HOLD until the first
// rising edge. Writes `time islope clk` (s, A, 0 or 1) every T_OUT from 0 to T_END into +out=FILE, the
// format of an ngspice wrdata file, for the same measurement as the transistors' run.
//   iverilog -g2012 -o model_tb.vvp model/empas_model.sv model/model_tb.sv [PARAMS.sv]
//   vvp model_tb.vvp +vout=2.55 +vin=1.4 +out=model_tb.dat
`timescale 1ns / 1ps
module model_tb;
  localparam real P     = 1000.0;   // ns, 1 MHz
  localparam real T_END = 6250.0;   // ns, as the macro's model deck
  localparam real T_OUT = 2.0;      // ns, output step

  real vout, vin, islope;
  logic clk = 1'b0, en = 1'b1, hold = 1'b1;
  string out;
  int fd;

  // the model with its defaults, or a corner's parameters set by defparam on model_tb.dut
  // from a second top module (benches/model.tcl writes it from the model bench's parameter file)
  empas_model dut (.vout(vout), .vin(vin), .clk(clk), .en(en), .hold(hold), .islope(islope));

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
