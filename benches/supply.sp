supply: power-down current with CLK running, then the active AVDD current at full scale
* EN low from a power-down operating point for 8 us with the clock running (CLK gated inside),
* VIN 1.0 / VOUT 3.3 (full scale); EN rises at 8.3 us and the macro runs to 24 us. Currents into
* AVDD, DVDD, VOUT, VIN and IBIAS go to supply.dat; meas/post_supply.tcl takes the power-down mean
* over whole cycles and the AVDD mean over the last ten cycles.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

VVIN vin_s 0 1.0
VVOUT vout_s 0 3.3
VEN en_s 0 PWL(0 0 8.3u 0 8.302u {dvdd})
VHOLD hold_s 0 PWL(0 {dvdd} 10.25u {dvdd} 10.252u 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vdvdd) i(vvout) i(vvin) i(vaib) v(en) v(clk)
tran 2n 24u 0 10n
let iavdd = -i(vdd)
let idvdd = -i(vdvdd)
let ivout = -i(vvout)
let ivin = -i(vvin)
let iibias = i(vaib)
let en = v(en)
let clk = v(clk)
wrdata supply.dat iavdd idvdd ivout ivin iibias en clk
.endc
.end
