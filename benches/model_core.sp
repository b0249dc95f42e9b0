model_core: the model's core parameters: ISLOPE against time for I1 held by bench sources
* The core of the macro without its front end: the three level shifters, bias, servo OTA, the
* drawn quad and the ramp, joined as in circuits/empas_core.spice with its wire loads. The clamp's
* copies are stood in by current sources from AVDD at the values the front-end run gave: I1 into
* the servo node X, the DR copy into DR, the OTA's copy into IB1; the start-up sink ISU ends on a
* 2 V source. I1 steps after a clock edge through three plateaus of six cycles each, at the I1
* of VOUT - VIN = 2.3, 1.4 and 0.5 V ({ix1} .. {ix3}, {ir1} .., {io1} .. from benches/model.tcl).
* EN high from the start; HOLD until the first rising clock edge (0.2 us). ISLOPE drives the
* summing node of the macro's bench with no sense current.
*   model_core.dat: islope, clk, rst (the ramp's reset, AVDD level)

* the copies' plateaus, I1 into X (ixN), into DR (irN), into the OTA's bias (ioN)
.param ix1 = 10u
.param ix2 = 6.3u
.param ix3 = 2.2u
.param ir1 = 6u
.param ir2 = 3.8u
.param ir3 = 1.3u
.param io1 = 10u
.param io2 = 6.3u
.param io3 = 2.2u

VDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}
VDDB avddb 0 {vdd}
VEN en_s 0 {dvdd}
REN en_s en 50
VHOLD hold_s 0 PWL(0 {dvdd} 0.21u {dvdd} 0.212u 0)
RHOLD hold_s hold 50
VCLK clk_s 0 PULSE(0 {dvdd} 0.2u 2n 2n 498n 1u)
RCLK clk_s clk 50

* IBIAS 5 uA from AVDD with 10 MOhm across; VREF 0.1 V through 10 kOhm with 10 pF
IBIB avddb ibias 5u
RIB avddb ibias 10meg
VREF0 vref_s 0 0.1
RREF vref_s vref 10k
CREF vref 0 10p

* the clamp's copies, stood in: three plateaus, each step 50 ns long, 50 ns after a clock edge
IX  avdd x  PWL(0 {ix1} 6.25u {ix1} 6.3u {ix2} 12.25u {ix2} 12.3u {ix3})
IR  avdd dr PWL(0 {ir1} 6.25u {ir1} 6.3u {ir2} 12.25u {ir2} 12.3u {ir3})
IO  avdd ib1 PWL(0 {io1} 6.25u {io1} 6.3u {io2} 12.25u {io2} 12.3u {io3})
VSU isu 0 2

XLEN  dvdd avdd 0 en   dvdd ena enb empas_lvl
XLCK  dvdd avdd 0 clk  en   cka ckb empas_lvl
XLHD  dvdd avdd 0 hold dvdd hda hdb empas_lvl
XBIAS avdd 0 ibias ena enb nb pb pcas isu empas_bias
XOTA  avdd 0 x vref vg ib1 nb ena enb empas_ota
XQUAD avdd 0 vg x vr vp dr islope nb pb pcas ena enb s3 hdb empas_quad
XRAMP avdd 0 vr vp dr cka hda ena enb nb pb empas_ramp

* wire-load estimates between blocks, as in circuits/empas_core.spice
Cw_ena ena 0 30f
Cw_enb enb 0 30f
Cw_cka cka 0 10f
Cw_ckb ckb 0 2f
Cw_hda hda 0 10f
Cw_hdb hdb 0 10f
Cw_nb nb 0 30f
Cw_pb pb 0 20f
Cw_pcas pcas 0 20f
Cw_x x 0 15f
Cw_ib1 ib1 0 10f
Cw_vg vg 0 20f
Cw_vr vr 0 10f
Cw_vp vp 0 15f
Cw_dr dr 0 10f
Cw_islope islope 0 50f

* the load of the macro's bench: R_SUM 20 kOhm rppd and the comparator's gate
VAM islope vsum 0
XRSUM vsum 0 0 rppd w=1u l=75.8u b=0
XMCMP 0 vsum 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vam) v(clk) v(xramp.rst)
tran 2n 18.25u 0 10n
let islope = i(vam)
let clk = v(clk)
let rst = v(xramp.rst)
wrdata model_core.dat islope clk rst
.endc
.end
