Ramp generator and level shifters: design notes
===============================================

Blocks: ``empas_lvl`` (``circuits/empas_lvl.spice``) and ``empas_ramp``
(``circuits/empas_ramp.spice``). Bench: ``benches/blk_ramp.sp`` (bench ``blk_ramp`` in
``signoff/empas.toml``). All figures below are from the schematic (kind models, estimated wire
loads); nothing here is extracted.

empas_lvl
---------

``Y = A and B`` moved from DVDD (1.08 to 1.32 V) to AVDD (3.0 to 3.6 V), ``YB = not Y``.

* DVDD side, hv devices only: NAND(A, B) (PMOS 2/0.45 um in parallel, NMOS 2/0.45 um in series,
  B at the bottom of the stack so that CLK toggling with EN low moves no internal node) and an
  inverter (PMOS 3/0.45, NMOS 1/0.45). At ss, -40 C and DVDD = 1.08 V an hv NMOS 1/0.45 gives
  about 30 uA and an hv PMOS 1/0.45 about 5.5 uA: the PMOS are made 2 to 3 times wider.
* Latch: NMOS pull-downs 4/0.45 um driven from the DVDD side (about 120 uA at 1.08 V, ss_cold)
  against weak cross-coupled PMOS 0.6/1 um.
* One inverter on each latch node (PMOS 2/0.45, NMOS 0.8/0.45) gives Y and YB with equal delay.
* No static path in either state.

Used three times in the bench as in the macro: EN (B = DVDD), CLK gated by EN (A = CLK, B = EN:
the gate is on the DVDD side, so with EN low nothing on AVDD switches), HOLD (B = DVDD).

empas_ramp
----------

Ports: AVDD AVSS VR VP DR CKA HDA ENA ENB NB PB. VR is the ramp (the ramp follower's gate in
the quad), VP the pedestal (the pedestal follower's gate and the ramp's reset level), DR the
quad's replica loop node that drives the pedestal, CKA and HDA the clock (gated by EN) and HOLD
at AVDD level, NB and PB the bias lines.

Pedestal driver
  ``XQF``, an npn13G2 emitter follower: base DR, emitter VP. Its emitter sink is ``XMS`` (hv NMOS
  3/4 um, three NB units, 3 uA). Ir flows into VP all the time, so the npn carries about 2.5 uA;
  its beta is about 700, so DR gives about 3.5 nA of base current at tt.

  The collector is not on AVDD. npn13G2 has BVceo of about 1.7 V (the model's ``vce_max`` is
  1.6 V). In a DC run of the model at 2.5 uA, the base current falls from 3.5 nA at Vce = 0.25 to
  0.85 V, to 3.1 nA at 1.25 V. Above that it reverses: -4.7 nA at 1.75 V, and -97 nA at
  Vce = 2.55 V (AVDD 3.3 V, VP 0.75 V). At ff_hot it is +20 nA of reversed current already at
  1.75 V. Behind a high-impedance base this avalanche current goes straight into the replica loop.

  Instead, ``XMF`` (PMOS 8/4 um, four PB units, 4 uA) feeds the collector node VC. A stack to AVSS
  clamps VC: the npn13G2 diode ``XQD`` on top of the NMOS diode ``XND`` (2/4 um). VC ~ Vgs + Vbe
  therefore tracks VP ~ Vgs + 60 mV over process and temperature. The stack takes the 1.5 uA that
  the collector leaves. ``XCC`` (cap_cmim 26 x 26 um, 1 pF) holds VC while the follower answers
  the reset edges. Without it, VC fell to 0.62 V at the reset edge and the follower saturated.

  VP carries only the followers' gates and CR's bottom plate: the reset switch shares CR's charge
  between VR and VP, and VP rises by ~11 mV at each reset (a deck of the first cut's transfer run
  at tt, schematic) until XMS pulls it down again. A 2 pF cap_cmim on VP halves that bump; it was
  tried and not kept: it raised ``sim transfer ss_cold``'s tlin_pct from 3.35 to 3.52% (the
  0.5 V point) and left ff_cold at 4.55% (4.53% without it).

