blk_quad: triode quad, servo OTA and output with the front end, a stand-in for the ramp block
* The bias, level shift and clamp are the macro's own blocks, so I1 is the corner's own (R0 and the
* level shift's k move it). The ramp block is stood in by its pedestal driver (npn13G2 emitter
* follower on DR, collector held near VP + 0.8 V, emitter sink), the replica loop's 2 pF MIM on DR
* (drawn in the ramp block) and a bench ramp VR = VP + a sawtooth of swing SW (reset 3 ns edge,
* 16 ns held, then rising until the next edge, 1 us).
* ISLOPE drives the summing node (R_SUM rppd 20 kOhm, the comparator's gate) with no sense current.
* Only nets of the quad are probed: its devices are renumbered once it is extracted. M8's overdrive
* is read on a bench copy of one M8 unit (XM8R), its gate and drain held at VG and X by ideal
* sources, so it loads neither node; it has its own mismatch in a mismatch sample.
*
* Figures (no locked row):
*   i1_fs_ua, i1_lo_ua    I1 at VIN 1.0 / VOUT 3.3 V (full scale) and 1.8 / 2.3 V (0.5 V)
*   vg_fs, vg_lo          the triode gate at those points (ramp at its end, VR = VP + SW)
*   vdsN_fs_mv            Vds of the triode devices at full scale (M8 on X, M9 on SR, M10 on S3,
*                         M11 on S4); vds8_lo_mv, vds9_lo_mv at 0.5 V
*   vov_lo, vds8_vov_lo   the overdrive (VG - Vth) of the bench copy of an M8 unit at M8's VG and
*                         Vds, and Vds8/Vov, at 0.5 V
*   vg_ceil               the highest VG at which Vds8 stays within 0.2% of VREF of its value at
*                         0.5 V (the OTA's offset taken out), found by adding bench current to
*                         I1 (and 0.6 of it to the replica, all of it to the OTA's bias) in 1 uA, then 0.1 uA steps
*   vg_margin             vg_ceil - vg_fs
*   Transient, last of four cycles, at full scale (_fs) and at 0.5 V (_lo):
*   istart_X_ua           ISLOPE at the end of the 16 ns reset (the start of the ramp)
*   vpo_min_X             the lowest voltage of the output cascode's source (PO) over the cycle:
*                         it stays near its working level while the dump device holds PO
*   iglitch_X_ua          the highest ISLOPE over the first 100 ns of the cycle
*   ipk_X_ua              ISLOPE just before the next edge
*   tlin_X_pct            ISLOPE's distance from its best-fit line over 10 to 90% of the cycle,
*                         in % of ipk
*   ioff_X_pct            that line's value 14 ns after the ramp's start, in % of ipk: the
*                         output's offset

.param vinv = 1.0
.param voutv = 3.3
.param ix = 0
.param sw = 0.060

VDD avdd 0 {vdd}
VENA ena 0 {vdd}
VENB enb 0 0
* the output released (HOLD low): HDB at AVDD
VHDB hdb 0 {vdd}
IBIAS avdd ibias 5u
VVIN vin 0 {vinv}
VVOUT vout 0 {voutv}

XBIAS  avdd 0 ibias ena enb nb pb pcas isu empas_bias
XLS    avdd 0 vout vin ena enb nb pb io1 ii1 vo vi empas_ls
XCLAMP avdd 0 vo vi ena enb pcas isu x1 dr1 ib1 io1 ii1 nb pb empas_clamp
VAX x1 x 0
VAR dr1 dr 0

* bench current added to I1 for the ceiling search
IXX avdd x {ix}
IXR avdd dr {0.6*ix}
IXO avdd ib1 {ix}

* VREF through 10 kOhm with 10 pF
VREF0 vref0 0 0.1
RREF vref0 vref 10k
CREF vref 0 10p

* ramp-block stand-ins: pedestal driver and the ramp
BQC qc 0 v = v(vp) + 0.8
XQ qc dr vp 0 npn13G2 Nx=1 selft=0
IQE vp 0 5.5u
XCDR dr 0 cap_cmim w=36u l=36u
VRMP rmp 0 PULSE({sw} 0 0 3n 981n 16n 1u)
BVR vr 0 v = v(vp) + v(rmp)

XOTA  avdd 0 x vref vg ib1 nb ena enb empas_ota
XQUAD avdd 0 vg x vr vp dr islope nb pb pcas ena enb s3 hdb empas_quad

VAM islope vsum 0
XRSUM vsum 0 0 rppd w=1u l=75.8u b=0
XMCMP 0 vsum 0 0 sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* bench copy of one M8 unit, for M8's overdrive: gate at VG, drain at X, both through ideal sources
BVGR vgr 0 v = v(vg)
BVXR xr 0 v = v(x)
XM8R xr vgr 0 0 sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
* ngspice's own operating point (Newton, gmin and source stepping, then the transient op), set
* again after each reset, which brings back the init's: the deck's op reads the DC point itself;
* the transient op of signoff/empas.toml's init serves the transient decks of the whole macro
optran 1 1 1 100n 10u 0
set num_threads=1
* ---- 0.5 V: operating point with the ramp at its end (VR = VP + SW at t = 0)
alterparam vinv = 1.8
alterparam voutv = 2.3
reset
optran 1 1 1 100n 10u 0
save i(vam) i(vax) v(x) v(vg) v(xquad.sr) v(s3) v(xquad.s4) v(xquad.po) @n.xm8r.nsg13_hv_nmos[vgt]
op
let i1lo = 1e6*i(vax)
set vx_lo = $&v(x)
let vglo = v(vg)
let vov = @n.xm8r.nsg13_hv_nmos[vgt]
let r = v(x)/vov
let v8 = 1000*v(x)
let v9 = 1000*v(xquad.sr)
echo "i1_lo_ua = $&i1lo"
echo "vg_lo = $&vglo"
echo "vds8_lo_mv = $&v8"
echo "vds9_lo_mv = $&v9"
echo "vov_lo = $&vov"
echo "vds8_vov_lo = $&r"
tran 1n 4u 0 1n
linearize
let y = 1e6*i(vam)
let tw = time[3100,3900]
let yw = y[3100,3900]
let mt = mean(tw)
let my = mean(yw)
let b = mean((tw - mt)*(yw - my))/mean((tw - mt)*(tw - mt))
let dev = abs(yw - my - b*(tw - mt))
let ipk = y[3999]
let tl = 100*vecmax(dev)/ipk
let ist = y[3019]
let vpo = v(xquad.po)
let vpomin = vecmin(vpo[3000,3999])
let ig = vecmax(y[3000,3100])
echo "istart_lo_ua = $&ist"
echo "vpo_min_lo = $&vpomin"
echo "iglitch_lo_ua = $&ig"
echo "ipk_lo_ua = $&ipk"
echo "tlin_lo_pct = $&tl"
let ioff = 100*(my + b*(3.033e-6 - mt))/ipk
echo "ioff_lo_pct = $&ioff"
* ---- full scale
alterparam vinv = 1.0
alterparam voutv = 3.3
reset
optran 1 1 1 100n 10u 0
save i(vam) i(vax) v(x) v(vg) v(xquad.sr) v(s3) v(xquad.s4) v(xquad.po) @n.xm8r.nsg13_hv_nmos[vgt]
op
let i1fs = 1e6*i(vax)
let vgfs = v(vg)
set vgfs_s = $&vgfs
let v8 = 1000*v(x)
let v9 = 1000*v(xquad.sr)
let v10 = 1000*v(s3)
let v11 = 1000*v(xquad.s4)
echo "i1_fs_ua = $&i1fs"
echo "vg_fs = $&vgfs"
echo "vds8_fs_mv = $&v8"
echo "vds9_fs_mv = $&v9"
echo "vds10_fs_mv = $&v10"
echo "vds11_fs_mv = $&v11"
tran 1n 4u 0 1n
linearize
let y = 1e6*i(vam)
let tw = time[3100,3900]
let yw = y[3100,3900]
let mt = mean(tw)
let my = mean(yw)
let b = mean((tw - mt)*(yw - my))/mean((tw - mt)*(tw - mt))
let dev = abs(yw - my - b*(tw - mt))
let ipk = y[3999]
let tl = 100*vecmax(dev)/ipk
let ist = y[3019]
let vpo = v(xquad.po)
let vpomin = vecmin(vpo[3000,3999])
let ig = vecmax(y[3000,3100])
echo "istart_fs_ua = $&ist"
echo "vpo_min_fs = $&vpomin"
echo "iglitch_fs_ua = $&ig"
echo "ipk_fs_ua = $&ipk"
echo "tlin_fs_pct = $&tl"
let ioff = 100*(my + b*(3.033e-6 - mt))/ipk
echo "ioff_fs_pct = $&ioff"
* ---- the ceiling: bench current added to I1 until Vds8 leaves 0.2% of VREF, in 1 uA steps,
* ---- then in 0.1 uA steps from the last good one
set ixv = 0
set ceil = $vgfs_s
set done = 0
repeat 60
  if $done = 0
    let t1 = $ixv + 1e-6
    set ixn = $&t1
    alterparam ix = $ixn
    reset
    optran 1 1 1 100n 10u 0
    op
    let dd = abs(v(x) - $vx_lo)
    if dd > 0.0002
      set done = 1
    else
      set ceil = $&v(vg)
      set ixv = $ixn
    end
  end
end
set done = 0
repeat 10
  if $done = 0
    let t1 = $ixv + 0.1e-6
    set ixn = $&t1
    alterparam ix = $ixn
    reset
    optran 1 1 1 100n 10u 0
    op
    let dd = abs(v(x) - $vx_lo)
    if dd > 0.0002
      set done = 1
    else
      set ceil = $&v(vg)
      set ixv = $ixn
    end
  end
end
let marg = $ceil - $vgfs_s
echo "vg_ceil = $ceil"
echo "vg_margin = $&marg"
.endc
.end
