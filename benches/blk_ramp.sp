blk_ramp: ramp generator and level shifters, power-down, wake-up and settled cycles
* Three empas_lvl as in the macro (EN; CLK gated by EN; HOLD), empas_ramp with bench stand-ins
* for its neighbours:
*   NB, PB: a 5 uA source into a diode NMOS 5/4 um (NB), a diode PMOS 2/4 um fed by one NB unit
*           (PB); the source opens in power-down and the lines are pulled to their off rails, as
*           the bias block does.
*   DR:     a source through 200 kOhm (the replica loop's pole capacitor is the ramp block's
*           own XCDR), set to vpset + Vbe(T) so that VP sits near vpset = 0.75 V; 0 V in
*           power-down (the quad pulls DR low).
*   VR, VP: each loaded by an hv NMOS gate 5/10 um (the followers in the quad).
* Timeline: EN low 0 to 3 us (CLK running), EN high at 3 us; HOLD high until the second rising
* CLK edge after EN (4.25 us); settled cycle 9.25 to 10.25 us; CLK then stopped high (to
* 11.25 us) and low (to the end) for the shifters' static current.
* Figures: reset_ns, reset_min_ns, reset_max_ns, swing_mv, start_mv, ramp_tlin_pct, vp_step_mv,
* vp_ramp_mv, vp_v, vce_min_v, vce_max_v, iramp_ua, lvl_delay_ns, ipd_na, ilvl_static_na.

* ---- supplies: the ramp, the three shifters and the bench bias each have their own source
Vav   avdd  0 {vdd}
Vavl  avddl 0 {vdd}
Vdv   dvdd  0 {dvdd}
Vab   avddb 0 {vdd}

* ---- logic inputs at DVDD level, 2 ns edges, through 50 Ohm
Vclk clks 0 PWL(
+ 0 0  0.25u 0  0.252u {dvdd}  0.75u {dvdd}  0.752u 0  1.25u 0
+ 1.252u {dvdd}  1.75u {dvdd}  1.752u 0  2.25u 0  2.252u {dvdd}  2.75u {dvdd}
+ 2.752u 0  3.25u 0  3.252u {dvdd}  3.75u {dvdd}  3.752u 0  4.25u 0
+ 4.252u {dvdd}  4.75u {dvdd}  4.752u 0  5.25u 0  5.252u {dvdd}  5.75u {dvdd}
+ 5.752u 0  6.25u 0  6.252u {dvdd}  6.75u {dvdd}  6.752u 0  7.25u 0
+ 7.252u {dvdd}  7.75u {dvdd}  7.752u 0  8.25u 0  8.252u {dvdd}  8.75u {dvdd}
+ 8.752u 0  9.25u 0  9.252u {dvdd}  9.75u {dvdd}  9.752u 0  10.25u 0
+ 10.252u {dvdd}  11.25u {dvdd}  11.252u 0)
Rclk clks clk 50
Ven  ens 0 PWL(0 0 3u 0 3.002u {dvdd})
Ren  ens en 50
Vhd  hds 0 PWL(0 {dvdd} 4.25u {dvdd} 4.252u 0)
Rhd  hds hold 50

* ---- the three level shifters
XLEN dvdd avddl 0 en   dvdd ena enb   empas_lvl
XLCK dvdd avddl 0 clk  en   cka ckab  empas_lvl
XLHD dvdd avddl 0 hold dvdd hda hdab  empas_lvl
Cena ena 0 50f
Cenb enb 0 50f

* ---- bench bias: NB and PB lines
Ibn  avddb nb PWL(0 0 3u 0 3.002u 5u)
XBN  nb nb 0 0 sg13_hv_nmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XBNO nb enb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP  pb pb avddb avddb sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPN pb nb 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBPO pb ena avddb avddb sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- DR: vpset + Vbe(T) of the npn at 2.5 uA (0.689 V at 27 C, -1.42 mV/K), 0 in power-down
.param vpset = 0.75
Bdr  drs 0 V = (v(ens)/{dvdd}) * ({vpset} + 0.689 - 1.42e-3*(temper - 27))
Rdr  drs dr 200k

* ---- the ramp block and the follower gates it drives
XR   avdd 0 vr vp dr cka hda ena enb nb pb empas_ramp
XLR  0 vr 0 0 sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLP  0 vp 0 0 sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.control
* ngspice's own operating point (Newton, gmin and source stepping, then the transient op):
* as the other block benches; the transient op of signoff/empas.toml's
* init serves the transient decks of the whole macro
optran 1 1 1 100n 10u 0
set num_threads=1
save v(vr) v(vp) v(clk) v(cka) v(xr.rst) v(xr.vc) v(avdd) v(dvdd) i(vav) i(vavl) i(vdv)
tran 1n 12.3u
* measures are named m_*; each starts from a value it cannot take, so a failed one is seen
let ha = v(avdd)[0]/2
let hd = v(dvdd)[0]/2
let vrp = v(vr) - v(vp)
let vce = v(xr.vc) - v(vp)