Ramp
  ``XCR`` (cap_cmim, w = 73 um, l = 71 um, 7.8 pF) sits between VR (top plate) and VP (bottom
  plate). The series pair ``XMI1``/``XMI2`` (two PB units 2/4 um in series, Ir = 0.5 uA, more than
  1.5 V of headroom over VR) charges it.

  The swing is Ir x (1 us - reset) / (C_XCR + about 0.3 pF at VR), and **the l of XCR sets it**
  (swing ~ 1/(w l); about -0.8 mV per +1 um of l at tt). w = 73 um is close to the kit's largest
  single MIM (5625 um2), so a larger capacitor needs a second device in parallel.

  ``XSW`` (NMOS 6/0.45 um, ng = 2) is the reset switch across XCR. Its time constant with XCR is
  about 2.7 ns at tt, which leaves 0.2 to 0.5 mV after a 34 ns pulse (see start_mv).

  ``XDR`` and ``XDP`` are half-size dummies on VR and on VP. Their gate RSTD comes from a driver
  equal to XSW's, one fast inverter (``XPRB``/``XNRB``) later. Their edge therefore mirrors XSW's
  edge, and the channel charge and the gate feedthrough cancel.

  The drivers of RST and RSTD (PMOS 0.8/1, NMOS 0.3/1) give edges of about 1 ns. The first cut had
  0.2 ns edges and a 16 um switch, and VP jumped by 170 mV at each reset. Long-L drivers
  (l = 4 um) kicked RST to 3.96 V through their own gate capacitance.

Reset pulse
  RST = P or HDA or ENB. The NOR3 gives RSTN, and RST is not RSTN. P = CKA and X, built as
  NOR(CKN, XN).

  X is precharged to AVDD by ``XPX`` while CKA is low. Once CKA rises, ``XNM`` (2/4 um, two NB
  units, 2 uA) discharges it through ``XNX``, into ``XCX`` (cap_cmim 4.2 x 4.2 um, 26.5 fF) plus
  about 13 fF of gates and junctions. ``XPXN``/``XNXN`` (PMOS 1.5/1, NMOS 0.5/1) detect the
  mid-rail crossing: t ~ C x AVDD/2 / 2 uA.

  AVDD and the MIM corner act in opposite directions at the corners (3.0 V with C + 10%, 3.6 V
  with C - 10%), so the width hardly moves. XCX's size sets the width.

Power-down
  NB at AVSS and PB at AVDD turn off Ir, the feed and both sinks. ENB holds RST high (VR = VP)
  and pulls VP (``XPV``) and VC (``XPC``) to AVSS. CKA is held low by the gated clock, so X stays
  precharged. ENA is not used.

  The block relies on DR being pulled to AVSS in power-down (the quad does this with its XSW4).
  A DR left high with VP at AVSS would forward-bias the npn.

Bench ``blk_ramp``
------------------

What the bench contains:

* Three ``empas_lvl`` from DVDD-level sources through 50 Ohm with 2 ns edges (1 MHz, 50% clock).
* ``empas_ramp``, with a bench bias: 5 uA into an NMOS diode 5/4 um for NB, and an NB unit
  feeding a PMOS diode 2/4 um for PB. The source opens in power-down, and NB and PB are pulled to
  their off rails.
* DR from ``vpset`` + Vbe(T) through 200 kOhm with 2 pF, at 0 V in power-down.
* A gate load of an hv NMOS 5/10 um on VR and on VP.

The run:

* EN is low for 3 us, with CLK running.
* EN rises at 3 us. HOLD falls at the second rising CLK edge after EN (4.25 us).
* The settled cycle is 9.25 to 10.25 us.
* Then CLK is held high and then low, to measure the shifters' static current.

The shifters have their own AVDD source, so that their current is measured apart from the ramp
block's. The deck prints a line saying so, and no figure, for any measure that failed. The
least-squares distance used for ``ramp_tlin_pct`` was checked on a parabola over [-a, a]: it
gave 0.1065 against 2a²/3 = 0.1067.

Figures, blk_ramp, schematic (``signoff sim signoff/empas.toml blk_ramp --corner CORNER``):

