tran: hundred cycles with VIN and VOUT steps, ISLOPE into the summing node with a sense current
* 0 to 30 us at VIN 1.4 / VOUT 2.3; 1 us edges to full scale, VIN 1.0 / VOUT 3.3, held to 65 us;
* 1 us edges to VIN 1.8 / VOUT 2.3 (VOUT - VIN = 0.5 V) until 100 us. The sense current is the
* inductor's sawtooth, 0 to 40 uA, rising over 0.7 us of each cycle and falling over the rest (a
* 1 ns top: ngspice reads a zero pulse width as the whole run, which left a step at each edge).
* HOLD keeps the ramp in reset until the first rising clock edge. meas/post_tran.tcl takes the ramp
* peak of the last five cycles of the full-scale segment from tran.dat, and I1 (the clamp's, read
* across its R0) at the same instants.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

.include benches/r0_copy.inc

VVIN vin_s 0 PWL(0 1.4 30u 1.4 31u 1.0 65u 1.0 66u 1.8)
VVOUT vout_s 0 PWL(0 2.3 30u 2.3 31u 3.3 65u 3.3 66u 2.3)
VEN en_s 0 {dvdd}
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)
ISENSE 0 vsum PULSE(0 40u 0.2u 700n 289n 1n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(vin) v(vout) v(clk) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 100u 0 10n
let islope = i(vam)
let vin = v(vin)
let vout = v(vout)
let clk = v(clk)
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
wrdata tran.dat islope vin vout clk i1
.endc
.end
