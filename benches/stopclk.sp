stopclk: a stopped clock, held low and held high, at full scale
* VIN 1.0 / VOUT 3.3 V (VOUT - VIN = 2.3 V) from the start, EN high, HOLD released at the first
* rising clock edge (0.2 us), as benches/pk.sp. The clock (1 MHz, 50% duty, rising edges at
* 0.2 + k us) runs to the edge at 3.2 us, then is held LOW from 3.7 to 9.2 us (five rising edges
* missing); it restarts at 9.2 us and runs to the edge at 12.2 us, then is held HIGH from 12.2 to
* 17.7 us; it restarts with the rising edge at 18.2 us and runs to the end (20.3 us).
* stopclk.dat (time islope clk) goes to meas/post_stopclk.tcl, which prints
*   stop_peak_pct    the largest ISLOPE from each stop to the end of the first cycle after it, in %
*                    of the settled peak (the ramp end of the whole cycle before the stop; worst
*                    of the two stops)
*   restart_err_pct  |slope - settled slope| / settled slope of the first whole cycle after each
*                    restart, in % (slopes over 10 to 90% of the cycle; worst of the two)

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

VVIN vin_s 0 1.0
VVOUT vout_s 0 3.3
VEN en_s 0 {dvdd}
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
* rising edges 0.2 to 3.2 us; low 3.7 to 9.2 us; edges 9.2 to 12.2 us; high 12.2 to 17.7 us;
* edges 18.2 to 20.2 us (2 ns edges, 50% duty)
VCLK clk_s 0 PWL(
+ 0 0  0.2u 0  0.202u {dvdd}  0.7u {dvdd}  0.702u 0
+ 1.2u 0  1.202u {dvdd}  1.7u {dvdd}  1.702u 0
+ 2.2u 0  2.202u {dvdd}  2.7u {dvdd}  2.702u 0
+ 3.2u 0  3.202u {dvdd}  3.7u {dvdd}  3.702u 0
+ 9.2u 0  9.202u {dvdd}  9.7u {dvdd}  9.702u 0
+ 10.2u 0  10.202u {dvdd}  10.7u {dvdd}  10.702u 0
+ 11.2u 0  11.202u {dvdd}  11.7u {dvdd}  11.702u 0
+ 12.2u 0  12.202u {dvdd}  17.7u {dvdd}  17.702u 0
+ 18.2u 0  18.202u {dvdd}  18.7u {dvdd}  18.702u 0
+ 19.2u 0  19.202u {dvdd}  19.7u {dvdd}  19.702u 0
+ 20.2u 0  20.202u {dvdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk)
tran 2n 20.3u 0 10n
let islope = i(vam)
let clk = v(clk)
wrdata stopclk.dat islope clk
.endc
.end
