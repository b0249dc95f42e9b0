model_macro: the whole macro at mid-scale, VOUT - VIN = 1.15 V (VIN 1.4 V, VOUT 2.55 V)
* The bench of the transfer deck (benches/empas_tb.inc, the macro's core with the drawn quad),
* held at one point: EN high from the start, HOLD until the first rising clock edge (0.2 us),
* ISLOPE into the summing node with no sense current. benches/model.tcl reads the slope of the
* second-to-last whole cycle, 4.2 to 5.2 us (the last one checks its settling), against the
* model's at the same point.
*   model_macro.dat: islope, clk

XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

VVIN vin_s 0 1.4
VVOUT vout_s 0 2.55
VEN en_s 0 {dvdd}
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk)
tran 2n 6.25u 0 10n
let islope = i(vam)
let clk = v(clk)
wrdata model_macro.dat islope clk
.endc
.end
