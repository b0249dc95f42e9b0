pk: the ramp's gain peak/I1 at full scale, a few settled cycles
* VIN 1.0 / VOUT 3.3 V (VOUT - VIN = 2.3 V) from the start, EN high, HOLD released at the first
* rising clock edge (0.2 us), 12 us. Over the three cycles that end at 9.2, 10.2 and 11.2 us:
*   ipk_ua   the mean of their peaks (the largest ISLOPE over each cycle's last 10%, before the edge)
*   i1_ua    the mean of I1 (the clamp's, read across its R0, benches/r0_copy.inc) at those edges
*   pk_i1    ipk_ua / i1_ua: the ramp's gain, a ratio of devices once both ends of the window come
*            from VREF
* No row yet: the peak/I1 rows come with the window's end loop (signoff/pending: ramp_swing_vref).

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

.include benches/r0_copy.inc

VVIN vin_s 0 1.0
VVOUT vout_s 0 3.3
VEN en_s 0 {dvdd}
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.control
set num_threads=1
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let ipk = 1e6*(pka + pkb + pkc)/3
let i1m = 1e6*(i1a + i1b + i1c)/3
let r = ipk/i1m
echo "ipk_ua = $&ipk"
echo "i1_ua = $&i1m"
echo "pk_i1 = $&r"
.endc
.end