================  ===========  ===========  ===========
figure            tt           ss_cold      ff_hot
================  ===========  ===========  ===========
reset_ns          34.68        33.94        34.93
reset_min_ns      34.68        33.93        34.93
reset_max_ns      34.68        33.94        34.93
swing_mv          59.59        54.44        66.14
start_mv          0.52         0.47         0.59
ramp_tlin_pct     0.022        0.018        0.021
vp_step_mv        32.3         32.4         32.9
vp_ramp_mv        0.64         0.63         0.56
vp_v              0.749        0.752        0.753
vce_min_v         0.738        0.913        0.482
vce_max_v         0.777        0.952        0.523
iramp_ua          5.33         5.01         5.73
lvl_delay_ns      1.62         2.63         1.24
ipd_na            0.035        -0.074       5.86
ilvl_static_na    0.0035       0.00004      3.37
================  ===========  ===========  ===========

What the figures mean:

* ``start_mv`` is VR - VP 5 ns after the switch opens. About 0.3 mV of it is the new ramp.
* ``vp_step_mv`` is VP's peak-to-peak over the whole cycle. It is set by glitches of about
  +-20 mV, a few ns long, at the two reset edges. They are common to VR and VP: VR - VP moves by
  less than 0.3 mV.
* ``vp_ramp_mv`` is the same over 10 to 90% of the cycle. It is a 0.3 mV, 1 ns blip at the CKA
  falling edge; otherwise VP stays within 0.02 mV.
* ``ipd_na`` at ss_cold is leakage at the level of the integration's rounding.
* Each run takes 15 to 23 s of CPU.

The swing spreads from -8.7% to +11% around tt. This is mostly the cap_cmim corner (+-10%), with
Ir following the bench's fixed 5 uA. It is inside the 55 to 65 mV aim at tt only.

Runs outside sign-off: the same deck, run directly in ngspice, with the corner header changed.

* Crossings:

  * ff, 125 C, AVDD 3.0 V, DVDD 1.08 V: reset 29.17 ns, swing 65.97 mV, Vce 0.48 V, ipd 4.8 nA.
  * ss, -40 C, AVDD 3.6 V, DVDD 1.32 V: reset 40.72 ns, swing 54.72 mV, Vce 0.92 V.
  * ss, 125 C, AVDD 3.0 V: reset 32.93 ns, swing 54.14 mV, lvl delay 2.69 ns.
  * ff, -40 C, AVDD 3.6 V: reset 36.30 ns, swing 66.66 mV.

  Reset stays 29 to 41 ns, inside 20 to 50 ns.

* VP over the range that the quad's replica follower (w = 20 um, l = 2 um, 0.3 to 6 uA, source at
  60 mV) gives: 0.43 to 0.62 V at ff_hot, 0.60 to 0.76 V at tt, 0.72 to 0.85 V at ss_cold.

  * ff_hot, VP 0.43 / 0.62 V: Vce 0.81 / 0.61 V.
  * tt, VP 0.62 / 0.86 V: Vce 0.87 / 0.63 V.
  * ss_cold, VP 0.72 / 0.86 V: Vce 0.94 / 0.80 V.

  Swing and reset are unchanged to within 0.2 mV and 0.03 ns, and tlin is at most 0.024%.

* A deck with the shifter alone (not kept), with a 20 fF load, CLK-to-Y delay:

  * sf, -40 C, AVDD 3.6 V, DVDD 1.08 V: 2.3 ns rising, 3.0 ns falling.
  * ss, -40 C, AVDD 3.6 V: 2.9 / 4.1 ns.
  * ss, 125 C, AVDD 3.0 V: 2.8 / 3.7 ns.
  * ff, -40 C: 1.7 / 2.4 ns.

Not run: mismatch, and the block inside the whole macro with the real quad and its replica loop.

Numbers for the macro
---------------------

* Swing 59.6 mV (tt), 54.4 mV (ss_cold), 66.1 mV (ff_hot); set by XCR's l.
* Reset 33.9 to 34.9 ns at the three corners, 29 to 41 ns over the crossings.
* VP is whatever the replica loop sets. The block was checked over VP = 0.43 to 0.86 V, and Vce
  stays between 0.48 and 0.98 V there.
* Load on DR: a few nA of base current.
* Load on the PB line: about 0.22 pF of gate (XMF 8/4, XMI1/XMI2 2/4). On the NB line: about
  0.09 pF (XMS 3/4, XNM 2/4).
* AVDD current of the ramp block: 5.0 to 5.7 uA.
* With EN high and CLK stopped, no reset comes and VR keeps charging towards AVDD.

Changes made inside the whole macro
-----------------------------------

Made after the block bench, from runs of the macro (doc/failures.rst gives the runs):

