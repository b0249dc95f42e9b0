wake: slope after EN rises (every cycle ending after EN + 5 us) and start-up of the self-biased clamp
* Four runs, each from its own operating point:
*  a, b: EN rises at a seeded CLK phase after a power-down operating point, at VOUT - VIN = 0.5 V
*        (VIN 1.8 / VOUT 2.3) and 2.3 V (VIN 1.0 / VOUT 3.3). HOLD is driven as the wake-up
*        sequencer will drive it, from a DVDD-level source: high until the second rising CLK edge
*        after EN. 14 us after EN; wake_slope_*.dat.
*  c:    EN rises at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) after a power-down operating point.
*  d:    EN high; VOUT steps from 1.675 V (clamped, VIN 1.8) to 2.3 V with a 100 ns edge.
*        c and d record I1 as the voltage across R0 (v(nr) - v(vi), I1 times R0); wake_start_*.dat.
* meas/post_wake.tcl computes err_pct and startup_us.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

* the EN edge's phase within the clock cycle, drawn from the run's seed
.param ph = aunif(0.5, 0.45)
.param ten = {3u + ph*1u}
* the second rising CLK edge after EN: CLK rises at 0.2 us + n us
.param thold = {ceil(ten/1u - 0.2) + 1.2u/1u}
.param vin_v = 1.8
.param vout_a = 2.3
.param vout_b = 2.3
.param tstep = 3u

VVIN vin_s 0 {vin_v}
VVOUT vout_s 0 PWL(0 {vout_a} {tstep} {vout_a} {tstep+100n} {vout_b})
VEN en_s 0 PWL(0 0 {ten} 0 {ten+2n} {dvdd})
VHOLD hold_s 0 PWL(0 {dvdd} {thold*1u+50n} {dvdd} {thold*1u+52n} 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk) v(en) v(vout) v(xdut.xclamp.nr) v(xdut.vi)
* a: VOUT - VIN = 0.5 V
tran 2n 18u 0 10n
let islope = i(vam)
let clk = v(clk)
let en = v(en)
wrdata wake_slope_a.dat islope clk en
* b: full scale
alterparam vin_v = 1.0
alterparam vout_a = 3.3
alterparam vout_b = 3.3
reset
tran 2n 18u 0 10n
let islope = i(vam)
let clk = v(clk)
let en = v(en)
wrdata wake_slope_b.dat islope clk en
* c: EN at VOUT - VIN = 0.2 V after power-down
alterparam vin_v = 1.8
alterparam vout_a = 2.0
alterparam vout_b = 2.0
reset
tran 2n 10u 0 10n
let i1 = v(xdut.xclamp.nr) - v(xdut.vi)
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
let i1 = v(xdut.xclamp.nr) - v(xdut.vi)
let ev = v(vout)
wrdata wake_start_d.dat i1 ev
.endc
.end
