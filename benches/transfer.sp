transfer: slope of ISLOPE over the VIN x VOUT grid, ramp linearity in time, and the clamp point
* VIN in {1.0, 1.4, 1.8} x VOUT in {2.0, 2.3, 2.6, 2.9, 3.3} where 0.5 <= VOUT - VIN <= 2.3, then
* VIN 1.8 / VOUT 1.675 (VOUT 125 mV below VIN). Each point holds 6 us after a 0.5 us move, so the
* measured cycle (the second-to-last whole cycle) starts 3.2 us after the move, more than five servo
* time constants, and the last whole cycle checks its settling (R10). The clamp point comes from
* the nearest point (VOUT - VIN = 0.5 V) and holds 14 us: with I1 at the 30 nA start-up current
* the servo runs on its 0.25 uA floor and slews VG down at ~0.12 V/us. ISLOPE drives the summing
* node with no sense current, the worst case for the output's compliance near 0 V. HOLD keeps the
* ramp in reset until the first rising clock edge. meas/post_transfer.tcl computes the figures from
* transfer.dat.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

VVIN vin_s 0 PWL(0 1 8u 1 8.5u 1 14u 1 14.5u 1 20u 1 20.5u 1 26u 1 26.5u 1 32u 1 32.5u 1.4 38u 1.4 38.5u 1.4 44u 1.4 44.5u 1.4 50u 1.4 50.5u 1.4 56u 1.4 56.5u 1.4 62u 1.4 62.5u 1.8 68u 1.8 68.5u 1.8 74u 1.8 74.5u 1.8 80u 1.8 80.5u 1.8 86u 1.8 86.5u 1.8)
VVOUT vout_s 0 PWL(0 2 8u 2 8.5u 2.3 14u 2.3 14.5u 2.6 20u 2.6 20.5u 2.9 26u 2.9 26.5u 3.3 32u 3.3 32.5u 3.3 38u 3.3 38.5u 2.9 44u 2.9 44.5u 2.6 50u 2.6 50.5u 2.3 56u 2.3 56.5u 2 62u 2 62.5u 3.3 68u 3.3 68.5u 2.9 74u 2.9 74.5u 2.6 80u 2.6 80.5u 2.3 86u 2.3 86.5u 1.675)
VEN en_s 0 {dvdd}
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(vin) v(vout) v(clk)
tran 2n 100u 0 10n
let islope = i(vam)
let vin = v(vin)
let vout = v(vout)
let clk = v(clk)
wrdata transfer.dat islope vin vout clk
.endc
.end
