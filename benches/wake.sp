wake: slope after EN rises, one macro core with the wake-up sequencer co-simulated
* Run by benches/wake.tcl (command bench wake): three processes of this deck, one a core (wcase),
* and benches/wake_sd.sp, side by side. wcase 1 (a): VOUT - VIN = 0.5 V (VIN 1.8 / VOUT 2.3);
* 2 (b): 2.3 V (VIN 1.0 / VOUT 3.3); 3 (c): 0.2 V (VIN 1.8 / VOUT 2.0), the lowest I1. EN rises
* 50 ns before a rising CLK edge (3.15 us) after a power-down operating point, the worst phase:
* the sequencer releases HOLD at the fourth rising edge, 3.05 us after EN, and leaves two cycles
* of settling before the first judged one. EN falls at 17.25 us, after the last cycle that the
* first wake's judgement reads (the one ending at 17.2 us), and rises again 300 ns later,
* mid-cycle, while the bias lines and the slow nodes still hold most of their charge (the second
* wake, its release at the fourth rising edge after it, 21.2 us; its three judged cycles end at
* 23.2 to 25.2 us). HOLD comes from the wake-up sequencer rtl/empas_seq.sv co-simulated in Icarus
* by d_cosim (benches/wake_seq.sv, its first copy, built by make rtl into
* build/rtl/wake_seq.vvp; the second copy drives a dummy load); 25.25 us;
* wake_slope_<a|b|c>.dat (time islope clk en hold).
* fsonly = 1 (with wcase 2) runs the first wake alone (to 17.25 us) and writes core B's I1, the
* voltage across R0 (v(nr) - v(vi), I1 times R0), as wake_start_b.dat: the full-scale wake over
* mismatch samples.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

* 1: a, 2: b, 3: c
.param wcase = 1
.csparam wcase = {wcase}
* 1: the first wake alone, and core B's I1
.param fsonly = 0
.csparam fsonly = {fsonly}
* EN rises 50 ns before the rising CLK edge at 3.2 us (CLK rises at 0.2 us + n us)
.param ten = 3.15u
* the short power-down: EN low from toff to ton2
.param toff = 17.25u
.param ton2 = 17.55u

.if (wcase == 2)
VVIN vin_s 0 1.0
VVOUT vout_s 0 3.3
.elseif (wcase == 3)
VVIN vin_s 0 1.8
VVOUT vout_s 0 2.0
.else
VVIN vin_s 0 1.8
VVOUT vout_s 0 2.3
.endif
VEN en_s 0 PWL(0 0 {ten} 0 {ten+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ton2} 0 {ton2+2n} {dvdd})
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

* ---- the sequencer: [clk en] at DVDD/2 into Icarus, [hold holdx] back at DVDD levels. Delays:
* 0.1 ns in (an input buffer), 0.5 ns in Icarus (the registers' clock to HOLD), and 2 ns edges
* out, as the bench's CLK and EN; Icarus resets the sequencer at t = 0 (wake_seq.sv)
ASEQIN [clk en] [clk_d en_d] seq_in
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)
ASEQ [clk_d en_d] [hold_d holdx_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=0.5n
ASEQOUT [hold_d holdx_d] [hold_s holdx_s] seq_out
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=2n t_fall=2n)
RHOLDX holdx_s 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk) v(en) v(hold) v(xdut.xclamp.nr) v(xdut.vi)
if fsonly = 1
  tran 2n 17.25u 0 10n
else
  tran 2n 25.25u 0 10n
end
let clk = v(clk)
let en = v(en)
let islope = i(vam)
let hold = v(hold)
if wcase = 1
  wrdata wake_slope_a.dat islope clk en hold
end
if wcase = 2
  wrdata wake_slope_b.dat islope clk en hold
  if fsonly = 1
    let i1 = v(xdut.xclamp.nr) - v(xdut.vi)
    let ev = v(en)
    wrdata wake_start_b.dat i1 ev
  end
end
if wcase = 3
  wrdata wake_slope_c.dat islope clk en hold
end
.endc
.end
