wake_sd: the clamp's start-up, after EN at VOUT - VIN = 0.2 V and after VOUT leaves the clamp point
* Run by benches/wake.tcl (command bench wake) beside the three processes of benches/wake.sp.
* One macro core, HOLD from a bench source; I1 recorded as the voltage across R0 (v(nr) - v(vi),
* I1 times R0).
*  s: EN rises at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) at 3.15 us, after a power-down
*     operating point; HOLD falls at the fourth rising CLK edge after EN (6.2 us), as the
*     sequencer's; 10 us; wake_start_s.dat (time i1 ev, ev = EN).
*  d: from the operating point with EN high and VOUT at the clamp point (1.675 V, VIN 1.8 V),
*     where the servo has rested as long as it will; HOLD falls at the first rising CLK edge
*     (0.2 us); VOUT steps to 2.3 V at 3 us with a 100 ns edge, 0.2 us before a rising CLK
*     edge; 9 us; wake_start_d.dat (time i1 ev, ev = VOUT).

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

.param ten = 3.15u
* EN's level at t = 0 in DVDD, in the operating point (d: 1, high)
.param en0 = 0
* HOLD's release in us: it falls 50 ns later, at a rising CLK edge
.param thold = 6.15
.param vout_a = 2.0
.param vout_b = 2.0
.param tstep = 3u

VVIN vin_s 0 1.8
VVOUT vout_s 0 PWL(0 {vout_a} {tstep} {vout_a} {tstep+100n} {vout_b})
VEN en_s 0 PWL(0 {en0*dvdd} {ten} {en0*dvdd} {ten+2n} {dvdd})
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)
VHOLD hold_s 0 PWL(0 {dvdd} {thold*1u+50n} {dvdd} {thold*1u+52n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xclamp.nr) v(xdut.vi) v(en) v(vout)
* s
tran 2n 10u 0 10n
let i1 = v(xdut.xclamp.nr) - v(xdut.vi)
let ev = v(en)
wrdata wake_start_s.dat i1 ev
* d
alterparam vout_a = 1.675
alterparam vout_b = 2.3
alterparam en0 = 1
alterparam thold = 0.15
reset
tran 2n 9u 0 10n
let i1 = v(xdut.xclamp.nr) - v(xdut.vi)
let ev = v(vout)
wrdata wake_start_d.dat i1 ev
.endc
.end
