Triode quad, servo OTA and output: design notes
===============================================

Blocks: ``empas_quad`` (``circuits/empas_quad.spice``) and ``empas_ota``
(``circuits/empas_ota.spice``). Bench: ``benches/blk_quad.sp`` (bench ``blk_quad`` in
``signoff/empas.toml``); the drawn core's ``layout/empas_quad.tcl`` and ``benches/quad.sp``
(``signoff/empas_quad.toml``). Every figure names its run and says schematic or extracted: ``sim
BENCH CORNER`` is ``signoff sim signoff/empas.toml BENCH --corner CORNER --samples 0``, which since
the core was drawn simulates its extraction (``--schematic`` the schematic); figures from before
the drawing are schematic (kit devices with junction areas and estimated wire loads).

How the quad works
------------------

All triode devices are units of one hv NMOS, 1/10 um, on one gate VG. Long L keeps each unit in
triode over the whole overdrive range (Vds <= 0.1 V) and makes the units match.

* M8 (ten units): its drain X carries I1 from the clamp, and the servo OTA holds X at VREF, so
  every unit has R = 10 VREF/I1. Ten units, twice the first cut's five, keep VG below the OTA's
  ceiling at ss_hot full scale (below).
* M9 (ten units): the replica. The replica follower MR carries 0.6 I1 (the clamp's copy into DR),
  so its source SR sits at the Vds that M8's density gives 0.6 I1: about 0.6 VREF at high
  overdrive, 50 to 53 mV at the lowest (VOUT - VIN = 0.5 V, cold). The ramp block's npn13G2
  follower (base DR, emitter VP) closes the loop that sets VP to the gate level for it.
* M11 (eight units) degenerates the pedestal follower M13 (gate VP, equal to MR in density), so
  its source S4 equals SR: I4 = 0.48 I1.
* M10 (eight units) degenerates the ramp follower M12 (gate VR). The ramp starts at VP, where
  I3 = I4, and its swing (Ir T / C, ~60 mV of VR at tt) takes S3 from the pedestal to about VREF,
  where I3 = 0.8 I1 whatever the overdrive. The peak of I3 - I4 is therefore about 0.3 I1, and
  the output ratio is 13.75: ~40 uA at I1 = 10 uA. The swing follows the MIM corner, not VREF
  (doc/notes/ramp.rst, "The swing and VREF"), so S3 ends a few mV short of VREF at MIM wcs and
  past it at MIM bcs.
* The followers are 200/2 um (MR 250/2 um): weak inversion at the pedestal, moderate near the top
  at full scale. Their drains sit under NMOS cascodes (gate VCN ~ 1.8 V), which keep the drains
  near the replica follower's (DIBL) and keep M12's drain junction off the mirror node D.
* XKA3 and XKA4 (~20 nA each) keep the followers' sources defined at the clamp point, where VG is
  low; they cancel in I3 - I4.
* XMXS (~60 nA from NB) holds the servo at rest below the clamp point (see doc/failures.rst,
  "Servo limit cycle at the clamp point").

The difference mirror
---------------------

I4 is copied by a PMOS diode XP4 (eight 2/8 um fingers) whose copies are long and near strong
inversion: their mismatch is ~0.5%, against ~10% for the first cut's weak-inversion 2/0.5 um
devices. Five of XP4's eight fingers (XP4M) put 5 I4/8 onto node D, where M12 draws I3, so the
difference diode PD carries I3 - 5 I4/8: 3 I4/8 (0.18 I1) at the ramp's start and up to 0.5 I1 at
its end. It never runs to zero, and every term goes to zero with I1, so the clamp point carries
no fixed standing current. PD is four 1/0.45 um fingers, its copy XPO 55 fingers (ratio 13.75):
narrow, short fingers keep D's capacitance (mostly XPO's gate and its overlap to PO) small, since
D has to fall back from the ramp's end to 3 I4/8 within the first 10% of the cycle after each
reset. PD's current at the start sets both: at I4/4 D settled too slowly at ff_cold (tau ~25 ns),
at I4/2 the doubled standing current at PO doubled every copy's offset and two of ten mismatch
samples at tt missed; 3 I4/8 is the compromise (doc/failures.rst, the three attempts).

Output from 0 V
---------------

Only the PMOS cascode XPOC (8 x 2/0.5 um, its gate PG on PCAS once HOLD has released the output,
below; a third of the first choice's gate on PO, so PO follows the ramp's start sooner) reaches
ISLOPE, so ISLOPE holds its value
from VSUM = 0 V up to 1.75 V at AVDD 3.0 V; no device sinks current from the pin. The removal is
made at XPOC's source PO, where an NMOS has more than 1.5 V of headroom:

