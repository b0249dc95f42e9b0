model_fe: the model's front-end parameters: I1 against VOUT - VIN, its copies, its start-up
* empas_bias + empas_ls + empas_clamp joined as in the macro, the core stood in by its loads
* (as in blk_lsclamp): the X copy into 0.1 V (the servo node), the DR copy into 1.5 V (the
* pedestal replica), the OTA's copy into an NMOS diode. VIN and VOUT through 1 Ohm; IBIAS 5 uA
* from AVDD with 10 MOhm across, switched by EN. benches/model.tcl fits the model's K, R0 and
* VOFF to the DC sweeps and its TAU_EN to the start-up.
*   model_fe_v1p0.dat, _v1p4, _v1p8: VOUT swept from 2.0 to 3.3 V (the scale) at VIN 1.0, 1.4,
*     1.8 V: vovi (V_O - V_I), i1 (R0's current), i1x (the X copy), i1r (the DR copy),
*     i1o (the OTA's copy)
*   model_fe_wake.dat: i1x from power-down, EN rising at 0.5 us, VIN 1.4 / VOUT 2.55 V

VDD  avdd 0 {vdd}
VDDB avddb 0 {vdd}
VENA ena 0 dc {vdd} pulse(0 {vdd} 0.5u 2n 2n 1 2)
VENB enb 0 dc 0 pulse({vdd} 0 0.5u 2n 2n 1 2)
IBS  avddb ibs dc 5u pulse(0 5u 0.5u 2n 2n 1 2)
RBS  avddb ibs 10meg
VIBM ibs ibias 0
VVIN  vins 0 1.4
RVIN  vins vin 1
VVOUT vouts 0 2.55
RVOUT vouts vout 1

XB avdd 0 ibias ena enb nb pb pcas isub empas_bias
XL avdd 0 vout vin ena enb nb pb io1 ii1 vo vi empas_ls
XC avdd 0 vo vic ena enb pcas isu i1x i1r i1o i1lom i1lim nb pb empas_clamp
VMI vic vi  0
VMLO i1lom io1 0
VMLI i1lim ii1 0
VMSU isu isub 0

* loads standing in for the core: the servo node, the replica's drain, the OTA's bias diode
VX  i1x 0 0.1
VR  i1r 0 1.5
VMO i1o iod 0
XOD iod iod 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire loads of the joins (estimates, as in the macro's top)
Cw_vo  vo  0 10f
Cw_vi  vi  0 10f
Cw_isu isu 0 10f
Cw_nb  nb  0 20f
Cw_pb  pb  0 20f
Cw_pcas pcas 0 10f
Cw_io1 io1 0 5f
Cw_ii1 ii1 0 5f

.control
* ngspice's own operating point (Newton, gmin and source stepping, then the transient op):
* its DC sweeps start from Newton's point; the transient op of
* signoff/empas.toml's init serves the transient decks of the whole macro
optran 1 1 1 100n 10u 0
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vo) v(vi) i(vmi) i(vx) i(vr) i(vmo)
alter vvin dc = 1.0
dc vvout 2.0 3.3 0.05
let vovi = v(vo) - v(vi)
let i1 = i(vmi)
let i1x = i(vx)
let i1r = i(vr)
let i1o = i(vmo)
wrdata model_fe_v1p0.dat vovi i1 i1x i1r i1o
alter vvin dc = 1.4
dc vvout 2.0 3.3 0.05
let vovi = v(vo) - v(vi)
let i1 = i(vmi)
let i1x = i(vx)
let i1r = i(vr)
let i1o = i(vmo)
wrdata model_fe_v1p4.dat vovi i1 i1x i1r i1o
alter vvin dc = 1.8
dc vvout 2.0 3.3 0.05
let vovi = v(vo) - v(vi)
let i1 = i(vmi)
let i1x = i(vx)
let i1r = i(vr)
let i1o = i(vmo)
wrdata model_fe_v1p8.dat vovi i1 i1x i1r i1o
alter vvin dc = 1.4
alter vvout dc = 2.55
tran 2n 6.5u
let i1x = i(vx)
wrdata model_fe_wake.dat i1x
.endc
.end