* ---- reset pulses of the six cycles after HOLD (edges 5.25 to 10.25 us), width at AVDD/2
let rw = vector(6)
let nbad = 0
let k = 0
while k < 6
  let tk = 5.1u + k*1u
  let m_rst = -1
  meas tran m_rst trig v(xr.rst) val=ha td=$&tk rise=1 targ v(xr.rst) val=ha td=$&tk fall=1
  let rw[k] = m_rst
  if m_rst < 0
    let nbad = nbad + 1
  end
  let k = k + 1
end

* ---- settled cycle: CLK edge at 9.25 us, next edge at 10.25 us
let m_sw = -1
meas tran m_sw find vrp at=10.25u
let m_open = -1
let m_start = -1
meas tran m_open when v(xr.rst)=ha fall=1 td=9.2u
if m_open > 0
  let tst = m_open + 5n
  meas tran m_start find vrp at=$&tst
end
let m_vpmax = -1
let m_vpmin = -1
let m_vp = -1
let m_vprmax = -1
let m_vprmin = -1
meas tran m_vpmax max v(vp) from=9.25u to=10.25u
meas tran m_vpmin min v(vp) from=9.25u to=10.25u
meas tran m_vp avg v(vp) from=9.25u to=10.25u
meas tran m_vprmax max v(vp) from=9.35u to=10.15u
meas tran m_vprmin min v(vp) from=9.35u to=10.15u
let m_vcemin = -9
let m_vcemax = -9
meas tran m_vcemin min vce from=9.25u to=10.25u
meas tran m_vcemax max vce from=9.25u to=10.25u
let m_iramp = 1
meas tran m_iramp avg i(vav) from=9.25u to=10.25u

* ---- CLK to CKA rising delay at the settled edge
let m_dly = -1
meas tran m_dly trig v(clk) val=hd td=9.2u rise=1 targ v(cka) val=ha td=9.2u rise=1

* ---- power-down with CLK running: mean over two whole cycles
let m_ipda = 1
let m_ipdl = 1
let m_ipdd = 1
meas tran m_ipda avg i(vav) from=1u to=3u
meas tran m_ipdl avg i(vavl) from=1u to=3u
meas tran m_ipdd avg i(vdv) from=1u to=3u

* ---- the three shifters' AVDD current with CLK stopped high, then low
let m_ilh = 1
let m_ill = 1
meas tran m_ilh avg i(vavl) from=10.75u to=11.2u
meas tran m_ill avg i(vavl) from=11.75u to=12.25u

* ---- figures; a measure that failed prints no figure, only a line that says so
if nbad = 0
  let rmin = vecmin(rw)*1e9
  let rmax = vecmax(rw)*1e9
  let rset = rw[4]*1e9
  echo "reset_ns = $&rset"
  echo "reset_min_ns = $&rmin"
  echo "reset_max_ns = $&rmax"
else
  echo "blk_ramp: $&nbad reset pulse(s) not found"
end
if m_sw > 0
  let swmv = m_sw*1e3
  echo "swing_mv = $&swmv"
else
  echo "blk_ramp: no ramp at the end of the settled cycle"
end
if m_start > -1
  let stmv = m_start*1e3
  echo "start_mv = $&stmv"
else
  echo "blk_ramp: reset end not found"
end
if m_vpmax > 0
  let vps = (m_vpmax - m_vpmin)*1e3
  echo "vp_step_mv = $&vps"
  echo "vp_v = $&m_vp"
end
if m_vprmax > 0
  let vpr = (m_vprmax - m_vprmin)*1e3
  echo "vp_ramp_mv = $&vpr"
end
if m_vcemin > -9
  echo "vce_min_v = $&m_vcemin"
  echo "vce_max_v = $&m_vcemax"
end
if m_iramp < 1
  let ira = -m_iramp*1e6
  echo "iramp_ua = $&ira"
end
if m_dly > 0
  let dns = m_dly*1e9
  echo "lvl_delay_ns = $&dns"
else
  echo "blk_ramp: CKA edge not found"
end
if m_ipda < 1
  let ipdn = -(m_ipda + m_ipdl + m_ipdd)*1e9
  echo "ipd_na = $&ipdn"
end
if m_ilh < 1
  let ilv = -1e9*m_ilh
  if -m_ill > -m_ilh
    let ilv = -1e9*m_ill
  end
  echo "ilvl_static_na = $&ilv"
end

* ---- ramp linearity over 10 to 90% of the settled cycle: largest distance from the
* ---- least-squares line, in % of the swing (linearize makes a new plot: carry the swing over)
set swv = $&m_sw
linearize v(vr) v(vp)
let n1 = floor((9.25u + 0.1u)/1n + 0.5)
let n2 = floor((9.25u + 0.9u)/1n + 0.5)
let y = v(vr)[n1,n2] - v(vp)[n1,n2]
let tx = time[n1,n2]
let ym = mean(y)
let tm = mean(tx)
let sl = mean((tx - tm)*(y - ym))/mean((tx - tm)*(tx - tm))
let tlin = vecmax(abs(y - ym - sl*(tx - tm)))
if $swv > 0
  let tlp = 100*tlin/$swv
  echo "ramp_tlin_pct = $&tlp"
end
.endc
.end
