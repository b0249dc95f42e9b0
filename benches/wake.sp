wake: slope after EN rises (every cycle ending after EN + 5 us) and start-up of the self-biased clamp
* Run by benches/wake.tcl (command bench wake) with benches/wake_c.sp. Three runs, each from its
* own operating point:
*  a, b: one transient, two macro cores on the same CLK and EN: XDUTA at VOUT - VIN = 0.5 V
*        (VIN 1.8 / VOUT 2.3), XDUTB at 2.3 V (VIN 1.0 / VOUT 3.3). EN rises 50 ns before a rising
*        CLK edge (3.15 us), the worst phase: the sequencer releases HOLD at the fourth rising
*        edge, 3.05 us after EN, and leaves two cycles of settling before the first judged one.
*        It falls at 17.25 us, after the last cycle that the first wake's judgement reads (the
*        one ending at 17.2 us), and rises again 300 ns later, mid-cycle, while the bias lines and
*        the slow nodes still hold most of their charge (the second wake, its release at the
*        fourth rising edge after it, 21.2 us; its three judged cycles end at 23.2 to 25.2 us).
*        Each HOLD comes from its own copy of the wake-up sequencer rtl/empas_seq.sv,
*        co-simulated in Icarus by d_cosim (benches/wake_seq.sv, built by make rtl into
*        build/rtl/wake_seq.vvp); 25.25 us; wake_slope_a.dat, wake_slope_b.dat (time islope clk
*        en hold).
*  s:    EN rises at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) after a power-down operating point.
*  d:    from the operating point with EN high and VOUT at the clamp point (1.675 V, VIN 1.8 V),
*        where the servo has rested as long as it will; VOUT steps to 2.3 V at 3 us with a 100 ns
*        edge, 0.2 us before a rising CLK edge.
*        s and d run XDUTA alone with HOLD from a bench source (d_cosim loads Icarus once a
*        process, so only the first run co-simulates); they record I1 as the voltage across R0
*        (v(nr) - v(vi), I1 times R0); wake_start_s.dat, wake_start_d.dat.
* fsonly = 1 runs core B alone, its first wake only (to 17.25 us), and writes its I1 as
* wake_start_b.dat: the full-scale wake over mismatch samples.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
.if (fsonly == 0)
XDUTA avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core
.endif

* EN rises 50 ns before the rising CLK edge at 3.2 us (CLK rises at 0.2 us + n us)
.param ten = 3.15u
* EN's level at t = 0 in DVDD, in the operating point (d: 1, high)
.param en0 = 0
* the bench source's release in s and d, in us: HOLD falls 50 ns later, at a rising CLK edge, as
* the sequencer's (s: the fourth after EN)
.param thold = 6.15
.param vin_v = 1.8
.param vout_a = 2.3
.param vout_b = 2.3
.param tstep = 3u
* the short power-down of a, b and c: EN low from toff to ton2 (beyond the ends of s and d)
.param toff = 17.25u
.param ton2 = 17.55u
* 1: a, b and c, co-simulated; 0: s and d
.param cosim = 1
* 1: core B alone, its first wake
.param fsonly = 0
.csparam fsonly = {fsonly}

VVIN vin_s 0 {vin_v}
VVOUT vout_s 0 PWL(0 {vout_a} {tstep} {vout_a} {tstep+100n} {vout_b})
VEN en_s 0 PWL(0 {en0*dvdd} {ten} {en0*dvdd} {ten+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ton2} 0 {ton2+2n} {dvdd})
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.if (cosim == 1)
* ---- core B at full scale, with the bench of benches/empas_tb.inc around it
XDUTB avdd 0 dvdd voutb vinb ibiasb vrefb clkb enb islopeb holdb empas_core
VVINB vinb_s 0 1.0
VVOUTB voutb_s 0 3.3
RVOUTB voutb_s voutb 1
RVINB vinb_s vinb 1
RENB en_s enb 50
RCLKB clk_s clkb 50
RHOLDB holdb_s holdb 50
BIBB avddb ibxb i = 5u*min(max(v(en_s)/{dvdd}, 0), 1)
RIBB avddb ibxb 10meg
VAIBB ibxb ibiasb 0
RREFB vref_s vrefb 10k
CREFB vrefb 0 10p
VAMB islopeb vsumb 0
XRSUMB vsumb 0 0 rppd w=1u l=75.8u b=0
XMCMPB 0 vsumb 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u


* ---- the sequencers: [clk en] at DVDD/2 into Icarus, [hold_a hold_b] back at DVDD levels.
* Delays: 0.1 ns in (an input buffer), 0.5 ns in Icarus (the registers' clock to HOLD), and 2 ns
* edges out, as the bench's CLK and EN; Icarus resets both sequencers at t = 0 (wake_seq.sv)
ASEQIN [clk en] [clk_d en_d] seq_in
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)
ASEQ [clk_d en_d] [hold_a_d hold_b_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=0.5n
ASEQOUT [hold_a_d hold_b_d] [hold_s holdb_s] seq_out
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=2n t_fall=2n)
.else
* c and d: HOLD from the bench
VHOLD hold_s 0 PWL(0 {dvdd} {thold*1u+50n} {dvdd} {thold*1u+52n} 0)
.endif

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
if fsonly = 1
  * core B alone at full scale: its first wake, and its I1 from the same run
  save i(vamb) v(clk) v(en) v(holdb) v(xdutb.xclamp.nr) v(xdutb.vi)
  tran 2n 17.25u 0 10n
  let clk = v(clk)
  let en = v(en)
  let islope = i(vamb)
  let hold = v(holdb)
  wrdata wake_slope_b.dat islope clk en hold
  let i1 = v(xdutb.xclamp.nr) - v(xdutb.vi)
  let ev = v(en)
  wrdata wake_start_b.dat i1 ev
else
  save i(vam) i(vamb) v(clk) v(en) v(hold) v(holdb) v(vout) v(xduta.xclamp.nr) v(xduta.vi)
  * a, b: VOUT - VIN = 0.5 V on XDUTA, 2.3 V on XDUTB, sequencer co-simulated; two wakes
  tran 2n 25.25u 0 10n
  let clk = v(clk)
  let en = v(en)
  let islope = i(vam)
  let hold = v(hold)
  wrdata wake_slope_a.dat islope clk en hold
  let islope = i(vamb)
  let hold = v(holdb)
  wrdata wake_slope_b.dat islope clk en hold
  * s: EN at VOUT - VIN = 0.2 V after power-down, HOLD from the bench source
  alterparam cosim = 0
  alterparam vout_a = 2.0
  alterparam vout_b = 2.0
  reset
  tran 2n 10u 0 10n
  let i1 = v(xduta.xclamp.nr) - v(xduta.vi)
  let ev = v(en)
  wrdata wake_start_s.dat i1 ev
  * d: from the operating point with EN high at the clamp point, VOUT to VOUT - VIN = 0.5 V
  alterparam vout_a = 1.675
  alterparam vout_b = 2.3
  alterparam en0 = 1
  * HOLD falls at the first rising clock edge (0.2 us), as in the other decks
  alterparam thold = 0.15
  reset
  tran 2n 9u 0 10n
  let i1 = v(xduta.xclamp.nr) - v(xduta.vi)
  let ev = v(vout)
  wrdata wake_start_d.dat i1 ev
end
.endc
.end