* ``XCR`` is 73 x 62 um (about 6.8 pF): a swing of about 68 mV at tt, so that the ramp
  follower's source ends near VREF past its Vgs change; ``sim transfer tt`` then gives a
  full-scale peak of about 40 uA.
* The emitter sink ``XMS`` is 6/4 um (6 uA) and the collector feed ``XMF`` 16/4 um (8 uA): the
  npn's gm sets the pole at VP in the replica loop, whose compensation on DR went down from 4 to
  2 pF so that DR charges in time after power-down at low I1.
* NB and PB reach the block through local RC filters (200 kOhm rppd, 0.5 pF cap_cmim) into
  NBF and PBF, which bias XMS, XNM, XMF and the Ir pair: the reset edges had kicked the shared
  lines, and with them I1, at every clock edge.

* For the ramp linearity at the VOUT - VIN = 0.5 V point (doc/notes/quad.rst, "The ramp's
  start"): ``XNM`` is 4/4 um (four NB units, 4 uA), which halves the edge delay: the reset pulse
  is ~16 ns instead of ~34 ns, so the ramp starts sooner after the edge. That is below the plan's
  20 to 50 ns; the switch's time constant with CR (~3 ns) still settles five times over within
  it. ``XCR``'s l is 72 um (~7.9 pF, a swing of ~60 mV at tt), so that the ramp branch's Vds ends
  near VREF at MIM bcs instead of ~4 mV past it.
* ``XCXN`` on the detector's output (section "The npn at -40 C" below) is ~54 fF (6 x 6 um) and
  the detector ``XPXN``/``XNXN`` is 0.45 um long: with 26.5 fF and 1 um the trip still stopped
  ngspice once in a mismatch sample at tt and once in ``tran`` at ff_cold (doc/failures.rst,
  "Stall in a mismatch sample at tt").

* The NOR3 that makes RSTN has its static inputs on top (``XPR3`` ENB at AVDD, then ``XPR2`` HDA)
  and the switching input P next to RSTN (``XPR1``), and P and RSTN each carry ~54 fF of cap_cmim
  (``XCPX``, ``XCRN``). With P on top, the turn-on at the delay's trip put XPR1's channel charge on
  the stack's inner node, which had ~3 fF and nothing holding it, and ngspice's first Newton iterate
  threw it by tens of volts; PSP, which has no limiting, then returned NaN and the transient
  stopped (doc/failures.rst, "The transient at the reset's end"). blk_ramp tt (schematic): reset
  15.31 ns (15.01 before), vp_step_mv 27.5 (26.4), the block's AVDD current 0.36 uA higher.

The figures in the sections above are those of the block bench before these changes.

The replica loop's wake-up boost
--------------------------------

DR's 2 pF is charged by 0.6 I1 after EN, which at VOUT - VIN = 0.2 V takes longer than HOLD
holds the ramp. While HOLD is high (HDA) and VP is still low, XBD1 (two PB units, 2 uA) feeds DR
through the switches XBD2 (gate HDA) and XBD3 (gate DET). The detector XMD (10/2 um on VP, loaded
by ~25 nA from XLD) pulls DET down once VP comes within ~40 mV of its lowest operating level, so
the boost ends before the loop arrives and the loop settles from its own current; in operation
(HOLD low) and at every operating point XBD3 is off. XDPD holds DET low in power-down.

The reset glitch in ISLOPE
--------------------------

``sim tran tt`` on the first cut showed ISLOPE rising by ~2.3 uA for ~10 ns just after each clock
edge. A deck of the first cut's transfer run at tt (VIN 1.4 V, VOUT 3.3 V, edge at 33.2 us;
schematic) shows where it comes from. ISLOPE is 33.8 uA at the edge and 36.4 uA 7.5 ns later; by
then the reset has already taken VR - VP from 75 mV to 12 mV (the switch closes ~3.5 ns after the
CLK edge, tau ~2.7 ns). Over the same 7.5 ns:

* VR falls by ~45 mV in ~4 ns. The ramp follower M12 (200/2 um) couples that step through its
  gate-drain overlap into its drain; the cascode passes the disturbance to the difference diode's
  node, so the diode and the output copy carry more for a few ns. This is the fast path.
* VP rises by ~11 mV: the switch shares CR's charge between VR and VP, and the npn cannot sink.
  The pedestal branch follows, and I4 rises; its removal answers ~5 to 10 ns later. This is the
  slow path, and it pulls ISLOPE down only after the fast path has pushed it up.