* XPO puts 13.75 (I3 - 5 I4/8) into PO: 5.16 I4 at the ramp's start.
* XNO (fifteen 2/8 um fingers of the I4/4 unit of XN4) removes 3.75 I4 through its cascode XNOC
  (6 x 2/1 um); the dump path XPK/XNK removes I4/4 more. XN4C and the cascodes put XNO and XNK at
  XN4's Vds: without them XNO's drain sat at PO (~1.7 V against XN4's 0.6 V) and the removal ran
  18% high.
* The designed remainder, 5.16 - 4 = 1.16 I4 (~15% of the peak; I4 and the peak both scale
  with I1), is the output cascode's start current: at the ramp's start XPOC carries it, is
  already conducting, and follows the ramp at once. The offset of the two paths (below) adds to
  it. It was 0.41 I4 until the drawn core's mismatch samples at ff_cold showed a spread of ~6% of
  the peak (1 sigma) at the 0.5 V point: samples near a zero start bent the ramp (doc/failures.rst,
  "The start current against the output mirror's mismatch at low current"). 0.91 I4 (XNO sixteen
  fingers) was the plan's remedy for this case, a start current above the paths' mismatch; when
  the output hold's layout renumbered the extracted devices, and so drew new mismatch samples, one
  sample at ff_cold started at 1.5% of the peak (2.2 sigma low) and its ramp bent by 3.3%: one
  finger less, 1.16 I4, puts that draw at 5.7% and 1.7% (doc/failures.rst, "The start current
  against a new draw of the mismatch samples"). It scales with I1, so the clamp point carries
  none.
* XPK holds PO when the net current into PO is negative. It is a PMOS with its gate at PCAS like
  XPOC, but with its body on its own source, so its threshold sits below XPOC's (the output
  cascode's body is on AVDD). XNK (one I4/4 finger) sinks through it: while PO's net current is
  small XPK and XPOC share it and DK sits low; once XPK delivers XNK's I4/4, DK rises and XPOC
  carries the rest. With the start current above I4/4 that happens at the ramp's start. XNK was
  four fingers (I4) until the quad bench showed the release ~290 ns into the ramp at ff_cold full
  scale, a kink (doc/failures.rst, "The dump's release inside the ramp at full scale"). PO never
  collapses, so the output does not start late when a sample's offset is negative: the quad bench
  prints PO's lowest voltage over the cycle (vpo_min_lo, vpo_min_fs).

The offset of the two paths (I3 against I4 at the ramp's start, and every copy) is proportional
to I1. Its spread is dominated by PD against XPO: ``sim blk_quad tt`` over ten mismatch samples
(``--samples 10``) gives the output's offset (the best-fit line's value at the ramp's start,
ioff_lo_pct, ioff_fs_pct) with a standard deviation of 4.5% of the peak at VOUT - VIN = 0.5 V and
3.5% at full scale; cold it is wider (the quad bench at ff_cold, ten samples: ioff_lo_pct from
-1.6 to 19.3% with the 0.41 I4 start, 6.5 to 23.2% with 0.91 I4, schematic; 5.7 to 26.8% with
1.16 I4, extracted, ``signoff run signoff/empas_quad.toml``). With the 1.16 I4 start a sample
starts near zero only beyond about -2.5 sigma; XPK keeps PO from collapsing even then.

The output held at wake-up
--------------------------

From EN rising until HOLD releases the ramp (the fourth rising CLK edge after EN, 3 to 4 us), the
core's paths settle at different speeds: the bias, the clamp's I1, the servo, the replica loop, the
quad's branches, the removal and the output mirrors. The net current into PO, which XPOC passed
to ISLOPE, went through 136 to 198% of a settled cycle's largest value 0.5 to 1.8 us after EN
(wake bench, every corner; doc/notes/wake.rst). The output is now held off while HOLD is high,
at PO, where the difference is formed, without slowing any path:

* XPH, a twin of XPOC (8 x 2/0.5 um, body on AVDD, drain on AVSS), takes PO's whole current while
  held, with its gate PH on PCAS. At XPOC's gate voltage and density it carries the current at
  XPOC's Vsg, so PO sits where it runs in both states: 2.6165 V held against 2.617 V at the same
  point before the change (VOUT - VIN = 0.5 V, tt). With four fingers PO sat 24 mV (0.5 V) to
  36 mV (full scale) higher while held, and fell by that at the release.
* XPOC's gate PG is on PO while held (XHG1), so XPOC is off whatever PO does while the paths
  settle, and on PCAS once released (XHG2). PG held at AVDD swung 1.5 V at the release, and PCAS
  jumped ~95 mV; on PO it swings only XPOC's Vsg (~0.85 V).
* HDB (HOLD's inverse from the core's level shifter) and HDL, its inverse made in the quad by
  XHIP and XHIN: HDB rising opens XHG1 and XHD2 (PH's switch to PCAS), then HDL falling closes
  XHG2 and XHD1 (PH to AVDD): nothing joins PO, PG, PH and PCAS at once. HDL and not HDA: HDA
  also drives the ramp block's reset gate and bounces ~60 mV at each clock edge, which a switch
  gated by HDA passed to PG and XPOC's overlap to ISLOPE (doc/failures.rst).
* PG brings PCAS the charge of its fall from PO to PCAS (+49 mV on PCAS at tt on the drawn core,
  still +35 mV 20 ns later; PCAS biases every other cascode). XHGD, a dummy switch with its source
  and drain on PCAS and its gate on HDL (4/0.5 um), takes back about that charge on the same edge:
  PCAS moves by +25 / -36 mV for ~2 ns and is within +3 / +6 mV (0.5 / 2.3 V) 20 ns after the
  release (tt, extracted, a deck of the wake bench with PCAS probed).

At the release only the two gates move: ISLOPE rises from 0 to the start current with a kick of
+0.7 / -1.1 uA for ~2 ns (0.5 V, tt), below every settled peak, and the first ramp after the
release starts from the held state (its distance from a line 0.9% of its peak at 0.5 V, tt). In
power-down, HOLD is high (the sequencer) and PO, PG and PCAS are at AVDD: XPOC and XPH are off.

The figures of the wake bench (two wakes each at both points, five corners) are in
doc/notes/wake.rst. What the hold adds on the drawn core: PO 39 to 48 fF of wiring (the strap over
XPH and the switches), D 33 to 36 fF; the ramp linearity did not move past its spread (below,
"The drawn core").

The wake-up boost of the followers
----------------------------------

At the lowest I1 (VOUT - VIN = 0.2 V, I1 ~0.9 uA) the nodes behind the followers come up one
after the other after EN: the I4 mirror's gate D4, pulled down by I4 (~0.4 uA), then the removal's
gate N4, charged by the I4 copy; without help N4 reached its operating point 4.9 us after EN at
tt, after HOLD's release (doc/failures.rst). While HOLD holds the ramp, XBN3 and XBN4 (20/4 um on
the quad's own bias line NBW, twice its diode, ~0.8 uA each in triode at S3 and S4) draw more
current through each follower through the switches XBS3 and XBS4 (1/0.5 um, gate HDL), so D4 and
N4 settle within the hold at I4 plus the boost and then from nearby. The switches sit on S3 and
S4, where off they leave ~1 fF; at the sinks' feet the sinks' channels, still on, hung their
gates on S3 and S4 and slowed the ramp's start. The sinks sit on NBW, not NB: NB also biases the
front end, and HDL's edge at the release, coupled into NB by the straps, rang I1 by 5 to 8%.
The ramp block
does the same for the replica loop's DR (doc/notes/ramp.rst).

The glitch after each clock edge and the kink at the sense current's fall
------------------------------------------------------------------------

The first cut's tran waveform showed a kink where the sense sawtooth falls: its removal sink sat on
ISLOPE and left saturation when VSUM fell below ~0.15 V. No device sinks from ISLOPE now, and
XPOC stays saturated down to VSUM = 0 V, so the kink is gone.

The glitch right after each clock edge remains, smaller, and is not a mirror restarting. The reset
switch takes VR down by the ramp's swing (~70 mV) in a few ns, and M12's gate-drain overlap
(~28 fF for 200 um of width) pulls a charge of ~2 fC out of M12's drain node D3. The cascode XMC3
restores D3 from D, so D dips, and XPO passes the charge to the output ~13 times over: ~24 fC,
a pulse of 1 to 3 uA above the ramp's end for ~10 ns, before the output falls back to its start
level within ~50 ns (``sim blk_quad tt``: iglitch_fs_ua 40.0 uA against ipk_fs_ua 36.8 uA). The
charge is set by the overlap and the swing, not by any bias, and it is the same in every cycle. It
falls inside the comparator's leading-edge blanking, and it ends before 10% of the cycle, where the
ramp linearity is measured. The first cut's ratio of 25 doubled it. Cancelling it through the
pedestal path (a dummy overlap from VR into M13's drain) worked only while that path was as fast
as D; with the I4 copies made long for matching it no longer cancels, and the dummy was removed.

A cycle's largest value at VOUT - VIN = 0.5 V is this glitch (9.66 uA against 8.54 uA at the
ramp's end in a ``sim transfer tt`` run whose script still took the largest value). The benches
now read the ramp's peak before the reset (meas/cycle.tcl, ``rampend``: the largest sample of
the cycle's last 10%), for tran's peak, transfer's full scale and the ramp linearity's
denominator; only the clamp point still counts the whole cycle, glitch included.

Triode width and the gate's ceiling
-----------------------------------

The OTA's second stage drives VG with a PMOS load XMP3 carrying 1.6 I1 plus the floor. At 8/4 um
it left saturation 0.6 to 0.9 V below AVDD at full scale; five 8/4 um fingers (with the bias
diode XMPB and the tail XMT widened the same, so the currents stay) move that to ~0.35 V.

The ceiling is found by the quad bench: bench current is added to I1 (and 0.6 of it to the replica,
all of it to the OTA's bias) in 1 uA and then 0.1 uA steps until Vds8 moves by more than 0.2% of
VREF from its value at VOUT - VIN = 0.5 V (the OTA's offset taken out). The highest VG that still
holds is vg_ceil; vg_margin is vg_ceil - vg_fs, with I1 from the corner's own front end (R0 and
the level shift move it).

The width is chosen from ss_hot at full scale: with five units VG would need ~2.8 V, above the
ceiling; with ten units VG = 1.95 V against a ceiling of 2.60 V (``sim blk_quad ss_hot``).

Servo stability with the wider M8
---------------------------------

Doubling M8's width doubles the plant gain gm8/gds8 at every I1. With the first cut's OTA the
servo bench gave -12.9 deg at ff_cold (``sim servo ff_cold``): above the nulling resistor's zero
the OTA's gain flattens to about gm1 Rz, and at high I1 that flat gain times the doubled plant gain
crossed over near 20 MHz, past the second stage's pole. Two changes restore it:

* Cc from 2 to 4 pF (cap_cmim 51.5 x 51.5 um): the dominant-pole crossover stays where it was,
  and the zero 1/(Cc (Rz - 1/gm2)) halves with it.
* ~10 kOhm rppd in each source of the input pair: gm1 is capped near 1/Rs at high I1, where the
  flat gain was the problem, while at the lowest I1 (gm1 Rs ~ 0.3) it hardly changes.

The degeneration has since gone (doc/failures.rst, "Wake-up at ss_hot full scale over
mismatch"): it also capped the crossover at full scale, where the plant gain VREF/(Vov - VREF) is
lowest (86.6 kHz at ss_hot, a ~1.8 us tail in the wake-up). The nulling resistor is now XMZ, an
NMOS in triode whose gate ZB sits one XMN3 Vgs above N1's level (a replica XMZD on XMZR, biased by
a quarter of the PBO current), W/L 1/3.16 of XMN3's, so Rz ~ 3/gm2 at every I1: the zero tracks
the second stage, and gm1 Rz times the plant gain stays below one at high I1 without capping gm1.
A 300 kOhm rhigh beside it bounds Rz at the clamp point and gives NZ a DC path while XMZ is off.
The tail carries 0.75 and the second stage 1.6 times the PBO current (1.6 I1 plus the floor).

The window
----------

The plan proposed a narrower window (pedestal 0.75 VREF, output ratio 40). It was not taken:

* The output's offset scales with the standing current at the output against the peak. With the
  pedestal at 0.75 VREF the pedestal current is three times the peak instead of 1.5 times, so
  every mismatch of I3 against I4 and of the copies doubles in % of the peak, while the offset is
  already the block's limiting figure (above).
* The supply: with the difference formed at the output cascode's source, a ratio of 40 on the
  standing current would have put the output's draw above the budget; with ratio 12.5 and a
  standing current of I4/4 at D the macro drew 212 uA at tt (``sim supply tt``; the figure of the
  final ratio, 13.75, with 3 I4/8 at D, is in the README).
* At the low end the wider width lowers the overdrive (Vov 0.25 V at ff_cold, VOUT - VIN = 0.5 V;
  Vds8/Vov 0.39), which bends the ramp more; the figures below show what that costs.

The pedestal stays at 0.6 VREF (M9 ten units at 0.6 I1), so the ramp's swing of the first cut
(~68 mV at tt; ~60 mV since CR's l is 72 um) still fits the window.

The ramp's start
----------------

With the difference diode at I4/4 the ramp linearity missed at the VOUT - VIN = 0.5 V point:
``sim transfer`` gave 3.06% at ss_cold and 4.55% at ff_cold (limit 3%). The 0.5 V point of the
transfer bench run alone at ff_cold (VIN 1.8 V, VOUT 2.3 V from power-up; the same 4.50%), with
current probes in the mirror branches, splits the error in two:

* The start: the line's distance at 10% of the cycle was -0.47 uA of a 9.0 uA peak. I3 itself was
  within 5 nA of its own line there; the difference diode's current lagged I3 - 3 I4/4 by 28 nA,
  which XPO passes on 12.5 times over. D settles with C/gm, and PD's gm at I4/4 (0.25 uA at this
  point) is the lowest of any node in the path. An ideal buffer on the gate of M10 and M11 (to
  take out the reset's kick on VG through M10's overlap) changed nothing (4.68%).
* The end: the triode's Vds^2 term and M10 running past VREF at MIM bcs (S3 50 to 104 mV),
  -0.30 uA at 90% of the cycle; a quadratic fitted over 30 to 90% of the cycle alone reads 3.1%.

The changes tried (each on that run first, then as one change on the tree):

* PD carries I4/2 at the start (XP4M two fingers instead of three): twice the gm at the start.
  The removal grows to match (XNO 22 fingers), and the start current stays ~0.375 I4.
* PD and XPO at 1/0.45 um fingers (four and 55): half the overlap and gate on D of 2/0.5 um.
  The ratio goes from 12.5 to 13.75, which keeps the start current at 0.375 I4 with whole I4/4
  fingers in the removal (4 to 5% of the peak at the 0.5 V point).
* XPOC 8 x 2/0.5 um instead of 25 x 2/1 um: PO's capacitance falls, so the output follows PO's
  rise from the dump's level sooner.
* The ramp block's reset pulse from ~30 to ~16 ns (XNM at 4 uA): the ramp starts sooner after the
  edge, which mattered most at ss_cold (its pulse is the longest).
* CR's l from 62 to 72 um: the swing ends near VREF at MIM bcs instead of ~4 mV past it.

Not taken: M8 to M11 at l = 12.5 um (0.8 of the width, Vov up at ff_cold): the end's curvature
fell (3.1 to 2.6%) but the start got worse (4.87% at ff_cold), the longer units' overlap slowing
S3 after the reset; PD at 3 I4/4 (XP4M one finger): ff_cold 2.74% but the offset's spread at tt
grew to a sigma of 7.9% of the peak and one of ten samples read 3.11% (the 0.5 V point run
alone, ten mismatch samples at tt). Fewer M9 units (a higher pedestal) was not needed.

It was not kept: its cost is the offset. The standing current at PO was 6.875 I4 (3.125 I4
on the tree), and every copy's offset grows with it. ``sim transfer tt --samples 10``: ramp linearity
2.09 to 3.33%, two samples above 3% (3.33 and 3.21), both at full scale; before the change the
same run gave 2.44 to 2.90%. In those samples the offset is about -3% of the peak, so the cycle
starts inside the dump's range, where XPK and XPOC share the net current, and the output rises at
about half its slope until ~15% of the cycle. PD at 3 I4/8 holds the samples (``sim transfer tt
--samples 10`` on a copy: 2.13 to 2.54%) but not ff_cold (``sim transfer ff_cold``: 3.23%).
The tree takes that last form: every change above with PD at 3 I4/8 (XP4 and XP4N eight 2/8 um
fingers, XP4M five, XNO fifteen). On the tree, with the edge delay's detector capacitor: ``sim
transfer`` tlin_pct 2.73 (tt), 2.28 (ss_cold), 1.65 (ff_hot), 2.12 (ss_hot), 3.39 (ff_cold);
``sim transfer tt --samples 10``: 2.58 to 2.97%. After the ramp block's last change (its edge
delay's detector), the sign-off run of 2026-12-22: 2.82 / 2.59 / 1.75 / 1.47 / 3.34% (tt /
ss_cold / ff_hot / ss_hot / ff_cold), 2.71 to 2.97% over the ten samples at tt. The row stays open
at ff_cold alone
(signoff/pending; doc/failures.rst, "Ramp linearity at the 0.5 V point: the difference node's
start").

Macro with that change (schematic, before the revert): ``sim transfer``, ``sim tran``,
``sim servo``, ``sim wake``, ``sim supply`` at each corner; ``sim transfer tt --samples 10`` as
above.

=========================  ======  =======  =======  =======  =======
figure                     tt      ss_cold  ff_hot   ss_hot   ff_cold
=========================  ======  =======  =======  =======  =======
transfer.lin_pctfs         0.55    0.47     0.71     1.29     0.39
transfer.tlin_pct          2.40    2.32     1.48     1.95     2.71
transfer.ineg_pctfs        0.0008  0.0005   0.0009   0.0007   0.0009
transfer.settle_pct        0.11    0.05     0.15     0.39     0.06
transfer.fs_ua             39.4    34.5     43.3     34.5     43.4
tran.ipk_fs_ua             39.4    34.4     43.4     34.7     43.4
servo.pm_deg               62.5    56.2     63.9     69.5     46.9
wake.err_pct               0.11    0.21     0.20     0.97     0.20
wake.startup_us            1.80    1.62     1.70     1.22     1.80
supply.iavdd_ua            230.3   -        -        -        -
supply.ipd_ua              0.0002  -        -        -        -
=========================  ======  =======  =======  =======  =======

With that change the wake bench also ran at ff_cold. The quad bench at tt with that change
(``sim blk_quad tt``, 60 mV bench sawtooth, 16 ns held): tlin_lo_pct 1.15, tlin_fs_pct 1.57, ioff_lo_pct 7.0,
ioff_fs_pct 5.9, istart_fs_ua 2.85, vpo_min_lo 2.60 V, vg_margin 1.19 V. The start offset is
above the ~4% of the peak that the output from 0 V allows (3.2 and 3.5% before): the removal is
sized for 0.375 I4, as before, but reads ~1.5% of the peak higher than designed.

The drawn core
--------------

``layout/empas_quad.tcl`` draws ``empas_quad`` in Magic from the kit's generators
(``sg13g2::sg13_hv_nmos`` and ``sg13_hv_pmos``, one instance per unit or array); ``make layout``
writes build/layout/empas_quad.gds, and ``make layout-png`` the picture in the README
(doc/img/empas_quad_layout.png, by ``layout/png.py``). ``signoff run signoff/empas_quad.toml``
checks it (the kit's KLayout DRC deck, Magic's extraction and netgen's match) and simulates its
extraction (capacitance only) in the quad bench. The macro's benches (``signoff/empas.toml``)
simulate the same extraction with the parallel fingers of each array merged into one instance
with ``m``: ``make layout`` extracts the flattened core with Magic as signoff does
(``layout/extract_sim.tcl``, the inner nets named at points that ``layout/empas_quad.tcl`` lists)
and ``layout/merge_parallel.tcl`` merges it, 296 fingers into 70 instances with the same
capacitors and junction areas; signoff matches it against the schematic (doc/cpu.rst). The core is 265.8 x 114.2 um (signoff's area figure: 30392 um2).

Every device lies with its channel along x and its source and drain contacts as M2 strips across
the width. The core is a stack of rows; in each row every contact and every gate goes by a vertical
M2 stub to a horizontal M3 strap of its net, above or below the row, and the straps of nets that
leave the row run right to a vertical M4 line of their net (the spine, at the right edge, where
the ports are labelled). Each row has a tap strip on its supply (an n-well strip on AVDD under the
PMOS rows, in its own well on PO for the dump device XPK). The matching that each part needs:

* The triode units (M8 to M11, 36 units of 1/10 um): two lines of 18 with a dummy at each end,
  sharing one channel of straps between them. The upper line is the lower one reversed, so every
  device's units have their centroid at the array's centre in x and in y, and mirrored (drains on
  the right), so no drain stub of one line meets one of the other. The dummies are off (gate,
  source and drain on AVSS).
* The followers M12 and M13: ten 2-finger units each (10/2 um fingers) in ABBA order, each unit
  its own diffusion, their drains in the middle. The replica MR is one 25-finger instance beside
  them.
* The I4 mirror (XP4, XP4M, XP4N: 21 fingers of 2/8 um, gate D4): one shared-diffusion array whose
  drain contacts are assigned to the three branches in a centred order (P4C, P4E, P4D, P4C, P4E /
  E, C, D, E, C), XP4M's fifth finger at the left end; a dummy finger at each end.
* The output mirror (XPD and XPO: 59 fingers of 1/0.45 um, gate D): one array, XPD's two drain
  contacts at a quarter and three quarters of it, a dummy finger at each end.
* The removal mirror (XN4, XNO, XNK: 2/8 um fingers, gate N4): one array, XN4's two drain contacts
  placed symmetrically among XNO's, XNK's one finger at the left end, a dummy at each end.

The arrays' end dummies are in the schematic (XQDM1 to XQDM4, XP4DL/XP4DR, XPODL/XPODR,
XNDL/XNDR) so that LVS compares them and the schematic carries their gate capacitance. The replica
loop's 2 pF capacitor moved to the ramp block, beside the ramp's capacitors: it is the only MIM of
the core and matches nothing.

What the extraction moves, and what was done about it (doc/failures.rst, "The drawn core: the
ramp's start on the first extraction", and the three entries after it):

* The output's recovery after each reset, at VOUT - VIN = 0.5 V. Its time constants are the node
  capacitances of D, PO, S3, S4 and VR over sub-microamp conductances, and the first drawing
  added 40 to 150 fF to each (straps up to 230 um long, 0.3 um apart). Rows aligned beside the
  spine, empty tracks beside the followers' sources, the servo node and the mirror drains, the two
  triode lines sharing their straps, the gates contacted on their strap's side only and the
  port lines ending at their last strap brought the wiring to its present figures (fF, each net's total in the extraction; the
  schematic had estimates of 5 to 20 fF): X 43, S3 76, S4 77, SR 70, VG 154, VR 88, VP 185, DR 68,
  D 33, PDC 15, PO 39, D4 117; the core's total is 1281 fF (signoff's wiring figure).
* The cascode bias VCN: a few fF from D or DK kicked it at every reset, and D3 followed; it is
  routed among quiet lines only.
* The servo: the triode gates' contact strips and poly heads run their 10 um length and put
  ~155 fF on VG, the OTA's output; Cc grew from ~4 to ~4.6 pF to keep 45 deg at ff_cold.
* The start current and the dump (a circuit change found on the drawn core, kept on the
  schematic too): XNK one finger, XNO sixteen, fifteen since the output hold was drawn (above, "Output from 0 V").

Schematic against extracted, the same tree. The quad bench (``sim blk_quad CORNER``, extracted,
and ``--schematic``; a bench ramp of 60 mV with a 16 ns reset on VR, I1 from the corner's own
front end) and the macro's transfer bench (``sim transfer CORNER``; the sign-off run of
2026-12-22 for the extracted figures):

=================================  =============  =============  =============  =============  =============
figure (schematic / extracted)     tt             ss_cold        ff_hot         ss_hot         ff_cold
=================================  =============  =============  =============  =============  =============
blk_quad vg_margin (V)             1.19 / 1.19    0.79 / 0.79    1.34 / 1.34    0.65 / 0.65    1.06 / 1.06
blk_quad ioff_lo_pct               13.0 / 12.6    13.7 / 13.6    14.5 / 14.2    13.4 / 12.9    13.9 / 13.9
blk_quad ioff_fs_pct               12.1 / 12.1    12.0 / 12.0    13.6 / 13.4    13.0 / 12.8    12.1 / 12.0
blk_quad vpo_min_lo (V)            2.63 / 2.63    2.39 / 2.38    2.83 / 2.83    2.23 / 2.23    2.98 / 2.98
blk_quad tlin_lo_pct               1.02 / 1.28    0.99 / 1.07    0.15 / 1.14    0.20 / 1.16    1.12 / 1.14
blk_quad tlin_fs_pct               0.37 / 0.42    0.09 / 0.10    0.54 / 0.54    0.56 / 0.54    0.07 / 0.06
transfer tlin_pct                  2.56 / 2.83    1.74 / 2.24    - / 2.23       - / 1.91       2.91 / 3.28
=================================  =============  =============  =============  =============  =============

VG's ceiling is an operating point, which a capacitance-only extraction does not move. The output's
start and PO's lowest voltage barely move either. The ramp linearity does: the quad bench's figure
at the 0.5 V point grows by up to ~1 point at the hot corners (where the schematic's is lowest), and
the macro's by 0.3 to 0.5, enough to miss at ff_cold (3.28%) and in one of ten samples at tt
(3.09%; with the line fit weighted by time and the present macro, 3.18% at ff_cold and 2.36 to
2.56% over the samples, doc/failures.rst); the core's own row, on the quad bench's ramp, holds with margin (signoff/empas_quad.toml:
1.07 to 1.28% at the five corners, 1.06 to 1.39% over the samples). The macro's transfer bench
has the ramp block's own reset (VP's kick and recovery), which the quad bench's ideal ramp does
not (below, "Quad bench"); doc/failures.rst, "Ramp linearity of the macro on the extracted core",
keeps the attempts.

Quad bench
----------

``blk_quad`` instantiates the macro's own bias, level shift and clamp, so I1 is the corner's own,
with the ramp block stood in by its pedestal driver, the replica loop's 2 pF MIM on DR (drawn in
the ramp block) and a bench ramp (VR = VP + a 60 mV sawtooth, 3 ns reset edge, 16 ns held). It
prints I1, VG and the triode Vds at full scale and at 0.5 V, M8's overdrive and Vds8/Vov at 0.5 V,
the ceiling and the margin, and from a four-cycle transient at each point: the start current, PO's
lowest voltage, the glitch, the peak, the ramp linearity and the offset. Its figures at the five
corners are in the table below.

The drawn core will be simulated from its extraction, whose devices are renumbered, so both quad
benches probe the core's nets only. M8's overdrive is read on a bench copy of one M8 unit, its
gate and drain held at VG and X by ideal sources (it loads neither; ``sim blk_quad tt`` gives
vov_lo 0.298 V and vds8_vov_lo 0.335, as the probe inside the core did). The dump's current had no
net to read it from and is no longer printed; PO's lowest voltage shows whether PO is held.

``quad`` (``benches/quad.sp``, in ``signoff/empas_quad.toml``, where empas_quad is the only cell)
is the same circuit without the ceiling search: it reads the other blocks from ``circuits/`` and
prints the ramp linearity, the peak, the offset and PO's lowest voltage at each point, VG at full
scale and tlin_pct, the worse of the two linearities, for the rows core_ramp_linearity and
core_ramp_linearity_mismatch. On the schematic (``signoff sim signoff/empas_quad.toml quad
--corner CORNER --samples 0``) it gives blk_quad's figures (the table below): tlin_pct 1.42 at tt (tlin_lo_pct
1.13, ipk_fs_ua 35.9) and 2.76 at ff_cold (tlin_lo_pct 1.21, ipk_fs_ua 35.4). These are below the
macro's tlin_pct (2.82 at tt, 3.34 at ff_cold: the transfer bench, with the ramp block's own ramp
on VR and its own measurement script). The difference lies at the ramp's start: in the macro VP jumps
by ~15 mV at each reset and settles over ~100 ns (the 0.5 V point at ff_cold, extracted, run
alone), while the bench's ideal ramp (VR = VP + a sawtooth) leaves VP still; the output is still
recovering at 10% of the cycle. How much of the difference each part makes is not traced.

Figures
-------

Quad bench, ``sim blk_quad CORNER`` on the tree before the core was drawn (schematic, start
current 0.41 I4, a four-finger dump sink; I1 from the corner's own front end; the ramp a 60 mV bench
sawtooth with a 16 ns reset). The present figures are in "The drawn core" above:

=========================  ======  =======  =======  =======  =======
figure                     tt      ss_cold  ff_hot   ss_hot   ff_cold
=========================  ======  =======  =======  =======  =======
i1_fs_ua                   10.03    9.20     10.85    10.67    9.35
vg_fs                      1.442    1.355    1.719    1.952    1.215
vg_ceil                    2.632    2.142    3.063    2.604    2.278
vg_margin                  1.190    0.787    1.344    0.651    1.063
i1_lo_ua                   2.25     2.05     2.45     2.39     2.10
vov_lo                     0.298    0.266    0.375    0.396    0.254
vds8_vov_lo                0.335    0.376    0.267    0.252    0.394
vds9_lo_mv                 52.4     50.6     54.7     54.4     50.3
tlin_lo_pct                1.13     1.08     0.81     0.72     1.21
tlin_fs_pct                1.42     0.49     2.26     0.48     2.76
ioff_lo_pct                6.7      7.8      8.1      6.7      8.0
ioff_fs_pct                5.8      6.3      6.8      6.5      5.8
idump_lo_ua (1)            1.02     0.91     1.14     1.09     0.94
vpo_min_lo                 2.61     2.37     2.81     2.21     2.97
iglitch_fs_ua              39.4     38.2     38.4     37.2     39.8
ipk_fs_ua                  35.9     34.3     36.0     34.7     35.4
=========================  ======  =======  =======  =======  =======

(1) From the dump device's current probe, before the benches came to probe nets only.

ioff is the best-fit line's value near the ramp's start (14 ns after it) in % of the peak: the designed start
current (0.41 I4, ~4%) plus the paths' offset and the line's extrapolation over the first 10%;
it is above the ~4% aimed at, and the output's start near zero stays open.

The ceiling at ss_cold (2.14 V at AVDD 3.0 V) is lower than at ss_hot: cold, the OTA's DC gain
runs out first (the 0.2% test is met by its finite gain, not by the load leaving saturation).
The margin is positive at every corner. At ss_hot a full-scale I1 of 11.5 uA (R0 at its lowest
with the level shift's spread) would put VG near 2.05 V, still ~0.55 V below the ceiling.

Macro before the core was drawn, the first sign-off run of 2026-12-22 (``signoff run
signoff/empas.toml``, schematic; the ramp open-loop, Ir T / C), five figures in the order tt /
ss_cold / ff_hot / ss_hot / ff_cold (the present ones, extracted, are in the README):

* transfer.lin_pctfs 0.50 / 0.47 / 0.70 / 1.33 / 0.43; tlin_pct 2.82 / 2.59 / 1.75 / 1.47 / 3.34 (ff_cold open); ineg_pctfs 0.0009 / 0.0006 / 0.0008 / 0.0006 / 0.0011
* ten mismatch samples at tt: lin_pctfs 0.38 to 0.63, tlin_pct 2.71 to 2.97, ineg_pctfs 0.0008 to 0.0010
* tran.ipk_fs_ua 39.6 / 34.6 / 43.8 / 35.6 / 43.5; servo.pm_deg 62.4 / 56.2 / 63.9 / 69.4 / 46.9
* wake.err_pct 0.18 / 0.01 / 0.21 / 1.20 / 0.18; wake.startup_us 1.80 / 1.62 / 1.70 / 1.22 / 1.80
* supply.iavdd_ua 222.5 (tt); supply.ipd_ua 0.034 (ff_hot)

Earlier trees of this block, with the ramp block's end loop in (since withdrawn: doc/notes/ramp.rst,
"The swing and VREF"), missed wake and the mismatch samples and stalled at ff_cold; their figures
are in doc/failures.rst.

The planted fault ota_rz_short (Rz at 15 um) still fails the servo row with this OTA: the
sign-off run's fault rerun gives pm_deg -23.5 (tt), -48.6 (ss_cold), 10.5 (ff_hot), 20.0
(ss_hot), -49.0 (ff_cold).
