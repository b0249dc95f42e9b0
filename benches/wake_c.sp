wake_c: slope after EN rises at VOUT - VIN = 0.2 V, the lowest I1 (case c of the wake bench)
* Run by benches/wake.tcl (command bench wake) after benches/wake.sp, in a process of its own: as
* a third core in wake.sp's co-simulated transient it took that transient past 30 minutes of CPU
* at every corner, where this core alone takes ~7 minutes (tt). One macro core at VIN 1.8 / VOUT 2.0 V with
* the bench of benches/empas_tb.inc, the same CLK and EN as wake.sp's cases a and b (EN 50 ns
* before a rising CLK edge, 3.15 us; a 300 ns power-down from 17.25 us; 25.25 us), HOLD from the
* sequencer co-simulated (build/rtl/wake_seq.vvp, its first copy; the second drives a dummy
* load); wake_slope_c.dat (time islope clk en hold).

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

.param ten = 3.15u
.param toff = 17.25u
.param ton2 = 17.55u
VVIN vin_s 0 1.8
VVOUT vout_s 0 2.0
VEN en_s 0 PWL(0 0 {ten} 0 {ten+2n} {dvdd} {toff} {dvdd} {toff+2n} 0 {ton2} 0 {ton2+2n} {dvdd})
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

* ---- the sequencer, bridged as in benches/wake.sp
ASEQIN [clk en] [clk_d en_d] seq_in
.model seq_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)
ASEQ [clk_d en_d] [hold_a_d hold_b_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_seq.vvp"] delay=0.5n
ASEQOUT [hold_a_d hold_b_d] [hold_s holdx_s] seq_out
.model seq_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=2n t_fall=2n)
RHOLDX holdx_s 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk) v(en) v(hold)
tran 2n 25.25u 0 10n
let clk = v(clk)
let en = v(en)
let islope = i(vam)
let hold = v(hold)
wrdata wake_slope_c.dat islope clk en hold
.endc
.end