The glitch is therefore the ramp's reset step seen through the quad's output mirror, the two
paths answering at different speeds. The ramp's share of it is the VP bump (a 2 pF cap on VP
halves it, above); the follower's coupling is the quad's (doc/notes/quad.rst). It comes after the edge, where the
ramp has ended and before 10% of the next cycle: the benches read the ramp's peak before the edge
and fit the ramp from 10% of the cycle, so no figure but the clamp point's (which counts any
current of the whole cycle) takes it.

The npn at -40 C
----------------

At ff_cold (ff MOS, 3.6 V, -40 C, hbt bcs) ``XQF`` carries about 5.5 uA with Vbe of about
0.79 V and 2.7 nA of base current (beta about 2000). VC sits at 1.72 V and VP at 0.59 V, so Vce
stays between 1.10 and 1.14 V over the cycle. Through the reset edges its collector current stays
between 3.1 and 8.2 uA, so it never turns off. Self-heating stays off (``selft=0``). These figures
are from the schematic: a deck of the ``sim transfer ff_cold`` netlist, 6.2 to 7.2 us.

ngspice's VBIC takes its junction-limiting voltage from the 27 C saturation current. At -40 C that
voltage is 0.69 V, below the follower's Vbe of 0.79 V. Any Newton move of more than 2 Vt on its
junctions therefore counts as unconverged, and the npn is named. The MOS and rppd models are
OSDI, and they bring no convergence test of their own. A stall anywhere in the macro is therefore
likely to name ``XQF`` or ``XQD``.

That is what the first cut showed at ff_cold. It stopped 30 ns after a clock edge, naming XQF,
while the npn was quiet (doc/failures.rst). The trouble was the edge delay's detector output XN.
It had too little capacitance of its own against its Miller coupling back into DL. ``XCXN``
(cap_cmim 4.2 x 4.2 um, 26.5 fF, about three times the gates and junctions on XN) on XN cures it.
The cap delays XN's crossing of mid-rail, and with it the end of the reset pulse, by 1.5 to 2 ns:

* ``sim blk_ramp ff_cold``: reset_ns 37.08 (35.61 before), swing_mv 75.92 (76.03 before).
* ``sim blk_ramp tt``: reset_ns 36.45 (34.33 before), swing_mv 67.84 (67.98 before).

Both are schematic. The edge delay's node, named X in the first cut, is DL: X is the quad's servo
node.

