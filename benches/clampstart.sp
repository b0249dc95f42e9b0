clampstart: the self-biased clamp's start from initial conditions of its loop, and after a short power-down
* The macro with EN high, HOLD high (the ramp held: HOLD does not reach the clamp) and CLK static,
* at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) and 2.3 V (VIN 1.0 / VOUT 3.3). I1 is recorded as
* the voltage across R0 (v(nr) - v(vi), I1 times R0), as in the wake deck.
*  ic:  from the operating point with EN high, the clamp loop's nodes are pulled to off values
*       within 20 ns, held there until 3 us (the rest of the macro follows: I1 off, the servo
*       and the pedestal driver without current), then released over 20 ns: VGC (the pair's gate) at 0 or 0.4 V (below V_O: the diode side MA
*       off), ISU and GU (the PMOS mirror's gates) at AVDD or 0.5 V below it (the mirror off, or
*       at the edge of conduction); four starts at each point, 60 us each;
*       clampstart_ic_<point><n>.dat (time i1v ev, ev the hold: 1 held, 0 released). The hold is
*       a 100 Ohm pull of each node to its value in the bench (BH*), applied after the operating
*       point, not an .ic: an operating point with the loop held off has the pedestal driver's
*       npn without base current, where ngspice's operating point fails (gmin and source
*       stepping, then the transient op: 'timestep too small' in XQF) at some corners and
*       starts, whatever .nodeset guides it; and ngspice drops .ic values where its operating
*       point falls back on the transient op.
*  pd:  from the operating point with EN high, EN low for 300 ns at 1 us (the bias lines still
*       hold their charge) and high again; 6 us; clampstart_pd_<point>.dat (time i1v ev).
* meas/post_clampstart.tcl computes start_us and short_pd_us.

.include benches/empas_tb.inc
.include circuits/empas_core.spice
XDUT avdd 0 dvdd vout vin ibias vref clk en islope hold empas_core

.param vin_v = 1.8
.param vout_v = 2.0
* EN falls at ten0 for tpd (ten0 beyond the run: EN high throughout)
.param ten0 = 1
.param tpd = 300n
* 1: the loop's nodes held at vgc0 and AVDD - gu0 until trel
.param useic = 1
.param vgc0 = 0
.param gu0 = 0
.param trel = 3u
* (a .param, not a brace expression in the B sources: ngspice 45 gets {vdd-gu0} wrong there after
* alterparam)
.param isu0 = {vdd-gu0}

VVIN vin_s 0 {vin_v}
VVOUT vout_s 0 {vout_v}
VEN en_s 0 PWL(0 {dvdd} {ten0} {dvdd} {ten0+2n} 0 {ten0+tpd} 0 {ten0+tpd+2n} {dvdd})
VHOLD hold_s 0 {dvdd}
VCLK clk_s 0 0

* the hold: 10 mS to each value while held, applied over the first 20 ns (none at the operating
* point), released linearly from trel to trel + 20 ns; hl records it (1 held, 0 released)
* (a PWL source, so that its corners are the simulator's breakpoints: as a B source of time, a
* 50 ns step across the release stalled ngspice at ff_cold, doc/failures.rst)
VHL hl 0 PWL(0 0 20n {useic} {trel} {useic} {trel+20n} 0)
BHG xdut.xclamp.vgc 0 i = 1e-2*(v(xdut.xclamp.vgc) - vgc0)*v(hl)
BHS xdut.isu 0 i = 1e-2*(v(xdut.isu) - isu0)*v(hl)
BHU xdut.xclamp.gu 0 i = 1e-2*(v(xdut.xclamp.gu) - isu0)*v(hl)


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xclamp.nr) v(xdut.vi) v(en) v(hl)
foreach pt 0 1
  if $pt = 0
    set nm = lo
    alterparam vin_v = 1.8
    alterparam vout_v = 2.0
  else
    set nm = hi
    alterparam vin_v = 1.0
    alterparam vout_v = 3.3
  end
  set n = 0
  foreach g 0 0.4
    foreach u 0 0.5
      alterparam useic = 1
      alterparam ten0 = 1
      alterparam vgc0 = $g
      alterparam gu0 = $u
      reset
      tran 5n 63u 0 50n
      let i1v = v(xdut.xclamp.nr) - v(xdut.vi)
      let ev = v(hl)
      set f = clampstart_ic_{$nm}{$n}.dat
      wrdata $f i1v ev
      let k = $n + 1
      set n = "$&k"
    end
  end
  alterparam useic = 0
  alterparam ten0 = 1u
  reset
  tran 2n 6u 0 10n
  let i1v = v(xdut.xclamp.nr) - v(xdut.vi)
  let ev = v(en)
  set f = clampstart_pd_{$nm}.dat
  wrdata $f i1v ev
end
.endc
.end
