quad: the drawn core's output current against time for a ramp on its input
* The cell under test is empas_quad alone (schematic, or its extraction once drawn). Its neighbours
* are the macro's own blocks, read from circuits/: bias, level shift and clamp, so I1 is the
* corner's own (R0 and the level shift's k move it), and the servo OTA. The ramp block is stood in
* by its pedestal driver (npn13G2 emitter follower on DR, collector held near VP + 0.8 V, emitter
* sink), the replica loop's 2 pF MIM on DR (drawn in the ramp block) and a bench ramp VR = VP + a
* sawtooth of swing SW (reset 3 ns edge, 16 ns held, then rising until the next edge, 1 us).
* ISLOPE drives the summing node (R_SUM rppd 20 kOhm, the comparator's gate) with no sense current.
* Only nets of the core are probed (v(xquad.po)): its devices are renumbered once extracted.
*
* Figures, from a four-cycle transient at VIN 1.8 / VOUT 2.3 V (_lo, VOUT - VIN = 0.5 V) and at
* VIN 1.0 / VOUT 3.3 V (_fs, 2.3 V, full scale), each read over the last cycle:
*   tlin_pct              the worse of tlin_lo_pct and tlin_fs_pct (rows core_ramp_linearity and
*                         core_ramp_linearity_mismatch)
*   tlin_X_pct            ISLOPE's distance from its best-fit line over 10 to 90% of the cycle,
*                         in % of ipk
*   ipk_X_ua              ISLOPE just before the next edge
*   ioff_X_pct            the best-fit line's value 14 ns after the ramp's start, in % of ipk: the
*                         output's offset (the same instant as blk_quad's)
*   vpo_min_X             the lowest voltage of the output cascode's source (PO) over the cycle
*   vg_fs                 the triode gate at full scale (operating point, ramp at its end)
*   s3end_X_mv            S3 (the ramp branch's triode drain) just before the next edge, less
*                         VREF, in mV: where the bench's fixed 60 mV swing ends S3's window
*                         against VREF

.param vinv = 1.0
.param voutv = 3.3
.param sw = 0.060

.include circuits/empas_bias.spice
.include circuits/empas_ls.spice
.include circuits/empas_clamp.spice
.include circuits/empas_ota.spice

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
XCLAMP avdd 0 vo vi ena enb pcas isu x dr ib1 io1 ii1 nb pb empas_clamp

* VREF through 10 kOhm with 10 pF
VREF0 vref0 0 0.1
RREF vref0 vref 10k
CREF vref 0 10p

* ramp-block stand-ins: pedestal driver, the replica loop's MIM and the ramp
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

.control
set num_threads=1
* ---- VOUT - VIN = 0.5 V
alterparam vinv = 1.8
alterparam voutv = 2.3
reset
save i(vam) v(vg) v(xquad.po) v(s3) v(vref)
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
set tlo_s = $&tl
let vpo = v(xquad.po)
let vpomin = vecmin(vpo[3000,3999])
let ioff = 100*(my + b*(3.033e-6 - mt))/ipk
echo "ipk_lo_ua = $&ipk"
echo "tlin_lo_pct = $&tl"
echo "ioff_lo_pct = $&ioff"
echo "vpo_min_lo = $&vpomin"
let s3e = 1000*(v(s3)[3999] - v(vref)[3999])
echo "s3end_lo_mv = $&s3e"
* ---- full scale
alterparam vinv = 1.0
alterparam voutv = 3.3
reset
save i(vam) v(vg) v(xquad.po) v(s3) v(vref)
op
let vgfs = v(vg)
echo "vg_fs = $&vgfs"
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
let vpo = v(xquad.po)
let vpomin = vecmin(vpo[3000,3999])
let ioff = 100*(my + b*(3.033e-6 - mt))/ipk
echo "ipk_fs_ua = $&ipk"
echo "tlin_fs_pct = $&tl"
echo "ioff_fs_pct = $&ioff"
echo "vpo_min_fs = $&vpomin"
let s3e = 1000*(v(s3)[3999] - v(vref)[3999])
echo "s3end_fs_mv = $&s3e"
* ---- the worse of the two
let tlo = $tlo_s
let tworst = tl
if tlo > tl
  let tworst = tlo
end
echo "tlin_pct = $&tworst"
.endc
.end
