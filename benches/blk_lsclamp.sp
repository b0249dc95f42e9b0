* blk_lsclamp: front end block bench: empas_bias + empas_ls + empas_clamp, joined as in the macro
*
* Bench loads stand in for the rest of the core: I1X into 0.1 V (the servo node), I1R into
* 1.5 V (the pedestal replica's drain), I1O into an NMOS diode (the OTA's bias input). VIN and
* VOUT through 1 Ohm, IBIAS 5 uA from a source at AVDD with 10 MOhm across it, switched with EN.
* Zero-volt sources in series with the joins measure currents: VMI carries R0's current (the
* clamp's VI pin reaches R0 only), so I1 = i(VMI); VMSU carries the start-up current ISU.
*
* DC sweeps of VOUT from 1.675 to 3.3 V at VIN = 1.0, 1.4, 1.8 V. The start-up sink makes the
* on state the loop's only equilibrium; one transient per VIN with VOUT stepped through the grid
* checks that the sweep's points are the states the loop settles to from wake-up (tran_dc_pct).
* A transient from power-down gives the power-down current and the start-up time at
* VOUT - VIN = 0.2 V; a last one steps VOUT from the clamp point (1.675 V at VIN 1.8 V) to 2.3 V.
*
* Figures (schematic; no locked row):
*   keff_min, keff_max   (V_O - V_I) / (0.4 (VOUT - VIN)) over the grid points with VOUT - VIN >= 0.5 V
*   i1_fs_ua             I1 at VIN 1.0 V, VOUT 3.3 V
*   i1_lin_pct           largest distance of I1 from its best-fit line against VOUT - VIN, grid
*                        points with 0.5 <= VOUT - VIN <= 2.3 V, in % of i1_fs
*   i1_clamp_pct         I1 at VIN 1.8 V, VOUT 1.675 V, in % of i1_fs
*   ifollow_min_ua       smallest NMOS follower current over the grid
*   clamp_margin_min_mv  smallest Vds - Vdsat of MA, MB and the mirror over the grid points with
*                        VOUT - VIN >= 0.2 V (the macro's operating range)
*   clamp_margin_clamp_mv  the same at the clamp point (VIN 1.8, VOUT 1.675)
*   copy_err_pct         worst |copy - I1| / I1 of I1X, I1O, I1LO, I1LI, VOUT - VIN >= 0.5 V
*                        (includes the ~30 nA start-up current that every copy carries)
*   copy_err_fs_pct      the same in % of i1_fs
*   copy_mirror_err_pct  worst |copy - (I1 + ISU)| / (I1 + ISU): the mirror's own error
*   i1r_ratio            I1R / I1X at full scale (0.6 by design)
*   isu_na               start-up current ISU at the clamp point (isu_min_na, isu_max_na: grid)
*   ls_margin_min_mv     smallest Vds - Vdsat of the level shift's followers and current sources
*   vo_min, vo_max, vi_min, vi_max   level-shift outputs over the grid (vo_min at VOUT - VIN >= 0.2 V)
*   vgc_max, vgc_min     the pair's gate VGC over the grid
*   iavdd_fs_ua          AVDD current at full scale (VIN 1.0 V, VOUT 3.3 V), copies into the loads included
*   ipd_na               power-down current from AVDD, the IBIAS source, VOUT and VIN
*   ipd_vout_na, ipd_vin_na   the VOUT and VIN pins' share of it
*   startup_us           time from EN rising to I1 within 2% of its final value, VOUT - VIN = 0.2 V
*   step_us              time from VOUT stepping 1.675 -> 2.3 V (10 ns edge) at VIN 1.8 V to I1 within 2%
*   copy_compliance_v    highest voltage on a copy's output (I1R swept) at full scale with the
*                        copy within 1% of its value at 1.5 V; copy_headroom_v = AVDD - that
*   tran_dc_pct          worst difference of the stepped transient from the DC sweep, % of i1_fs

.param vinv=1.0 voutv=2.3
.csparam vddc={vdd}

VDD  avdd 0 {vdd}
VDDB avddb 0 {vdd}
* EN: on for the DC sweeps (dc value); the transients start in power-down and wake at 0.5 us
VENA ena 0 dc {vdd} pulse(0 {vdd} 0.5u 2n 2n 1 2)
VENB enb 0 dc 0 pulse({vdd} 0 0.5u 2n 2n 1 2)
* IBIAS: 5 uA from a source at AVDD with 10 MOhm across it, switched by EN
IBS  avddb ibs dc 5u pulse(0 5u 0.5u 2n 2n 1 2)
RBS  avddb ibs 10meg
VIBM ibs ibias 0
* VIN, VOUT through 1 Ohm
VVIN  vins 0 {vinv}
RVIN  vins vin 1
VVOUT vouts 0 dc {voutv} pwl(0 {voutv} 1 {voutv})
RVOUT vouts vout 1

XB avdd 0 ibias ena enb nb pb pcas isub empas_bias
XL avdd 0 vout vin ena enb nb pb io1 ii1 vo vi empas_ls
XC avdd 0 vo vic ena enb pcas isu i1x i1r i1o i1lom i1lim nb pb empas_clamp
VMI vic vi  0
VMLO i1lom io1 0
VMLI i1lim ii1 0
VMSU isu isub 0

* loads standing in for the quad and the OTA
VX  i1x 0 0.1
VR  i1r 0 1.5
VMO i1o iod 0
XOD iod iod 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* wire loads of the joins between blocks (estimates)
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
* its DC sweep starts from Newton's point; the transient op of
* signoff/empas.toml's init serves the transient decks of the whole macro
optran 1 1 1 100n 10u 0
set num_threads=1
* ---- grid bookkeeping: 3 VIN x 6 VOUT = 18 points, kept in the constants plot
let g_dv   = vector(18)
let g_i1   = vector(18)
let g_vo   = vector(18)
let g_vi   = vector(18)
let g_vgc  = vector(18)
let g_if   = vector(18)
let g_marg = vector(18)
let g_lsm  = vector(18)
let g_cerr = vector(18)
let g_merr = vector(18)
let g_isu  = vector(18)
let g_ix   = vector(18)
let g_ir   = vector(18)
let g_idd  = vector(18)
* indices of VOUT = 1.675, 2.0, 2.3, 2.6, 2.9, 3.3 in the 25 mV sweep from 1.675 V
let idx = vector(6)
let idx[0] = 0
let idx[1] = 13
let idx[2] = 25
let idx[3] = 37
let idx[4] = 49
let idx[5] = 65
let voutg = vector(6)
let voutg[0] = 1.675
let voutg[1] = 2.0
let voutg[2] = 2.3
let voutg[3] = 2.6
let voutg[4] = 2.9
let voutg[5] = 3.3
let ving = vector(3)
let ving[0] = 1.0
let ving[1] = 1.4
let ving[2] = 1.8
* figures and loop state, created here so that later analyses update them in place
let keff_min = 0
let keff_max = 0
let i1fs = 0
let i1_fs_ua = 0
let i1_lin_pct = 0
let i1_clamp_pct = 0
let ifollow_min_ua = 0
let clamp_margin_min_mv = 0
let clamp_margin_clamp_mv = 0
let ls_margin_min_mv = 0
let copy_err_pct = 0
let copy_err_fs_pct = 0
let copy_mirror_err_pct = 0
let i1r_ratio = 0
let isu_na = 0
let isu_min_na = 0
let isu_max_na = 0
let vo_min = 0
let vo_max = 0
let vi_min = 0
let vi_max = 0
let vgc_max = 0
let vgc_min = 0
let iavdd_fs_ua = 0
let tdc = 0
let tmiss = 0
let tran_dc_pct = 0
let ipd_na = 0
let ipd_vout_na = 0
let ipd_vin_na = 0
let startup_us = 0
let step_us = 0
let tset = -1
let tsetm = -1
let tstep = -1
let tstepm = -1
let n = 0
let j = 0
let k = 0
let vv = 0
let vdd_ = 0
let vcomp = -1
let copy_compliance_v = 0
let copy_headroom_v = 0
let vdd_ = vddc
save i(vdd) i(vddb) i(vvout) i(vvin) v(vo) v(vi) v(xc.vgc) i(vmi) i(vx) i(vr) i(vmo) i(vmlo) i(vmli) i(vmsu)
save @n.xl.xmno.nsg13_hv_nmos[ids] @n.xl.xmni.nsg13_hv_nmos[ids]
save @n.xc.xma.nsg13_hv_nmos[vds] @n.xc.xma.nsg13_hv_nmos[vdss]
save @n.xc.xmb.nsg13_hv_nmos[vds] @n.xc.xmb.nsg13_hv_nmos[vdss]
save @n.xc.xmpd.nsg13_hv_pmos[vds] @n.xc.xmpd.nsg13_hv_pmos[vdss]
save @n.xc.xmcd.nsg13_hv_pmos[vds] @n.xc.xmcd.nsg13_hv_pmos[vdss]
save @n.xc.xmpa.nsg13_hv_pmos[vds] @n.xc.xmpa.nsg13_hv_pmos[vdss]
save @n.xc.xmca.nsg13_hv_pmos[vds] @n.xc.xmca.nsg13_hv_pmos[vdss]
save @n.xc.xmpx.nsg13_hv_pmos[vds] @n.xc.xmpx.nsg13_hv_pmos[vdss]
save @n.xc.xmcx.nsg13_hv_pmos[vds] @n.xc.xmcx.nsg13_hv_pmos[vdss]
save @n.xc.xmpr.nsg13_hv_pmos[vds] @n.xc.xmpr.nsg13_hv_pmos[vdss]
save @n.xc.xmcr.nsg13_hv_pmos[vds] @n.xc.xmcr.nsg13_hv_pmos[vdss]
save @n.xc.xmpo.nsg13_hv_pmos[vds] @n.xc.xmpo.nsg13_hv_pmos[vdss]
save @n.xc.xmco.nsg13_hv_pmos[vds] @n.xc.xmco.nsg13_hv_pmos[vdss]
save @n.xc.xmpl.nsg13_hv_pmos[vds] @n.xc.xmpl.nsg13_hv_pmos[vdss]
save @n.xc.xmcl.nsg13_hv_pmos[vds] @n.xc.xmcl.nsg13_hv_pmos[vdss]
save @n.xc.xmpm.nsg13_hv_pmos[vds] @n.xc.xmpm.nsg13_hv_pmos[vdss]
save @n.xc.xmcm.nsg13_hv_pmos[vds] @n.xc.xmcm.nsg13_hv_pmos[vdss]
save @n.xl.xmio.nsg13_hv_pmos[vds] @n.xl.xmio.nsg13_hv_pmos[vdss]
save @n.xl.xmii.nsg13_hv_pmos[vds] @n.xl.xmii.nsg13_hv_pmos[vdss]
save @n.xl.xmpo.nsg13_hv_pmos[vds] @n.xl.xmpo.nsg13_hv_pmos[vdss]
save @n.xl.xmpi.nsg13_hv_pmos[vds] @n.xl.xmpi.nsg13_hv_pmos[vdss]
save @n.xl.xmno.nsg13_hv_nmos[vds] @n.xl.xmno.nsg13_hv_nmos[vdss]
save @n.xl.xmni.nsg13_hv_nmos[vds] @n.xl.xmni.nsg13_hv_nmos[vdss]
save @n.xl.xmko.nsg13_hv_nmos[vds] @n.xl.xmko.nsg13_hv_nmos[vdss]
save @n.xl.xmki.nsg13_hv_nmos[vds] @n.xl.xmki.nsg13_hv_nmos[vdss]
save @n.xl.xmbo.nsg13_hv_nmos[vds] @n.xl.xmbo.nsg13_hv_nmos[vdss]
save @n.xl.xmbi.nsg13_hv_nmos[vds] @n.xl.xmbi.nsg13_hv_nmos[vdss]

while j < 3
  let vv = ving[j]
  alter vvin dc = $&vv
  dc vvout 1.675 3.3 0.025
  * Vds - Vdsat, worst device at each sweep point: m (pair and mirror), ml (level shift)
  let m = @n.xc.xma.nsg13_hv_nmos[vds] - @n.xc.xma.nsg13_hv_nmos[vdss]
  let md = @n.xc.xmb.nsg13_hv_nmos[vds] - @n.xc.xmb.nsg13_hv_nmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpd.nsg13_hv_pmos[vds] - @n.xc.xmpd.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmcd.nsg13_hv_pmos[vds] - @n.xc.xmcd.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpa.nsg13_hv_pmos[vds] - @n.xc.xmpa.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmca.nsg13_hv_pmos[vds] - @n.xc.xmca.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpx.nsg13_hv_pmos[vds] - @n.xc.xmpx.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmcx.nsg13_hv_pmos[vds] - @n.xc.xmcx.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpr.nsg13_hv_pmos[vds] - @n.xc.xmpr.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmcr.nsg13_hv_pmos[vds] - @n.xc.xmcr.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpo.nsg13_hv_pmos[vds] - @n.xc.xmpo.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmco.nsg13_hv_pmos[vds] - @n.xc.xmco.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpl.nsg13_hv_pmos[vds] - @n.xc.xmpl.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmcl.nsg13_hv_pmos[vds] - @n.xc.xmcl.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmpm.nsg13_hv_pmos[vds] - @n.xc.xmpm.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let md = @n.xc.xmcm.nsg13_hv_pmos[vds] - @n.xc.xmcm.nsg13_hv_pmos[vdss]
  let m = m + (md - m) * (md lt m)
  let ml = @n.xl.xmio.nsg13_hv_pmos[vds] - @n.xl.xmio.nsg13_hv_pmos[vdss]
  let md = @n.xl.xmii.nsg13_hv_pmos[vds] - @n.xl.xmii.nsg13_hv_pmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmpo.nsg13_hv_pmos[vds] - @n.xl.xmpo.nsg13_hv_pmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmpi.nsg13_hv_pmos[vds] - @n.xl.xmpi.nsg13_hv_pmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmno.nsg13_hv_nmos[vds] - @n.xl.xmno.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmni.nsg13_hv_nmos[vds] - @n.xl.xmni.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmko.nsg13_hv_nmos[vds] - @n.xl.xmko.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmki.nsg13_hv_nmos[vds] - @n.xl.xmki.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmbo.nsg13_hv_nmos[vds] - @n.xl.xmbo.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  let md = @n.xl.xmbi.nsg13_hv_nmos[vds] - @n.xl.xmbi.nsg13_hv_nmos[vdss]
  let ml = ml + (md - ml) * (md lt ml)
  * follower currents, the smaller of the two channels
  let fo = @n.xl.xmno.nsg13_hv_nmos[ids]
  let fi = @n.xl.xmni.nsg13_hv_nmos[ids]
  let f = fo + (fi - fo) * (fi lt fo)
  * copies against I1 (R0's current) and against I1 + ISU (what the mirror's diode carries)
  let i1 = i(vmi)
  let id = i(vmi) + i(vmsu)
  let ce = abs(i(vx) - i1)
  let me = abs(i(vx) - id)
  let c2 = abs(i(vmo) - i1)
  let ce = ce + (c2 - ce) * (c2 gt ce)
  let c2 = abs(i(vmo) - id)
  let me = me + (c2 - me) * (c2 gt me)
  let c2 = abs(i(vmlo) - i1)
  let ce = ce + (c2 - ce) * (c2 gt ce)
  let c2 = abs(i(vmlo) - id)
  let me = me + (c2 - me) * (c2 gt me)
  let c2 = abs(i(vmli) - i1)
  let ce = ce + (c2 - ce) * (c2 gt ce)
  let c2 = abs(i(vmli) - id)
  let me = me + (c2 - me) * (c2 gt me)
  let k = 0
  while k < 6
    let p = idx[k]
    let g_dv[n] = voutg[k] - ving[j]
    let g_i1[n] = i1[p]
    let g_vo[n] = v(vo)[p]
    let g_vi[n] = v(vi)[p]
    let g_vgc[n] = v(xc.vgc)[p]
    let g_if[n] = f[p]
    let g_marg[n] = m[p]
    let g_lsm[n] = ml[p]
    let g_cerr[n] = ce[p]
    let g_merr[n] = me[p] / id[p]
    let g_isu[n] = i(vmsu)[p]
    let g_ix[n] = i(vx)[p]
    let g_ir[n] = i(vr)[p]
    let g_idd[n] = -i(vdd)[p]
    let n = n + 1
    let k = k + 1
  end
  let j = j + 1
end

* ---- figures from the grid
setplot const
let big = 1e3
let on5 = g_dv ge 0.499
let on2 = g_dv ge 0.199
let lin = on5 * (g_dv le 2.301)
let keff = (g_vo - g_vi) / (0.4 * g_dv)
let keff_min = vecmin(keff * on5 + big * (1 - on5))
let keff_max = vecmax(keff * on5 - big * (1 - on5))
* full scale: VIN 1.0 (j = 0), VOUT 3.3 (k = 5), point 5; clamp point: VIN 1.8, VOUT 1.675, point 12
let i1fs = g_i1[5]
let i1_fs_ua = i1fs * 1e6
let i1_clamp_pct = 100 * g_i1[12] / i1fs
* best-fit line of I1 against VOUT - VIN over 0.5..2.3 V, all VIN
let nl = mean(lin) * 18
let sx = mean(lin * g_dv) * 18
let sy = mean(lin * g_i1) * 18
let sxx = mean(lin * g_dv * g_dv) * 18
let sxy = mean(lin * g_dv * g_i1) * 18
let slope = (nl * sxy - sx * sy) / (nl * sxx - sx * sx)
let icpt = (sy - slope * sx) / nl
let i1_lin_pct = 100 * vecmax(lin * abs(g_i1 - icpt - slope * g_dv)) / i1fs
let ifollow_min_ua = 1e6 * vecmin(g_if)
let clamp_margin_min_mv = 1e3 * vecmin(g_marg * on2 + big * (1 - on2))
let clamp_margin_clamp_mv = 1e3 * g_marg[12]
let ls_margin_min_mv = 1e3 * vecmin(g_lsm)
let cerel = g_cerr / (g_i1 * on5 + 1 - on5)
let copy_err_pct = 100 * vecmax(cerel * on5)
let copy_err_fs_pct = 100 * vecmax(g_cerr * on5) / i1fs
let copy_mirror_err_pct = 100 * vecmax(g_merr * on5)
let i1r_ratio = g_ir[5] / g_ix[5]
let isu_na = 1e9 * g_isu[12]
let isu_min_na = 1e9 * vecmin(g_isu)
let isu_max_na = 1e9 * vecmax(g_isu)
let vo_min = vecmin(g_vo * on2 + big * (1 - on2))
let vo_max = vecmax(g_vo)
let vi_min = vecmin(g_vi)
let vi_max = vecmax(g_vi)
let vgc_max = vecmax(g_vgc)
let vgc_min = vecmin(g_vgc)
let iavdd_fs_ua = 1e6 * g_idd[5]

* ---- output compliance of the copies at full scale: I1R's node swept up, where the copy is 1% low
alter vvin dc = 1.0
alter vvout dc = 3.3
dc vr 1.0 $&vdd_ 0.005
meas dc ir15 find i(vr) at=1.5
let irlim = 0.99 * ir15
let vcm = -1
meas dc vcm when i(vr)=$&irlim fall=1
let vcomp = vcm
let copy_compliance_v = vcomp
let copy_headroom_v = vdd_ - vcomp

* ---- stepped transient per VIN: wake at 0.5 us, then 2 us on each VOUT of the grid; the
* ---- current at the end of each step is compared with the DC sweep
save i(vdd) i(vddb) i(vvout) i(vvin) i(vmi)
let j = 0
while j < 3
  let vv = ving[j]
  alter vvin dc = $&vv
  alter @vvout[pwl] = [ 0 1.675 2.5u 1.675 2.55u 2.0 4.5u 2.0 4.55u 2.3 6.5u 2.3 6.55u 2.6 8.5u 2.6 8.55u 2.9 10.5u 2.9 10.55u 3.3 12.5u 3.3 ]
  tran 5n 12.5u
  let k = 0
  while k < 6
    let tk = 2.5e-6 + 2e-6 * k - 1e-9
    * a failed measure would keep the last value: start from a sentinel and count misses
    let it = -1
    meas tran it find i(vmi) at=$&tk
    let tmiss = tmiss + (it lt -0.5)
    let d = abs(it - g_i1[6 * j + k])
    let tdc = tdc + (d - tdc) * (d gt tdc)
    let k = k + 1
  end
  let j = j + 1
end
let tran_dc_pct = 100 * tdc / i1fs

* ---- power-down current, then start-up at VOUT - VIN = 0.2 V (VIN 1.4, VOUT 1.6): EN at 0.5 us
alter vvin dc = 1.4
alter @vvout[pwl] = [ 0 1.6 10u 1.6 ]
tran 2n 6.5u
let ipd = -i(vdd) - i(vddb) - i(vvout) - i(vvin)
meas tran ipd_avg avg ipd from=0.2u to=0.45u
meas tran ipdo_avg avg i(vvout) from=0.2u to=0.45u
meas tran ipdi_avg avg i(vvin) from=0.2u to=0.45u
let ipd_na = 1e9 * ipd_avg
let ipd_vout_na = -1e9 * ipdo_avg
let ipd_vin_na = -1e9 * ipdi_avg
meas tran i1end avg i(vmi) from=6u to=6.5u
let err = abs(i(vmi) / i1end - 1)
meas tran tsetm when err=0.02 cross=last
let tset = tsetm
let startup_us = (tset - 0.5e-6) * 1e6

* ---- clamp to on: VIN 1.8, VOUT 1.675 (clamped) stepping to 2.3 V at 5 us, 10 ns edge
alter vvin dc = 1.8
alter @vvout[pwl] = [ 0 1.675 5u 1.675 5.01u 2.3 10u 2.3 ]
tran 2n 9u
meas tran i1stp avg i(vmi) from=8.5u to=9u
let err = abs(i(vmi) / i1stp - 1)
meas tran tstepm when err=0.02 cross=last
let tstep = tstepm
let step_us = (tstep - 5e-6) * 1e6

setplot const
echo "keff_min = $&keff_min"
echo "keff_max = $&keff_max"
echo "i1_fs_ua = $&i1_fs_ua"
echo "i1_lin_pct = $&i1_lin_pct"
echo "i1_clamp_pct = $&i1_clamp_pct"
echo "ifollow_min_ua = $&ifollow_min_ua"
echo "clamp_margin_min_mv = $&clamp_margin_min_mv"
echo "clamp_margin_clamp_mv = $&clamp_margin_clamp_mv"
echo "ls_margin_min_mv = $&ls_margin_min_mv"
echo "copy_err_pct = $&copy_err_pct"
echo "copy_err_fs_pct = $&copy_err_fs_pct"
echo "copy_mirror_err_pct = $&copy_mirror_err_pct"
echo "i1r_ratio = $&i1r_ratio"
echo "isu_na = $&isu_na"
echo "isu_min_na = $&isu_min_na"
echo "isu_max_na = $&isu_max_na"
echo "vo_min = $&vo_min"
echo "vo_max = $&vo_max"
echo "vi_min = $&vi_min"
echo "vi_max = $&vi_max"
echo "vgc_min = $&vgc_min"
echo "vgc_max = $&vgc_max"
echo "iavdd_fs_ua = $&iavdd_fs_ua"
echo "ipd_na = $&ipd_na"
echo "ipd_vout_na = $&ipd_vout_na"
echo "ipd_vin_na = $&ipd_vin_na"
if vcomp > 0
  echo "copy_compliance_v = $&copy_compliance_v"
  echo "copy_headroom_v = $&copy_headroom_v"
else
  echo "copy_compliance_v = failed"
  echo "copy_headroom_v = failed"
end
if tmiss < 0.5
  echo "tran_dc_pct = $&tran_dc_pct"
else
  echo "tran_dc_pct = failed"
end
if tset > 0
  echo "startup_us = $&startup_us"
else
  echo "startup_us = failed"
end
if tstep > 0
  echo "step_us = $&step_us"
else
  echo "step_us = failed"
end
.endc