Later stalls of the same signature began at the NOR3 behind P (section "Changes made inside the
whole macro").

The swing and VREF
------------------

The swing is still Ir x T / C: Ir from the bench's IBIAS through PB, C a cap_cmim. It moves with
the MIM corner (-8.7% to +11% around tt in the block bench), and with it the window's top: at
ff_cold (MIM bcs) the ramp branch's Vds ends past VREF, where the triode is most curved at the
lowest overdrive (doc/notes/quad.rst). The specification sets the swing from VREF.

Two benches measure what that costs, as the ramp's gain peak/I1 at full scale (I1 read across the
clamp's R0 with a bench copy of R0 at 1 V):

* ``pk`` (``benches/pk.sp``): 12 us at VIN 1.0 / VOUT 3.3 V, three settled cycles. ``sim pk tt``
  on the landed macro (extracted quad): ipk 41.51 uA, I1 10.003 uA, pk_i1 4.149.
* ``pkvar`` (``benches/pkvar.sp``): the same five times at tt, with the bench's IBIAS at 4 and
  6 uA and VREF at 95 and 105 mV. ``sim pkvar tt`` on the tree with the reordered NOR3 (extracted
  quad): pk_i1 4.277 (nominal), 3.544 and 5.015 (IBIAS 4 and 6 uA, -17.2 and +17.2%), 4.416 and
  4.124 (VREF 95 and 105 mV, +3.2 and -3.6%): pk_var_pct 17.2.
* The tran bench prints the same ratio, pk_i1, over its five full-scale cycles at every corner.

Neither has a row: the rows (peak/I1 within 5% of its tt value at the five corners and at tt over
IBIAS and VREF, the spread over ten samples printed) come with the part that sets the window's end
from VREF.

Three loops that end the ramp at VREF were built and withdrawn (doc/failures.rst).

* The first ended the ramp at VREF with a loop: at each clock edge the ramp branch's triode drain
  S3 was sampled against the servo node X, through two PMOS followers, and the difference was
  integrated onto the node that set Ir. Its comparison's offset set the window's end, so the
  full-scale peak spread from 28 to 58 uA over ten mismatch samples of ``sim transfer tt``. Its
  fixed preset left 2.2 to 3.8% of slope error at ff_cold and ss_hot in ``sim wake``.
* The second and third are the same two blocks, kept outside the core and described below: the
  fourth attempt of doc/failures.rst (withdrawn on the DC operating point) and the fifth (joined
  again with that and four other failures fixed, withdrawn on the wake row, the ramp linearity at
  tt and the simulation's cost).

The end replica and the duty-lock loop (not in the core)
--------------------------------------------------------

``circuits/empas_vre.spice`` and ``circuits/empas_end.spice`` hold the plan of architecture
section 8, read first by a reviewer (doc/design_review.rst, R30 to R41), with the fifth attempt's
fixes. Neither is instantiated in ``empas_core``. Joined, the clamp gets a feed finger I1E
(XMPE 1.46/4 um under XMCE 10.95/1 um, 0.1825 I1), the ramp block's Ir pair takes its gate from
VGH and the block exports its edge pulse, buffered, as PX.

empas_vre
  A quarter of the ramp follower M12 (50/2 um, five of its 10 um fingers) runs as a diode over
  two of M10's triode units on VG. It is fed by one clamp finger, so VRE is M12's gate at the
  ramp's end. The feed is 0.9125 of a finger, so the window ends at about 0.91 VREF: with the end
  at VREF the drawn output mirror (M = 13.75) would give 49 uA at full scale, not 40. A 5 nA
  keep-alive, a quarter of XKA3's, holds the replica's source at I1 = 0; its gate is on the end
  block's filtered NB (port NBF).

empas_end
  * Its own RC filters on NB and PB, 0.1 pF through 1 MOhm: the comparator's trip stays off the
    ramp block's filtered lines, which bias the pedestal driver, and at wake-up the bias lines
    charge only 0.1 pF each (0.5 pF through 200 kOhm delayed I1's start by ~0.4 us).
  * VQ is a unity-gain buffer of VP: a 160 um2 PMOS pair, ~0.45 mV (1 sigma), with gates alone
    on VP. It also sinks a copy of IL, so that it carries no net current.
  * The loop ramp VA runs on VQ: IL = Ir/2 from VGH into CL (43 x 40.9 um with the comparator's
    ~0.3 pF), reset by the main ramp's edge pulse (PX) whatever HOLD does.
  * The comparator compares VA with VRE: two diode-loaded PMOS stages, a mirror stage and a
    common source at the mirror's balance. It trips 58 to 74 ns after the crossing at the five
    corners (a deck of the comparator alone, kit devices, a 0.1 mV/ns ramp; not kept).
  * The charge pump drives VU (0.6 pF). DN = Ir/2 flows from the comparator's trip to the clock
    edge (a latch ends it at the edge); off, it flows on into VPS through a dump switch, so that
    the stack on VGH keeps its node voltages. UP = Ir/8 flows always. The lock puts VA's crossing
    at 3/4 of the cycle; CL's length is set so that the main ramp then ends at VRE.
  * VGH, Ir's gate, is loaded from VU through a switch during PX only, onto a 0.1 pF hold. The
    main ramp's current is therefore constant within each ramp (0.6 mV of VGH over the cycle).
  * Extra UP or DN bounds Ir between half and twice its preset.
  * The preset ties VU and VGH to a PB-density diode at power-down, in a DC point with the clock
    static, and 3 us after the clock stops. A watchdog node W, charged by each edge pulse once EN
    is ~2.5 us old (ED), ends the preset.
  * Every node has a wire-load estimate (without them a transient stalled at ff_cold).

Measured with both blocks joined (the fifth attempt: ``sim pk CORNER`` of a working copy with
``rshunt=1e11`` among its spice options, extracted quad, before the last two changes of ED and
CU): peak/I1 at full scale 4.083 (tt), 4.063 (ss_cold), 4.108 (ff_hot), 4.033 (ss_hot) and 4.077
(ff_cold), -1.2 to +0.6% around tt; the full-scale peak 40.8 uA at tt. ``sim pkvar tt`` (the first
joined version): IBIAS 4 / 6 uA and VREF 95 / 105 mV moved peak/I1 by 1.22% at most. The wake row
missed at three to five corners whichever start was tried, ramp_linearity read 3.31% at tt, and
the macro's decks took 2.7 times the CPU (doc/failures.rst, fifth attempt). What follows from it
(doc/failures.rst): a loop whose first correction is exact (Ir scaled by the first crossing
time's ratio to its target), or Ir from a switched-capacitor resistor of CR's MIM whose filter
settles within two or three cycles of EN.

A stopped clock
---------------

Without an edge the reset never comes, and Ir keeps charging CR: the first cut's ramp ran on to
155 uA of ISLOPE after 5 us at full scale (tt). A converter's clock stops for a skipped cycle, a
fault or a hold of its controller, so the ramp has to stay bounded however long the stop, held
low or held high, and the first cycle after the restart has to be a normal one.

The ramp block carries a missing-edge detector (the devices from ``XRPT`` to ``XSN``):

* A timer VT on ~0.5 pF, charged at ~0.9 V/us by half a PB unit (``XMT``, from its own filtered
  bias PBT, so the detector's edges stay off PBF and with it Ir), is reset by a pulse TR one gate
  after each reset pulse P ends (``XQP1``/``XQN1`` make PN = not P, coupled into TR through
  ``XCTR`` and drained by ``XTRR``). One period after TR, VT is at ~1 V.
* While P is high, just before TR, ``XSB`` samples VT onto VH (~0.1 pF): VH is the timer's value
  after a whole period, read every cycle.
* A capacitive tap VTD = VT/1.09 (``XCTB``, ``XCTA``) is compared with VH by a PMOS pair
  (``XCA``/``XCB`` with mirror ``XCM1``/``XCM2``, 2 uA tail). VTD passes VH once ~1.09 periods
  have gone by since the last edge: CO rises, and STOPN = not CO opens ``XST1`` and closes
  ``XST2``, so Ir goes to AVSS instead of into VR. VR holds where the ramp stood, past the
  normal ramp end, until the next edge resets it and CO falls with TR. At tt (the clean-clone
  CI's stopclk run) ISLOPE sat at 46 to 49 uA while stopped, 108 to 115% of the 42.7 uA ramp end
  before the stop.
* Because the trip is the ratio of two points on one ramp, the timer's current, its capacitor and
  the corner cancel; the tap's ratio (~28 fF against ~0.39 pF, with ~6 fF of gates and junctions)
  sets it.
* A stop of any length stays tripped: once the timer saturates near AVDD (a stop of ~3 us or
  more), ``XSS`` senses it (SATX, SATN), ``XPHS`` holds VH at PBT, well below VTD, and the keeper
  ``XKV`` holds VTD at VT, so the detector also has a DC point. After EN the timer starts at AVDD
  (``XVTE``), as after a stop.
* While HOLD holds the ramp, ``XCR2`` keeps CO low: Ir keeps its path into VR and VP while CR is
  shorted anyway, as in the operating point the benches start from.

Bench ``stopclk`` (benches/stopclk.sp, meas/post_stopclk.tcl): full scale (VIN 1.0 / VOUT 3.3 V),
the clock held low for 5.5 us and, after three cycles, held high for 5.5 us; it prints the largest
ISLOPE from each stop to the end of the first cycle after it, in % of the ramp end of the whole
cycle before the stop (``stop_peak_pct``, the project's row stop_clock_peak, at most 125%), and
the slope of the first whole cycle after each restart against the settled one
(``restart_err_pct``, row stop_clock_restart, at most 2%). 20.3 us of the macro, extracted core.

Figures of the clean-clone CI of 2026-12-24 (``signoff run``, schematic blocks, extracted core),
on the tree with the clamp's start-up and the output hold:

======== ============== ===============
corner   stop_peak_pct  restart_err_pct
======== ============== ===============
tt       114.9          0.24
ss_cold  116.5          0.21
ff_hot   111.8          0.14
ss_hot   116.0          0.25
ff_cold  115.6          0.31
======== ============== ===============

Each corner's run takes 70 to 80 s of CPU. The detector costs ~29
devices, and ~15% of the CPU of every transient deck of the macro (``sim pk tt`` run directly in
ngspice: 43.9 s before, 50.4 s with it).
