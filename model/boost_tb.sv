// Peak-current-mode boost converter around the EMPAS real-number model (Icarus, -g2012).
// Prints a line per window, then `p2_pct = X`, the larger of the two windows' period-two figure.
// COMP = 0 runs the same loop with ISLOPE left out of the summing node. model/boost.sh runs it.
//   +vin=V +vout=V   input and regulated output (default 1.0 V and 2.86 V)
//   +dump=FILE       time_us il_a vout_v islope_ua over the last 20 cycles
//   +inject=HZ       loop gain instead: no load step (+load=A, default 100 mA), 10 mV at HZ in
//                    series with the amplifier's output from 100 us, measured over two periods
//                    from 200 us
`timescale 1ns / 1ps
module boost_tb;
  // Typical constants: the model's defaults, the typical corner's. The bench's parameters start
  // from them, and the sense gain is derived from them; the run stops if the model's defaults
  // have moved away from them.
  localparam real K_TYP      = 0.3238;
  localparam real VOFF_TYP   = -6.69e-3;
  localparam real R0_TYP     = 74.9e3;
  localparam real SQ_TYP     = 3.744e6;
  localparam real A0_TYP     = 0.569;
  localparam real T_RST_TYP  = 18.42;
  localparam real TAU_EN_TYP = 118.9;

  // the model's parameters, passed down
  parameter real K      = K_TYP;
  parameter real VOFF   = VOFF_TYP;
  parameter real R0     = R0_TYP;
  parameter real SQ     = SQ_TYP;
  parameter real A0     = A0_TYP;
  parameter real T_RST  = T_RST_TYP;
  parameter real TAU_EN = TAU_EN_TYP;
  parameter real T_STEP = 1.0;
  parameter int  COMP   = 1;        // 1: ISLOPE into the summing node; 0: left out

  // ---- power stage; switch and rectifier ideal, the rectifier blocks reverse current ----
  localparam real P     = 1000.0;   // ns, 1 MHz clock
  localparam real L     = 2.2e-6;   // H
  localparam real R_L   = 0.05;     // Ohm, winding of a 2.2 uH, 2 A power inductor
  localparam real C     = 10.0e-6;  // F, ceramic output capacitor
  localparam real R_C   = 0.005;    // Ohm, its ESR
  localparam real IO_LO = 0.100;    // A, current load before the step (continuous conduction)
  localparam real IO_HI = 0.300;    // A, after it: a 200 mA step

  // ---- modulator: on at each rising CLK edge, off when Ri IL + R_SUM ISLOPE reaches Vc ----
  localparam real R_SUM   = 20.0e3; // Ohm, summing resistor of the macro's bench
  localparam real D_MAX   = 0.90;   // maximum duty
  localparam real T_BLANK = 50.0;   // ns, leading-edge blanking (minimum on-time)

  // Sense gain, a number fixed at the typical corner: R_SUM dISLOPE/dt = 0.75 Ri (VOUT - VIN)/L
  // at the design point, dISLOPE/dt = SQ I1 from the typical constants, never from the bench's
  // parameters: a ramp that a corner or a fault weakens must show as period two.
  localparam real DV_DES = 1.86;        // V, VOUT - VIN at 1.0 V to 2.86 V
  localparam real D_DES  = 0.65;        // duty there
  localparam real M_COMP = 0.75;        // compensation per inductor down-slope
  localparam real DISLOPE_TYP = SQ_TYP * (K_TYP * DV_DES - VOFF_TYP) / R0_TYP;  // A/s: 30.44 uA/us
  localparam real RI = R_SUM * DISLOPE_TYP / (M_COMP * DV_DES / L);            // V/A: 0.960

  // ---- error amplifier: type II on VOUT, the feedback divider folded into the gains ----
  //   Vc = KP (1 + W_Z/s) / (1 + s/W_P) (VREF - VOUT)
  // Above its output pole the plant is (1 - D)/(Ri s C): KP sets the crossover FC. RHP zero
  // (1 - D)^2 VOUT/(2 pi L IOUT) = 84 kHz at 300 mA.
  localparam real PI2    = 6.283185307179586;
  localparam real FC     = 15.0e3;                              // Hz, under a fifth of the RHP zero
  localparam real KP     = PI2 * FC * C * RI / (1.0 - D_DES);   // V/V: 2.59
  localparam real W_Z    = PI2 * FC / 3.0;                      // rad/s, zero at a third of FC
  localparam real W_P    = PI2 * FC * 10.0;                     // rad/s, pole at 10 FC: ripple
  localparam real VC_MAX = 2.5;                   // V, the amplifier's swing (and its integrator's)

  // ---- run ----
  localparam real T_LOAD = 200.0e3;     // ns, the load step
  localparam real T_END  = 400.0e3;     // ns
  localparam int  N_WIN  = 40;          // cycles in each window (even), ending at T_LOAD and T_END
  localparam int  N_DUMP = 20;          // cycles dumped at the end
  localparam real T_INJ  = 200.0e3;     // ns, start of the loop gain's measurement (+inject)
  localparam real V_INJ  = 0.01;        // V, injected amplitude
  localparam real DT     = 5.0 * T_STEP; // ns, the stage's step: five of the model's updates
  localparam int  NP     = int'(P / DT);              // steps per cycle
  localparam int  K_MAX  = int'(D_MAX * P / DT);      // step at which the maximum duty ends
  localparam int  K_BLK  = int'(T_BLANK / DT);        // first step in which the comparator acts

  logic clk = 1'b0, en = 1'b0;
  wire  hold;
  real  vout, vin, islope;

  empas_seq seq (.clk(clk), .en(en), .hold(hold));
  // an idle copy of the model with its defaults, against which the typical constants are checked
  real idle_out;
  empas_model #(.T_STEP(1.0e12)) typ (.vout(0.0), .vin(0.0), .clk(1'b0), .en(1'b0), .hold(1'b1),
                                      .islope(idle_out));
  empas_model #(.K(K), .VOFF(VOFF), .R0(R0), .SQ(SQ), .A0(A0), .T_RST(T_RST), .TAU_EN(TAU_EN),
                .T_STEP(T_STEP))
    model (.vout(vout), .vin(vin), .clk(clk), .en(en), .hold(hold), .islope(islope));

  // EN: low for 100 ns, a power-on reset of the sequencer that the first CLK edge sees, then high
  initial #100.0 en = 1'b1;

  real vref, il, vcap, vc, integ, iload;
  bit  sw;

  // the stage for t_on ns with the switch on, then for the rest of DT with it off
  task stage(input real t_on);
    real t_off, dil, i_d;
    il   += (vin - R_L * il) / L * t_on * 1.0e-9;
    vcap -= iload / C * t_on * 1.0e-9;
    t_off = DT - t_on;
    i_d   = 0.0;                              // mean rectifier current over t_off
    if (t_off > 0.0 && il > 0.0) begin
      dil = (vin - R_L * il - vcap - R_C * (il - iload)) / L * t_off * 1.0e-9;
      if (il + dil > 0.0) begin
        i_d = il + dil / 2.0;
        il += dil;
      end else begin                          // the rectifier stops: discontinuous conduction
        i_d = il / 2.0 * il / -dil;
        il  = 0.0;
      end
    end
    vcap += (i_d - iload) / C * t_off * 1.0e-9;
    vout  = vcap + R_C * (((!sw && il > 0.0) ? il : 0.0) - iload);
  endtask

  // fs/2 DFT of IL in two windows, 0 before the step and 1 after it, over N_WIN * NP samples
  real w_sum[2], w_re[2], w_im[2], vmin[2], vmax[2], imin[2], imax[2];

  function automatic real p2_pct(input int i);   // amplitude at fs/2, % of the mean
    return 100.0 * 2.0 * $sqrt(w_re[i] * w_re[i] + w_im[i] * w_im[i]) / w_sum[i];
  endfunction

  initial begin : run
    real   d, dil, vs, r, t_cross, ramp0, isl_last, a_p;
    real   f_inj, io0, vea, t, g_re, g_im, c_re, c_im, t_re, t_im;
    int    n, k, j, n_end, n_load, n0[2], fd;
    string dump_file, what;

    if (typ.K != K_TYP || typ.VOFF != VOFF_TYP || typ.R0 != R0_TYP || typ.SQ != SQ_TYP ||
        typ.A0 != A0_TYP || typ.T_RST != T_RST_TYP || typ.TAU_EN != TAU_EN_TYP)
      $fatal(1, "boost_tb: the model's defaults (K %g VOFF %g R0 %g SQ %g A0 %g T_RST %g TAU_EN %g) %s",
             typ.K, typ.VOFF, typ.R0, typ.SQ, typ.A0, typ.T_RST, typ.TAU_EN,
             "are not the bench's typical constants, from which Ri is derived");
    vin   = 1.0;
    vref  = 2.86;
    io0   = IO_LO;
    f_inj = 0.0;
    void'($value$plusargs("vin=%f", vin));
    void'($value$plusargs("vout=%f", vref));
    void'($value$plusargs("inject=%f", f_inj));
    void'($value$plusargs("load=%f", io0));
    if (!(vin > 0.5 && vin < 3.6 && vref > vin + 0.1 && vref < 4.0))
      $fatal(1, "boost_tb: VIN %g V and VOUT %g V out of range", vin, vref);
    if (f_inj < 0.0 || f_inj > 200.0e3 || io0 < 0.0 || io0 > 1.0)
      $fatal(1, "boost_tb: injection %g Hz or load %g A out of range", f_inj, io0);
    fd = 0;
    if ($value$plusargs("dump=%s", dump_file)) begin
      fd = $fopen(dump_file, "w");
      if (fd == 0) $fatal(1, "boost_tb: cannot write %s", dump_file);
      $fdisplay(fd, "time_us il_a vout_v islope_ua");
    end

    // start near the operating point: VOUT precharged, IL at its valley, the amplifier preset
    // to the peak it must command (with the ramp of the typical corner when compensated)
    d     = 1.0 - vin / vref;
    iload = io0;
    dil   = vin * d * P * 1.0e-9 / L;       // A, ripple
    vcap  = vref;
    vout  = vref - R_C * iload;
    il    = iload * vref / vin - dil / 2.0;
    ramp0 = (COMP != 0) ? R_SUM * (K_TYP * (vref - vin) - VOFF_TYP) / R0_TYP
                          * (A0_TYP + SQ_TYP * (d * P - T_RST_TYP) * 1.0e-9) : 0.0;
    integ = RI * (il + dil) + ramp0;
    vea   = integ;
    vc    = integ;
    a_p   = 1.0 - $exp(-W_P * DT * 1.0e-9);
    sw    = 1'b0;
    isl_last = 0.0;
    g_re = 0.0; g_im = 0.0; c_re = 0.0; c_im = 0.0;

    if (f_inj > 0.0) begin                  // loop gain: no step, two periods from 200 us
      n_end  = int'((T_INJ + 2.0e9 / f_inj) / DT);
      n_load = n_end;
    end else begin
      n_end  = int'(T_END / DT);
      n_load = int'(T_LOAD / DT);
    end
    n0[0] = n_load - N_WIN * NP;
    n0[1] = n_end - N_WIN * NP;
    for (int i = 0; i < 2; i++) begin
      w_sum[i] = 0.0;
      w_re[i]  = 0.0;
      w_im[i]  = 0.0;
      vmin[i]  = 1.0e9;
      vmax[i]  = -1.0e9;
      imin[i]  = 1.0e9;
      imax[i]  = -1.0e9;
    end

    what = (COMP != 0) ? "ISLOPE into the summing node" : "no compensation";
    $display("boost: VIN %.3f V, VOUT %.3f V, duty %.3f, Ri %.4f V/A, %s", vin, vref, d, RI, what);

    // The stage steps half an update after the model, so ISLOPE was updated T_STEP/2 before.
    // Between updates the comparator follows ISLOPE's rise over the last step (a ramp held
    // as a staircase of 1 ns steps would give the crossing a jitter of an update).
    #(T_STEP / 2.0);
    for (n = 0; n < n_end; n++) begin
      k = n % NP;
      if (k == 0)      begin clk = 1'b1; sw = 1'b1; end     // switch on at each rising edge
      if (k == NP / 2) clk = 1'b0;
      if (k == K_MAX)  sw = 1'b0;                            // maximum duty
      iload = (n < n_load) ? io0 : io0 + IO_HI - IO_LO;
      if (fd != 0 && n >= n_end - N_DUMP * NP)
        $fdisplay(fd, "%.4f %.6f %.6f %.4f", $realtime * 1.0e-3, il, vout, islope * 1.0e6);
      r        = (islope > isl_last) ? (islope - isl_last) / DT : 0.0;   // A/ns
      isl_last = islope;

      if (sw) begin
        vs  = (COMP != 0) ? R_SUM * (islope + r * T_STEP / 2.0) : 0.0;   // V, at the step's start
        dil = (vin - R_L * il) / L * DT * 1.0e-9;                        // A, over the step
        if (k >= K_BLK && RI * (il + dil) + vs + ((COMP != 0) ? R_SUM * r * DT : 0.0) >= vc) begin
          t_cross = (vc - vs - RI * il) / (RI * dil / DT + ((COMP != 0) ? R_SUM * r : 0.0));
          t_cross = (t_cross < 0.0) ? 0.0 : (t_cross > DT) ? DT : t_cross;
          sw = 1'b0;
          stage(t_cross);
        end else
          stage(DT);
      end else
        stage(0.0);

      // error amplifier, and the injection in series with its output
      integ += W_Z * KP * (vref - vout) * DT * 1.0e-9;
      integ  = (integ < 0.0) ? 0.0 : (integ > VC_MAX) ? VC_MAX : integ;
      vea   += (integ + KP * (vref - vout) - vea) * a_p;
      vea    = (vea < 0.0) ? 0.0 : (vea > VC_MAX) ? VC_MAX : vea;
      vc     = vea;
      t      = ($realtime + DT) * 1.0e-9;     // s, at the step's end
      if (f_inj > 0.0 && t > T_INJ * 0.5e-9) begin
        vc += V_INJ * $sin(PI2 * f_inj * t);
        if (t > T_INJ * 1.0e-9) begin
          g_re += vea * $cos(PI2 * f_inj * t);
          g_im -= vea * $sin(PI2 * f_inj * t);
          c_re += vc * $cos(PI2 * f_inj * t);
          c_im -= vc * $sin(PI2 * f_inj * t);
        end
      end

      // the windows
      for (int i = 0; i < 2; i++) begin
        j = n - n0[i];
        if (j >= 0 && j < N_WIN * NP) begin
          w_sum[i] += il;
          w_re[i]  += il * $cos(PI2 / 2.0 * j / NP);
          w_im[i]  += il * $sin(PI2 / 2.0 * j / NP);
          if (vout < vmin[i]) vmin[i] = vout;
          if (vout > vmax[i]) vmax[i] = vout;
          if (il < imin[i]) imin[i] = il;
          if (il > imax[i]) imax[i] = il;
        end
      end
      #(DT);
    end
    if (fd != 0) $fclose(fd);

    if (f_inj > 0.0) begin                  // loop gain -VEA/VC, the feedback's sign taken out
      t_re = -(g_re * c_re + g_im * c_im) / (c_re * c_re + c_im * c_im);
      t_im = -(g_im * c_re - g_re * c_im) / (c_re * c_re + c_im * c_im);
      $display("loop gain at %.1f kHz, load %.3f A: magnitude %.3f, phase %.1f deg", f_inj * 1.0e-3,
               io0, $sqrt(t_re * t_re + t_im * t_im), $atan2(t_im, t_re) * 360.0 / PI2);
    end else begin
      for (int i = 0; i < 2; i++) begin
        what = (i == 0) ? "before" : "after";
        $display({"%s the step, %0d cycles to %.0f us: IL %.4f to %.4f A, mean %.4f A; ",
                  "VOUT %.4f to %.4f V; p2 %.4f %%"},
                 what, N_WIN, ((i == 0) ? T_LOAD : T_END) * 1.0e-3, imin[i], imax[i],
                 w_sum[i] / (N_WIN * NP), vmin[i], vmax[i], p2_pct(i));
      end
      $display("p2_pct = %.4f", (p2_pct(0) > p2_pct(1)) ? p2_pct(0) : p2_pct(1));
    end
    $finish(0);
  end
endmodule
