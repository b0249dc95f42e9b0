wake: slope after EN rises (every cycle ending after EN + 5 us) and start-up of the self-biased clamp
* Three runs, each from its own operating point:
*  a, b: one transient, two macro cores on the same CLK and EN: XDUTA at VOUT - VIN = 0.5 V
*        (VIN 1.8 / VOUT 2.3), XDUTB at 2.3 V (VIN 1.0 / VOUT 3.3). EN rises at a seeded CLK
*        phase after a power-down operating point (the first wake), falls at 17.25 us, after the
*        last cycle that the first wake's judgement has always read (the one ending at 17.2 us),
*        and rises again 300 ns later, while the bias lines and the slow nodes still hold most of
*        their charge (the second wake, its release at the fourth rising edge after it, 21.2 us;
*        its three judged cycles end at 23.2 to 25.2 us). Each HOLD comes from its own copy of
*        the wake-up sequencer rtl/empas_seq.sv, co-simulated in Icarus by d_cosim
*        (benches/wake_seq.sv, built by make rtl into build/rtl/wake_seq.vvp); 25.25 us;
*        wake_slope_a.dat, wake_slope_b.dat (time islope clk en hold).
*  c:    EN rises at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) after a power-down operating point.
*  d:    EN high; VOUT steps from 1.675 V (clamped, VIN 1.8) to 2.3 V with a 100 ns edge.
*        c and d run XDUTA alone with HOLD from a bench source (d_cosim loads Icarus once a
*        process, so only the first run co-simulates); they record I1 as the voltage across R0
*        (v(nr) - v(vi), I1 times R0); wake_start_*.dat.
* meas/post_wake.tcl computes err_pct, startup_us, release_us, release_edge and wake_peak_pct,
* each wake of a slope file judged on its own.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUTA avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

* the EN edge's phase within the clock cycle, drawn from the run's seed
.param ph = aunif(0.5, 0.45)
.param ten = {3u + ph*1u}
* the bench source's release in c: the fourth rising CLK edge after EN, as the sequencer's
* (CLK rises at 0.2 us + n us)
.param thold = {ceil(ten/1u - 0.2) + 3.2u/1u}
.param vin_v = 1.8
.param vout_a = 2.3
.param vout_b = 2.3
.param tstep = 3u
* the short power-down of a and b: EN low from toff to ton2 (beyond the ends of c and d)
.param toff = 17.25u
.param ton2 = 17.55u
* 1: a and b, co-simulated; 0: c and d
.param cosim = 1

VVIN vin_s 0 {vin_v}
VVOUT vout_s 0 PWL(0 {vout_a} {tstep} {vout_a} {tstep+100n} {vout_b})
VEN en_s 0 PWL(0 0 {ten} 0 {ten+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ton2} 0 {ton2+2n} {dvdd})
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
* c: EN at VOUT - VIN = 0.2 V after power-down, HOLD from the bench source
alterparam cosim = 0
alterparam vout_a = 2.0
alterparam vout_b = 2.0
reset
tran 2n 10u 0 10n
let i1 = v(xduta.xclamp.nr) - v(xduta.vi)
let ev = v(en)
wrdata wake_start_c.dat i1 ev
* d: VOUT from the clamp point to VOUT - VIN = 0.5 V, EN high from the start
alterparam vout_a = 1.675
alterparam vout_b = 2.3
alterparam ten = 0.1u
* HOLD falls at the first rising clock edge (0.2 us), as in the other decks
alterparam thold = 0.16
reset
tran 2n 8u 0 10n
let i1 = v(xduta.xclamp.nr) - v(xduta.vi)
let ev = v(vout)
wrdata wake_start_d.dat i1 ev
.endc
.end
