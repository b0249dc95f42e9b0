pkvar: peak/I1 at full scale with the bench's IBIAS and VREF moved, at the typical corner
* The pk deck's run (benches/pk.sp: VIN 1.0 / VOUT 3.3 V, 12 us, three settled cycles) five times:
* nominal (IBIAS 5 uA, VREF 100 mV), IBIAS 4 and 6 uA, VREF 95 and 105 mV (ibias_a and vref_v of
* benches/empas_tb.inc, through alterparam).
*   pk_i1_nom, pk_i1_ib4, pk_i1_ib6, pk_i1_vr95, pk_i1_vr105   peak/I1 of each run
*   pk_var_pct   the largest |pk_i1 of a variant / pk_i1_nom - 1|, in %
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
set rv = ""
* ---- nom: IBIAS 5uA, VREF 0.1 V
alterparam ibias_a = 5u
alterparam vref_v = 0.1
reset
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let r = (pka + pkb + pkc)/(i1a + i1b + i1c)
echo "pk_i1_nom = $&r"
set rv = "$rv $&r"
* ---- ib4: IBIAS 4uA, VREF 0.1 V
alterparam ibias_a = 4u
alterparam vref_v = 0.1
reset
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let r = (pka + pkb + pkc)/(i1a + i1b + i1c)
echo "pk_i1_ib4 = $&r"
set rv = "$rv $&r"
* ---- ib6: IBIAS 6uA, VREF 0.1 V
alterparam ibias_a = 6u
alterparam vref_v = 0.1
reset
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let r = (pka + pkb + pkc)/(i1a + i1b + i1c)
echo "pk_i1_ib6 = $&r"
set rv = "$rv $&r"
* ---- vr95: IBIAS 5uA, VREF 0.095 V
alterparam ibias_a = 5u
alterparam vref_v = 0.095
reset
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let r = (pka + pkb + pkc)/(i1a + i1b + i1c)
echo "pk_i1_vr95 = $&r"
set rv = "$rv $&r"
* ---- vr105: IBIAS 5uA, VREF 0.105 V
alterparam ibias_a = 5u
alterparam vref_v = 0.105
reset
save i(vam) v(xdut.xclamp.nr) v(xdut.vi) i(vr0b)
tran 2n 12u 0 10n
let i1 = (v(xdut.xclamp.nr) - v(xdut.vi)) * (-i(vr0b))
meas tran pka max i(vam) from=9.1u to=9.2u
meas tran pkb max i(vam) from=10.1u to=10.2u
meas tran pkc max i(vam) from=11.1u to=11.2u
meas tran i1a find i1 at=9.2u
meas tran i1b find i1 at=10.2u
meas tran i1c find i1 at=11.2u
let r = (pka + pkb + pkc)/(i1a + i1b + i1c)
echo "pk_i1_vr105 = $&r"
set rv = "$rv $&r"
compose res values $rv
let dev = 100*abs(res/res[0] - 1)
let worst = vecmax(dev)
echo "pk_var_pct = $&worst"
.endc
.end
