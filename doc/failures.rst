Design failures
===============

Each failure met while building EMPAS, with its cause and its fix. Figures are from the
schematic (kit devices with junction areas and estimated wire loads) and name the run that showed
them: ``sim BENCH CORNER`` is ``signoff sim signoff/empas.toml BENCH --corner CORNER``.

Servo OTA: input pair in triode
-------------------------------
Seen: ``sim blk_quad tt`` gave VX = 109.6 mV at full scale, not 100 mV (10% gain error of the
triode resistor against I1). Cause: with the PMOS pair's bodies on their own source the tail sat
at 0.84 V, and the NMOS mirror load at 0.80 V left the pair 35 mV of Vsd. Fix: the pair's bodies
on AVDD (body effect raises the magnitude of Vth, the tail sits at ~1.45 V), longer load and second-stage
devices; VX = 100.02 mV at full scale in the same run.

Servo OTA: right-half-plane zero and a resonance at low I1
----------------------------------------------------------
Seen: a block loop (quad and OTA with bench I1 sources, Middlebrook injection checked against an
exact break at the OTA's gate input) gave 28 deg at I1 = 0.87 uA, tt. Cause: the nulling resistor
(26 kOhm) was below 1/gm2 at the low second-stage current, so the zero sat in the right half
plane. A 150 kOhm resistor moved it left but, with a 8/4 um second-stage device, its pole with
that gate capacitance sat near 7 MHz and the loop peaked there at ss_cold (3 deg). Fix: 80 kOhm
and a 4/2 um second-stage device; then the OTA bias was raised to 1.6 I1 plus the floor so that
the crossover at full scale, ff_hot, reached ~90 kHz (``sim servo`` at the three corners:
74 to 78 deg).

Follower Vgs change depended on I1
----------------------------------
Seen: ``sim blk_quad tt``: with the ramp and pedestal branches at I1, the same 60 mV ramp step
moved the ramp follower's source by 25 mV at full scale and 33 mV at I1 = 2.2 uA (about 10% of
slope between the two). Cause: at up to 10 uA a 20/2 um follower runs in moderate inversion.
Fix: the ramp and pedestal branches run at 0.4 I1 (two 1/10 um triode units against M8's five)
with 200/2 um followers in weak inversion; the ramp's swing is then nUT ln(ratio) plus the triode
swing at every I1. The output ratio went up to 25.

Follower drains at different voltages (DIBL)
--------------------------------------------
Seen: ``sim blk_quad tt`` with 1 um followers: the pedestal Vds 72 mV against the replica's
69 mV at I1 = 2.2 uA. Cause: the replica follower's drain sat near 1.3 V, the pedestal
follower's near 2.2 V. Fix: 2 um followers, and NMOS cascodes on the ramp and pedestal followers'
drains, which also put those drains near the replica's.

npn13G2 collector on AVDD
-------------------------
Seen: in ``sim blk_quad tt`` the replica follower carried 0.3 uA more than its source gave it:
the npn's base current was reversed. Cause: npn13G2 has BVceo ~1.7 V (the model's vce_max is
1.6 V); at Vce = 2.5 to 2.8 V its avalanche current flows out of the base. Fix: the collector is
fed from PB and clamped one Vgs plus one Vbe above AVSS, so Vce stays 0.5 to 1 V
(doc/notes/ramp.rst).

Output standing-current sink out of saturation
----------------------------------------------
Seen: ``sim blk_quad tt``: the 12 uA sink removing the output's standing current changed by
1.15 uA between VSUM = 0.18 V and 0.28 V. Cause: it was biased from NB, whose density gives a
Vdsat near 0.25 V. Fix: a low-density bias line NBW (a 1 uA PB unit into a 10/4 um diode) for the
standing current and its removal; the sink saturates from ~0.15 V.

Output mirror gate too slow, and the reset coupled into it
----------------------------------------------------------
Seen: ``sim transfer tt``: ramp linearity 5.9% at VOUT - VIN = 0.5 V, and a 10 uA spike in
``sim tran tt`` at every reset. Cause: the difference mirror's gate node carried a 100/8 um copy
(~3.7 pF at first) and the ramp follower's drain; its time constant at 0.5 uA was ~35 ns, and the
60 mV reset step on VR coupled through the follower's gate-drain overlap straight into it. Fix: a
50/1 um copy of 25 fingers, a cascode on the follower's drain, the difference diode cascoded like
the output (equal Vsd): ramp linearity 0.8% at tt (``sim transfer tt``, before the next item).

Replica loop slow to wake up at low I1
--------------------------------------
Seen: ``sim wake ss_cold``: err_pct 58% at VOUT - VIN = 0.5 V. Cause: DR, the replica loop's
compensated node (4 pF), charges from 0.6 I1 (~1.2 uA) after power-down, which took ~6 us.
Fix: 2 pF on DR, and the npn follower at 5.5 uA (its emitter pole moves up with its gm):
err_pct 0.04% at ss_cold, 0.10% at tt, 0.35% at ff_hot.

Bias lines kicked at every reset edge
-------------------------------------
Seen: ``sim wake tt``: I1 (voltage across R0) jumped by 2.5% for a few ns at every clock edge,
which the 2% start-up figure counts (startup_us 5.5 us). Cause: the reset pulse's starved
inverter and the ramp's charging source hang on NB and PB, which also bias the level shift; their
gate-drain overlaps kicked the lines. Fix: local RC-filtered copies of NB and PB in the ramp block
(200 kOhm rppd, 0.5 pF cap_cmim): startup_us 1.6 us at tt, 1.4 us at ff_hot.

Start-up at ss_cold
-------------------
Seen: ``sim wake ss_cold``: startup_us 3.2 us (limit 2 us) for EN at VOUT - VIN = 0.2 V. Cause:
the level shift woke ~0.6 us after the clamp, because PB (four units at 1 uA) settled late at
-40 C; meanwhile V_O = V_I = 0, the clamp's mirror went to its off side and restarted from the
30 nA start-up current. Fix: PB from eight units (4 uA more); the same case in a deck of the
macro at ss_cold then settled within 2% 1.5 us after EN.

Bench: sense current with a zero pulse width
--------------------------------------------
Seen: ``sim tran tt``: ipk_fs_ua 46.6 uA against 38.1 uA of ramp. Cause: ngspice reads a PULSE
width of 0 as the whole run, so the sense current stayed at its top and fell by 20 uA in one step
at each clock edge; the output node's capacitance answered with a current spike. Fix: a 1 ns
width; ipk_fs_ua 38.1 uA.

Output offset at the clamp point
--------------------------------
Seen: ``sim transfer tt``: ineg_pctfs 2.1% (limit 1%), and 1.0 to 1.4% in two of ten mismatch
samples of the sign-off run. Cause: the difference mirror's fixed 0.5 uA standing current was
removed at the output by a matched 12.5 uA sink; their systematic and random mismatch stayed in
the output when I1 is zero. Fix: the difference diode carries I3 - I4/2 and the output removes
25 x I4/2 from a copy of I4, so every output term goes to zero with I1; the difference diode and
its 25-finger copy were made small (2/0.5 um) so that the mirror's gate still settles at the
lower start current: ``sim transfer tt`` ineg_pctfs 0.72%, ramp linearity 1.6%.

Servo limit cycle at the clamp point
------------------------------------
Seen: ``sim transfer ff_hot``: ineg_pctfs 4.3%, per-cycle peaks at the clamp point rising and
falling with a ~6 us period; a deck of the macro at the clamp point, ff_hot, showed VG swinging
0.31 to 0.83 V and X 0.003 to 0.91 V with a 7 us period. Cause: with I1 at the 30 nA start-up
current, M8 runs in weak inversion at Vds = 4 UT, where its gain is ~35 and the servo node's pole
is near 40 kHz, while the OTA runs on its 0.25 uA floor; the loop slews from rail to rail.
Fix: a 60 nA sink on the servo node X (twice the start-up current, from NB): at and below the
clamp point the servo rests with X held at VREF and VG low, and above it the sink takes a
constant 0.6% of full-scale I1 off every point, which the best-fit line takes. ``sim transfer``:
ineg_pctfs 0.32% (tt), 0.57% (ss_cold), 0.37% (ff_hot); the servo's lowest phase margin went from
74 to 60 deg at ss_cold (``sim servo``).

Transfer bench: the clamp point reached from full scale
-------------------------------------------------------
Seen: in ``sim transfer ff_hot`` the clamp point followed VIN 1.8 V / VOUT 3.3 V and its
measured cycle came 3.2 us after the move, while the servo, on its floor current, slews VG
down at ~0.12 V/us. Cause: the bench's order of points, not the circuit. Fix (bench): the
VIN 1.8 V points run from VOUT 3.3 V down to 2.3 V, so the clamp point comes from the nearest
point, and it holds 14 us (R10: the measured cycle settles first).

Output removal sink out of step with its diode
----------------------------------------------
Seen: ``sim blk_quad tt`` with the removal moved to the output cascode's source: at
VOUT - VIN = 0.5 V the output stayed at zero until 45% of the cycle; an operating point at the
ramp's start showed the removal sink carrying 7.44 uA against the 6.28 uA its diode asked for, and
the cascode's source PO collapsed to 1.66 V. Cause: the sink's drain sat at PO (~1.7 to 2.6 V)
and its diode at 0.6 V; at l = 1 um the drain voltage raised its current by 18%. Fix: NMOS
cascodes on the removal and the dump sink, biased from a cascode diode over the I4 diode, and the
I4 copies at l = 8 um: the removal within 0.2% at the ramp's start.

Servo unstable once the triode width doubled
--------------------------------------------
Seen: ``sim blk_quad ff_cold``: the output swung 0 to 59 uA at full scale, VG oscillating between
1.12 and 1.32 V at ~3.5 MHz; ``sim servo ff_cold``: pm_deg -12.9 (crossover 21 MHz at
VOUT - VIN = 2.3 V). Cause: ten units double the plant gain gm8/gds8; above the nulling resistor's
zero the OTA's gain flattens to about gm1*Rz, which at high I1 (tail ~15 uA) times the plant gain
crossed over near 20 MHz, past the second stage's pole. A Cc of 4 pF alone left it there (-12.7
deg). Fix: Cc 4 pF and ~10 kOhm rppd in each source of the input pair, which caps gm1 at high I1:
``sim servo``: 51 deg at ff_cold (VOUT - VIN = 0.2 V), 60 at ss_cold, 66 at tt, 67 at ff_hot, 72
at ss_hot.

Output offset from the difference mirror
----------------------------------------
Seen: ``sim blk_quad tt --samples 10`` with the output at the cascode's source (ratio 25, the
first cut's 2/0.5 um difference diode and 4/1 um I4 diode): the output's offset at the ramp's
start (the best-fit line's value there) spread -28 to +3% of the peak, and ramp linearity reached
20% in one sample at VOUT - VIN = 0.5 V: a unidirectional output clips a negative offset. Cause:
the copies of the standing current (25 I4/2, 0.75 of the peak) ran in weak inversion on 1 to 4
um2 of gate, ~7 to 12% mismatch each; disabling mismatch group by group put 6.7% (sigma) on the
difference diode and its copy and 5.8% on the I4 copies. Fix: I4 copies long and near strong
inversion (4/8 and 2/8 um fingers), the difference diode's standing current cut from I4/2 to I4/4,
and the output ratio halved to 12.5 with the ramp and pedestal branches doubled (eight units
each), which doubles the current at the difference diode against its gate area. The same run
then gives a sigma of 4.5% of the peak at 0.5 V and 3.5% at full scale, and a designed start
current of ~4% of the peak keeps the cascode conducting at the ramp's start.

Output cascode's start: the dump path starved
---------------------------------------------
Seen: ``sim blk_quad ff_cold`` at VOUT - VIN = 0.5 V: the output stayed near zero for the first
15% of the cycle although S3 was already above S4, and ramp linearity read 5.8%. Cause: with the
removal equal to the net current at the ramp's start, the dump sink was a few % short of its
limit; its drain DK fell to AVSS, and at the next ramp it had to be recharged by ~3 V before the
cascode took any current, a dead band of ~50 ns. Fix: the removal made one I4/4 finger smaller,
so the net current at the start exceeds the dump's limit by ~4% of the peak (the output cascode's
start current) and DK stays up: ``sim blk_quad ff_cold`` ramp linearity 1.7% at 0.5 V, PO's
lowest voltage 3.0 V.

Ramp linearity at ss_cold, VOUT - VIN = 0.5 V (open)
----------------------------------------------------
Seen: ``sim transfer ss_cold``: tlin_pct 3.13 (limit 3) with the ramp block's end loop, 3.06 on
a copy without it; tt, ss_hot and ff_hot hold (2.44 to 2.89). Cause: at Vov = 0.27 V the cycle's
start lags (-0.3 uA at 10% of the cycle, the difference node settling after the reset and the
output cascode taking over from its start current) and the triode's Vds^2 term bends the end
(-0.2 uA at 90%). Tried: the output ratio halved (25 to 12.5) with the branch currents doubled,
``sim blk_quad`` at 0.5 V tt 3.7 to 1.35%; the start current raised from 1.5 to 4.5% of the peak,
ss_hot 3.2 to 2.8%; difference diode and copy at 1/0.5 um fingers, hot corners 3.2 to 1.9% but
tt 1.35 to 2.35% and the offset's sigma 4.5 to 5.7%, so not kept; the start current doubled to
~8% of the peak (removal six fingers), on the copy without the end loop: ``sim transfer ss_cold``
tlin_pct 2.71, tt 2.55, but ISLOPE then starts each cycle at ~3 uA at full scale, the start
offset that the output from 0 V is meant to remove, so not kept either. Not yet fixed.

Ramp: the new port X shorted to the edge delay's node
-----------------------------------------------------
Seen: ``sim transfer ff_cold`` ran to the end but gave fs_ua 163.8 uA and ineg_pctfs 100.7%.
Cause: the servo node X was brought into ``empas_ramp`` as a port while the edge delay's
precharged node inside the block was also named X, so the delay precharged the servo node to
AVDD at every CKA low. Fix: the internal node is DL.

Ramp end loop: unequal switch charge on the two hold nodes
----------------------------------------------------------
Seen: ``sim blk_ramp tt``: the ramp ended 22 mV below X (end_err_mv -22.1, window 43.8 mV). At
each CKA edge XH fell 27 mV and SH 2.4 mV. Cause: XH had two switches opening on it (its track
switch and the compare switch to GA), SH one opening and one closing. Fix: a dummy on each hold
node (0.3/0.45 um, gated as the other node's compare switch), compare switches 0.8 um wide, the
output mirror 1/8 um; end_err_mv -1.0 to -2.4 over tt, ss_hot and ff_cold.

Ramp end loop: slow preset and a low gain per cycle
---------------------------------------------------
Seen: ``sim blk_ramp tt``: the first ramp after HOLD barely moved (S3 rose 3 mV), and the hold
node's steps shrank by a factor 0.78 per cycle. Cause: the preset node charged from 0.5 uA into
the 1 pF hold capacitor (~2 us), so VH was released at 0.59 V against ~0.98 V; Gm x 500 ns / CH
was 2.5 and dS3/dVH 0.1, a gain of ~0.25. Fix: the preset is a 4.5x replica at 2 uA; the hold
capacitor 0.25 pF; gain per cycle 0.77 to 1.3 in ``sim blk_ramp`` (tt, ss_cold, ff_hot).

Ramp end loop: the first ramp after HOLD compared while the bias settles
------------------------------------------------------------------------
Seen: ``sim wake ss_cold``: err_pct 11.7% at VOUT - VIN = 0.5 V; the first ramp after HOLD gave no
output (VP still rising), the loop took it as a -100% swing, and the next cycle came out +118%.
Cause: the loop was frozen only until the first CKA low after HOLD. Fix: FRZ is held to the
second CKA low (three latches), so the first ramp is not compared; err_pct 8.1% in the same run
(the preset still rising with PB at -40 C, see the ramp notes), 0.91% at tt, 1.4% at ff_hot.

Ramp end loop: power-down operating point
-----------------------------------------
Seen: ``sim wake tt``: runs c and d stopped at the operating point ("Transient op failed",
gmin and source stepping failed). Cause: the followers' outputs and the pair's tail node were
held by leakage alone in power-down. Fix: ENB pulls FS, FX and TL to AVSS.

Ramp end loop: preset off by the corner
---------------------------------------
Seen: ``sim wake`` err_pct 4.12% (ss_cold), 5.15% (ss_hot), 3.52% (ff_cold) against 2%; 0.56% at
tt and 1.60% at ff_hot. The first ramp after HOLD is off by -24 to -33% at ss_hot and +21 to +27%
at ff_cold; the loop's two corrections before the first judged cycle leave a fifth to a quarter of
that. Cause: the preset is a fixed current (the first cut's Ir), while the current that ends the
ramp at X follows the MIM corner and, through the followers' n UT ln(ratio), the temperature (and,
at ss_hot full scale, the first cut's servo on its rail). Tried: preset 0.5, 0.4, 0.44 and 0.47 uA;
hold capacitor 1, 0.33 and 0.25 pF; freeze to the first and to the second CKA low; the end offset
at tt from -3.3 to -0.7 mV. Not fixed: a preset that follows C and T, or an open-loop swing from
VREF by a capacitor ratio with the loop as a trim, is the next step.

Stall at the edge delay's trip, blamed on the npn, at ff_cold
-------------------------------------------------------------
Seen: ``sim transfer ff_cold`` and ``sim wake ff_cold`` stopped at 6.23 us, 30 ns after a clock
edge, with "Timestep too small ... trouble with xdut.xramp.xqf" (one wake run named xqd); ``sim
tran ff_cold`` at 3.23 us, the same way. Cause: not the npn. At the last accepted point the
follower carried 5.47 uA (base 2.75 nA, Vbe 0.787 V, Vce 1.14 V) and DR, VP and VC were still; the
edge delay's detector was entering its trip (DL 1.90 V, XN 0.29 V, RST still high). Decks of the
same netlist stalled at the same point with the follower made an MOS (xqd then named), with both
npn made MOS (nodes far away then named), and with the edge delay and reset logic alone (8 of 20
step settings, node dl). XN carried ~9 fF of gates and junctions, little beside the detector's
Miller coupling back into DL, which only a 2 uA source holds: a step of a few ns across the trip
left ngspice's iteration unsettled, and on the shorter retries the npn, the one device with its own
convergence test (the MOS and rppd models are OSDI), took the blame. Fix: a 26.5 fF cap_cmim on XN.
The logic alone then stalls at 0 of 20 settings (also with 13.5 fF, and at -55 C), the macro's deck
at 0 of 10 gear settings (5 of 10 before); ``sim transfer``, ``sim tran`` and ``sim wake`` at
ff_cold run to the end. Under trap, which sign-off does not use, the macro's deck still stalls at 2
of 2 settings: there the npn's base current rings by 0.1 to 0.2 uA from step to step.

Ramp end loop withdrawn
-----------------------
Seen: with the end loop in the macro beside the whole-range quad (schematic, ``--samples 0``):
``sim wake`` err_pct 3.80% at ss_hot and 2.24% at ff_cold (1.00 / 1.26 / 0.63% at tt / ss_cold /
ff_hot); ``sim transfer ss_hot`` settle_pct ~5% (the loop had not settled in a 6 us grid point);
over ten mismatch samples of ``sim transfer tt`` the full-scale peak spread from 28 to 58 uA, three
samples missed ramp_linearity (3.50 to 4.17%) and two stopped in the edge delay's trip (before its
fix). Cause: the loop ends S3 at X through two PMOS followers and a sampled comparison whose
offset (a few mV, random) sets the window's end, so the peak follows the offset, not VREF; and a
fixed preset with a gain per cycle of 0.65 to 1.5 leaves more than 2% after the corrections that
fit between the ramp's release and EN + 5 us. Fix: none that holds yet. The ramp stays open-loop
(Ir T / C, Ir from IBIAS), which keeps wake within 0.91% at ss_hot and 0.50% at ff_cold (same
benches, open-loop ramp, then with a 2 pF cap on VP that was later removed); the swing set from VREF stays on signoff/pending (ramp_swing_vref) with
these attempts: the loop's preset (0.5, 0.4, 0.44, 0.47 uA), its hold capacitor (1, 0.33,
0.25 pF), its freeze (first and second CKA low) and its end offset (-3.3 to -0.7 mV at tt).

Ramp linearity at the 0.5 V point: the difference node's start (open)
---------------------------------------------------------------------
Seen: ``sim transfer``: tlin_pct 4.55 at ff_cold and 3.52 at ss_cold (limit 3; 3.06 on the copy
without the ramp block's end loop), both at VOUT - VIN = 0.5 V. Cause: two parts of about equal weight. At the start, the difference diode PD
(I4/4, 0.25 uA at ff_cold) settles D after each reset with a time constant of ~25 ns, so at 10%
of the cycle its current still lagged I3 - 3 I4/4 by 28 nA, 0.35 uA at the output (the 0.5 V
point of the transfer bench run alone at ff_cold, with current probes; I3 itself was within
5 nA of its line). D's capacitance is mostly XPO's gate and its overlap to PO, which rises while D
falls. At the end, M10 ran ~4 mV past VREF at MIM bcs, where the triode bends most.

Attempt 1 (commit dd5a1c4, reverted): PD at I4/2 (XP4M two fingers) with the removal at 22
fingers; PD and XPO at 1/0.45 um fingers (ratio 13.75, start current 0.375 I4); XPOC 8 x 2/0.5 um; the reset
pulse ~16 ns (XNM 4 uA); CR l = 72 um. ``sim transfer``: tlin_pct 2.71 (ff_cold), 2.32
(ss_cold), 2.40 (tt), 1.95 (ss_hot), 1.48 (ff_hot), every other row held; but ``sim transfer tt
--samples 10`` misses in two samples, 3.33 and 3.21, both at full scale (before: 2.44 to 2.90).
Cause: the standing current at PO doubled (6.875 I4 against 3.125 I4), and every copy's offset
with it; a sample whose offset is about -3% of the peak starts inside the dump's range, where XPK
and XPOC share the net current, and the output rises at about half its slope until ~15% of the
cycle. The start offset grew too: ``sim blk_quad tt`` ioff_lo_pct 7.0 and ioff_fs_pct 5.9 (3.2
and 3.5 before), above the ~4% the output from 0 V allows.

Attempt 2: the same with PD back at I4/4 (XP4M three fingers, XPO 54 fingers, XNO 8): full-scale
point run alone, ten samples at tt, 0.71 to 1.85; but the 0.5 V point run alone at ff_cold 3.82.

Attempt 3: the rest as attempt 1, PD at 3 I4/8 (XP4 and XP4N as eight 2/8 um fingers, XP4M
five, XNO 15, start 0.406 I4), on a copy of attempt 1's tree: ``sim transfer ff_cold`` tlin_pct
3.23 (the 0.5 V point run alone: ff_cold 3.22, ss_cold 2.06); ``sim transfer tt --samples 10``
holds (tlin_pct 2.13 to 2.54, nominal 2.43).

Also tried on the 0.5 V point run alone: M8 to M11 at l = 12.5 um (Vov up), 4.87% at ff_cold (the
end better, the start worse); PD at 3 I4/4, 2.74% but one of ten samples at tt 3.11%.

Not yet fixed: PD's current at the start sets both D's speed (ff_cold wants I4/2 or more) and the
offset at full scale (the samples want 3 I4/8 or less). What is left to try is a faster D at the
same standing current: less of PO's swing on D (a regulated cascode at PO), or a start current
above 4% of the peak, which the output from 0 V does not allow.

Taken in the end: attempt 3, on the tree without the 2 pF capacitor on VP (removed before for
ss_cold; attempt 3 had it). ``sim transfer``: tlin_pct 2.73 (tt), 2.28 (ss_cold), 1.65 (ff_hot),
2.12 (ss_hot), 3.39 (ff_cold); ``sim transfer tt --samples 10``: 2.58 to 2.97%. With the edge
delay's detector changed after it (next entry), the sign-off run of 2026-12-22 gives 2.82 / 2.59 /
1.75 / 1.47 / 3.34% (tt / ss_cold / ff_hot / ss_hot / ff_cold) and 2.71 to 2.97% over the ten
samples at tt. The row stays open at ff_cold alone, at 3.34% of peak.

Stall in a mismatch sample at tt
--------------------------------
Seen: the sign-off run of the tree before attempt 3 was taken: ``transfer`` at tt, sample 9
(seed 9), stopped at 73.24 us, 37 ns after a clock edge, "Timestep too small" named in
xramp.xqf, with the 26.5 fF on the detector's output in place. Cause: the edge delay's trip, as in
the stall entry above; that capacitor made it rarer, not impossible. Tried on that sample's deck:
the detector at 0.45 um instead of 1 um, or its output capacitor at 6 x 6 um, or both: each runs to
the end (tlin_pct 2.97, 2.95, 2.97). Attempt 3's edge delay at 4 uA (XNM 4/4 um), which moves DL through the trip
twice as fast, let that sample run to its end (``sim transfer tt --samples 10``, tlin_pct 2.97),
but the sign-off run of that tree stopped ``tran`` at ff_cold at 84.22 us, 18 ns after an edge,
the same way. The three changes above, tried on that deck, each ran it to its end (ipk_fs_ua 43.59,
43.26, 43.55). Fix: both, the detector at 0.45 um and ~54 fF (cap_cmim 6 x 6 um) on its output.

The drawn core: the ramp's start on the first extraction
--------------------------------------------------------
Seen: the first drawn core (``signoff sim signoff/empas_quad.toml quad``, extracted) gave tlin_pct
7.13 at tt and 9.90 at ff_cold, against 1.42 and 2.76 on the schematic. Cause: every strap ran to
the spine at the far right, so the rows drawn at the left (the output mirror, the I4 mirror) had
straps up to 230 um long, 0.3 um apart: D carried 60 fF of wiring, S3 and S4 124 fF of coupling
to each other, and the output's recovery after each reset took twice as long. Fix, in steps, each
on the extracted core: the rows aligned on the right beside the spine, straps 0.5 um apart (2.02 /
3.26%); S3's strap next to the supply's only, away from VG and X (1.56 / 2.61% at the 0.5 V point);
VCN routed among quiet lines only (D3 had followed a 5 mV kick on VCN through the cascode, and
C_D3 dV/dt went straight into D). The rest came from the circuit (the next two entries) and from a
tighter drawing (empty tracks beside S3, S4, X, D4 and the mirror drains; the two triode lines
sharing one channel of straps; the gates contacted on one side only; the port lines ending at
their last strap): the sign-off run's figures are in doc/notes/quad.rst, "The drawn core".

The dump's release inside the ramp at full scale
------------------------------------------------
Seen: ``signoff sim signoff/empas_quad.toml quad --corner ff_cold`` (schematic and extracted):
tlin_fs_pct 2.84 and 3.35, a kink in ISLOPE ~290 ns after each reset. Cause: XNK sank I4, which
XPK had to deliver before the dump node DK could rise; while both XPK and XPOC are saturated they
share PO's current about evenly, so the dump held until PO's current reached about twice XNK's,
and its release bent the ramp inside the 10 to 90% window. Fix: XNK one 2/8 um finger (I4/4) and
XNO three fingers more, so the removal and the start current stay the same and the dump is
released at the ramp's start: tlin_fs_pct 0.09 (schematic) and 0.07 (extracted) at ff_cold.

The start current against the output mirror's mismatch at low current
---------------------------------------------------------------------
Seen: the first sign-off run of ``signoff/empas_quad.toml`` (extracted): core_ramp_linearity met
at the five corners (1.85 to 3.06% before the last drawing changes), but ten mismatch samples at
ff_cold gave 1.33 to 5.24%, four above 3%, at VOUT - VIN = 0.5 V. The samples fell in the order of
their start (ioff_lo_pct 0.48 → tlin 5.24; 2.9 → 4.03; 16.8 → 1.33): a sample whose start current
is near zero starts inside the dump's range and bends the ramp. Cause: the start current's spread
is ~6% of the peak (1 sigma) at the 0.5 V point cold, the difference diode's four 1/0.45 um
fingers in weak inversion against XPO; the designed 0.41 I4 (~5% of the peak) is one sigma.
Fix: the start current the plan names for this case (above the paths' mismatch), 0.91 I4: XNO
sixteen fingers (~12% of the peak at every I1: I4 and the peak both scale with I1). Schematic, ten samples at
ff_cold: tlin_lo_pct 1.00 to 1.23 (0.41 I4: 1.05 to 3.51). The ramp's offset at the start grows by
~6% of the peak (``sim blk_quad``: ioff_lo_pct 13.0, ioff_fs_pct 12.1 at tt); it scales with I1,
so the clamp point is unchanged.

Servo phase margin lost to the drawn triode gates
-------------------------------------------------
Seen: the sign-off run of ``signoff/empas.toml`` with the extracted core: servo_stability 43.6 deg
at ff_cold (limit 45; 46.9 on the schematic). Cause: the triode units' gates are 10 um long, and
the generator's contact strip and poly head run their whole length: ~170 fF on VG over the field,
the OTA's output, where it lowers the second pole (the servo bench's point at the lowest I1 with
VG's wiring removed from the extraction: 46.5 deg; with X's removed: 45.4). Contacting each gate
on one side only took VG from 199 to 172 fF (44.3 deg). Fix: Cc from 51.5 to 55 um a side
(~4.6 pF): ``sim servo ff_cold`` on the extracted core 48.5 deg (58 um: 51.8 deg, kept smaller
for the servo's speed at the lowest I1).

Ramp linearity of the macro on the extracted core (open)
--------------------------------------------------------
Seen: the sign-off run of ``signoff/empas.toml`` with the drawn core, after the changes above:
ramp_linearity 2.83 / 2.24 / 2.23 / 1.91 / 3.28% (tt / ss_cold / ff_hot / ss_hot / ff_cold), and
over ten samples at tt 2.68 to 3.09%, one sample above 3%; all at VOUT - VIN = 0.5 V. The same
tree on the schematic: ``sim transfer --schematic`` 2.56 (tt), 1.74 (ss_cold), 2.91 (ff_cold).
Cause: at the 0.5 V point the output is still recovering from the reset at 10% of the cycle
(ISLOPE's dip after the edge ends ~100 ns in), so the figure is set by the recovery's speed, which
each femtofarad on S3, VR, D and PO slows. With the extraction's capacitance on the quad's nets
removed, one at a time (the 0.5 V point run alone at ff_cold, 8.3 us from power-up; 3.95% with
all of it in the first drawing): S3 -0.65, VR -0.63, X -0.36, S4 -0.25, VG -0.22, VP -0.10
points; D, PDC and PO together -0.67; all of it, 2.01%.

Attempt 1: straps closer and apart (rows beside the spine, empty tracks, VCN among quiet lines,
the dump sink and start current of the entries above): ``sim transfer``, extracted, 3.01 (tt),
3.15 (ss_cold), 3.80 (ff_cold); ten samples at tt 2.84 to 3.33.

Attempt 2: the triode lines sharing one channel, gates contacted on one side, port lines ending
at their last strap, the follow row reordered so VR's strap spans only the followers, Cc 4.6 pF
(the servo): 3.09 (tt), 2.88 (ss_cold), 3.77 (ff_cold) in ``sim transfer`` before the follow row's
order; the 0.5 V point run alone at ff_cold 3.95 → 3.33.

Attempt 3: D and PDC straps nearest their devices (D's wiring 40 → 33 fF): the sign-off run
above (2.83 at tt, 3.28 at ff_cold, one sample of ten at tt 3.09).

Also tried, not kept: PD at I4/2 at the start (XP4M four fingers, XNO 23, start current 0.875 I4),
on the extracted core: 3.00 (tt), 3.00 (ff_cold), ten samples at tt 2.59 to 3.12 (one above 3%);
on the schematic 2.36 (tt) and 2.25 (ff_cold), so its start is faster but the drawn core loses it
again, and its standing current at PO (6.875 I4) doubles the offset at full scale (the quad bench
at ff_cold: ioff_fs_pct 12.1).

Not yet fixed: the row stays open at ff_cold (3.28%) and in one sample at tt (3.09%). Since the
slope and the ramp linearity are read with the line fit weighted by time (below, "Ramp linearity
and slopes read with a fit weighted by the simulator's samples"), and with the clamp's start-up,
the output hold and the stopped-clock detector in the macro, the clean-clone CI of 2026-12-23
gives 3.18% at ff_cold and 2.36 to 2.56% over the ten samples at tt: the mismatch row is met,
the ff_cold row is not. Left to try: a faster recovery after the reset at the same standing current (a regulated cascode at PO,
or the balanced drive among the plan's window directions), or a shorter triode array, whose
channel of straps sets most of S3's and S4's capacitance.

The model's defaults were not the typical corner's
--------------------------------------------------
Seen: the first cut of model/empas_model.sv carried defaults written before any block run (K
0.3355, R0 76 kOhm, SQ 5.0 per us, A0 0.5): a 55 uA peak at full scale against the transistors'
41.8 uA, and a boost loop whose sense gain, derived from them, would have put the compensation
at 0.56 of the down-slope at typical, not 0.75. Cause: the parameters had no source. Fix: the
model bench (``benches/model.tcl``) takes every parameter from the front end's and the core's
runs at the corner; the defaults are the tt run's (``signoff sim signoff/empas.toml model
--corner tt``: K 0.3238, R0 74.9 kOhm, VOFF -6.69 mV, SQ 3.744 per us, A0 0.454, T_RST
16.85 ns, TAU_EN 111 ns), and the boost bench stops if the model's defaults leave the typical
constants its sense gain is derived from (doc/notes/boost.rst).

The sequencer with EN high at power-up (integration limit)
----------------------------------------------------------
Seen: model/boost_tb.sv with EN high from t = 0: HOLD stays unknown in Icarus, and the model,
which takes an unknown HOLD as held, never ramps. Cause: EN is the sequencer's only reset
(asynchronous, active low); with EN high from power-up no reset comes, and in silicon the
registers start at random: HOLD may fall at once, or after up to four edges (the count wraps to
N_HOLD). Decision: no power-on reset inside the macro; EN must be low while DVDD comes up, as
for any block whose enable is its reset, and the datasheet says so (the wake bench and
benches/seq_tb.sv start with EN low; the boost bench holds EN low for its first 100 ns).

Wake overshoot while HOLD holds the ramp (fixed)
------------------------------------------------
Seen: the wake bench with the sequencer co-simulated (doc/notes/wake.rst): from EN to the end of
the first judged cycle ISLOPE reaches 145 to 206% of the settled peak (wake_peak_pct, extracted
core, every corner), 0.5 to 1.8 us after EN, while HOLD still holds the ramp. Cause (the plan's
section 8): after EN the bias, I1, the servo, the replica and the output mirrors settle at
different speeds, and the output passes what the paths' transient difference gives. The wake row
(cycles that end after EN + 5 us) is met. Fixed by holding the output off while HOLD holds the
ramp (doc/notes/quad.rst, "Output hold"; the three failures of the hold below), the wake-up not
slowed; the project's row wake_defined reads it.

The clamp can rest off with VOUT above VIN (fixed)
--------------------------------------------------
Seen: a DC operating point of the macro at ss_cold (``sim pk ss_cold``, EN high from the start,
VIN 1.0 / VOUT 3.3 V) with I1 at 24 pA: ISU at 2.32 V, the pair's diode side VGC at 0.41 V, below
VO. From there the transient did not start: VGC rose by 1.5 mV per us and I1 was 1.4 nA after
11 us. It was found while the end loop below was joined to the core; the same point came back
with the end blocks removed and Ir's gate VGH left open (a DC point of the same deck, schematic
blocks with the extracted quad), so it is a state of the clamp. The landed decks' operating
points reach the on state, and the start-up from power-down (the wake bench) is not affected: there ISU
starts at AVSS and GU at AVDD, and the release kicks the loop. Cause: with no current in the
mirror, VGC has no path up (MA is off with its gate below VO), so the 30 nA start-up sink on ISU
does not reach the pair. Tried: ~15 nA into VGC from a 0.5/150 um PMOS on PCAS (``XMST``). The
same DC point then had I1 on (ISU 1.716 V, I1 R0 0.745 V), and I1 moved by 8 nA at full scale, tt.
Not kept: with it, the wake deck's power-down operating point at ss_cold (two cores) failed to
converge in ngspice, with the npn XQF named. A chip is safe as long as EN is low while the
supplies come up, which the sequencer already needs (above). Fixed by a start-up that leaves no off state (doc/notes/front_end.rst, "Start-up from any
state"): 1 uA into VGC while a comparator of V_O and V_I says V_O is above V_I by ~14 mV and a
copy of I1 is below ~0.15 uA. The ``clampstart`` deck holds the loop's nodes at off values
(VGC at 0 or 0.4 V, ISU and GU at AVDD or 0.5 V below it) and releases them: with the landed
clamp I1 was within 2% 9 to 30 us after the release at tt, with the start-up 0.45 to 4.1 us at
the five corners (``sim clampstart``, schematic blocks, extracted core); the wake deck's
start-up row went from 1.84 to 1.36 us at tt and from 1.87 to 1.35 us at ff_cold (``sim wake``).
Three failures on the way:

* The first form sank 1 uA from ISU through two NMOS switches driven by inverters (GO, KSB).
  The operating point with EN high at VIN 1.8 / VOUT 2.0 V (``sim clampstart tt``, the
  power-down case) failed: gmin and source stepping, then the transient op, 'timestep too
  small' in the npn XQF; the landed clamp's point converged. The PMOS form (source, CM and KS
  switches into VGC, no inverter after the comparator's one) converges directly at every corner.
* The deck's first form started from ``.ic`` values of VGC, ISU and GU. Where ngspice's operating
  point fell back on the transient op, the ``.ic`` values were dropped (VGC 1.62 V, the clamp on
  at t = 0 of a run asked to start from VGC = 0), and where it did not, an operating point with
  the loop off has the npn without base current (I1, and the replica's feed of DR with it, at
  zero), which failed at some corners and starts, with or without ``.nodeset`` on VP, DR and VC.
  The deck now starts from the operating point with EN high and pulls the loop's nodes to their
  off values over 20 ns, holds them to 3 us (the rest of the macro follows them off), then
  releases them.
* In a B source, ``{vdd-gu0}`` evaluated to vdd + gu0 after ``alterparam gu0`` (ngspice 45): the
  hold pulled ISU to 3.5 V at AVDD 3.0 V. The deck gives the value as a ``.param`` and the B
  sources use its name.
* The start-up's enable KS was slow to fall after a short power-down. Seen: with the stopped-clock
  detector in the ramp block, ``sim clampstart ss_cold`` gave short_pd_us 2.08 us at VOUT - VIN =
  0.2 V (1.64 us with the ramp block before the detector, a deck of the same run with that block
  swapped back), and ``sim wake ss_cold`` the start-up row 2.09 us. After EN, I1 overshoots to
  about five times its final value and then collapses to ~13 nA for ~0.5 us; KS, charged to AVDD
  by the overshoot, fell at ~0.5 V/us (the 30 nA sink against ~60 fF, most of it the one-finger
  copy's 12 um cascode and XSU1's gate), so the start-up stayed off and VGC rose on the loop's own
  current. Tried: the start-up source at two and three PB units (2.10 and 2.11 us: it was never
  switched on). Fixed: the copy three lower fingers (~0.6 I1) through a 2/1 um switch instead of a
  matched cascode, the sink 90 nA (1/40 um), XSU1 1/0.5 um: the same threshold of I1 (~0.15 uA),
  KS about five times faster; 1.62 us on the same deck (schematic blocks, extracted core), and
  ``sim wake ss_cold`` start-up 1.63 us,
  wake_peak_pct 99.39% (117.9% with the slow enable: the glitch at the release's clock edge 18%
  above a settled cycle's). A sink of 90 nA against the one-finger copy
  gave 1.24 us but moves the threshold to ~0.45 uA, where the start-up would act between
  VOUT - VIN of ~15 and ~100 mV.
* With that change, ``sim clampstart ff_cold`` stopped at 2.984 us of its fourth start (VGC held
  at 0.4 V, ISU and GU at AVDD - 0.5 V), 'timestep too small' with XQF named, every node quiet
  (DR 1.254 V, VP 0.467 V: the npn biased). Cause: the hold was a B source of time, whose release
  at 3 us is no breakpoint for ngspice; a 50 ns step ran into the 20 ns release and could not be
  cut back from the accepted point. Fixed: the hold's profile is a PWL source, whose corners are
  breakpoints; the same start then ran through (a deck of that run, to 3.2 us).

The operating point of the whole macro
--------------------------------------
Seen: the clean-clone CI of the merged start-up, output hold and stopped-clock detector: at ss_cold
the clampstart deck's point at VIN 1.0 / VOUT 3.3 V and the wake deck stopped at the operating
point ('Transient op failed, timestep too small', npn XQF named, every node NaN), and the servo
deck at tt and the transfer deck at ff_cold in some runs; each failed attempt cost ~2 minutes of
CPU. A power-up transient of the same deck (supplies ramped over 10 us) settles without trouble.
Cause: ngspice's Newton iteration, gmin and source stepping land on NaN from a zero start at
these points (an r3_cmc resistor of the ramp block warns of a voltage past its vmax first), and a
failed attempt leaves the transient op that follows with that state, so it cannot start either.
Which point fails changes with any device added anywhere: the ramp block with and without its
stopped-clock detector, with and without a ``.nodeset`` on the bias lines, failed at one of the
two clampstart points and passed at the other, in every combination. Tried: the transient op in
10 ns steps after the three methods (``optran 1 1 1 10n 10u 0``): the same failure; ``.nodeset``
of NB, PB, PCAS and ISU near their values: the full-scale point passed and the 0.2 V point failed.
Fixed: the operating point by the transient op alone, a 10 us power-up from zero in 10 ns steps
(``optran 0 0 0 10n 10u 0`` in signoff/empas.toml's [spice] init): both points at ss_cold (the
clampstart deck's netlist, schematic blocks with the extracted core) in
14 and 17 s of CPU. The transient decks settle in their own transient after it (ngspice's
transient op was already the fallback of the transfer and tran decks); the servo deck's AC
analysis is the one that reads the point itself: at the 0.2 V point the servo node X sat 67 uV
from Newton's value after 10 us, and ``sim servo tt`` gave a phase margin of 65.45 degrees
against 65.46 from Newton's point. The decks whose analysis is a DC sweep or reads the DC point
itself (model_fe, blk_lsclamp, blk_quad, and blk_ramp with them) set ngspice's own sequence
again in their control section (``optran 1 1 1 100n 10u 0``; after each ``reset``, which brings
back the init's): their circuits are blocks, where Newton converges.

Two consequences, met on the way:

* The model bench stopped in the first clean-clone CI with the init: model_fe's DC sweeps went to
  the transient op, which failed ('timestep too small' at node ibs), and no model figure was
  printed. Fixed by the deck's own ``optran`` line above.
* The servo deck cannot use Newton either: with ngspice's own sequence (set after each
  ``reset``), Newton failed at tt, ss_cold and ff_cold at some of its five points (``sim servo``,
  2 minutes of CPU each before the fallback), with a ``.nodeset`` of the bias lines too. It keeps
  the transient op, whose figures equal Newton's where both converge (above). The planted fault
  ``ota_rz_short`` (the OTA's nulling resistor at a tenth of its length) makes the loop unstable
  at ss_cold and ff_cold; the transient op then ends on the loop's swing, not on its (unstable)
  DC point, and at ss_cold the AC analysis there finds |T| = 0.002 at 1 Hz: the row gives no
  value at that corner, and the sign-off's fault check counts that as not caught
  (signoff/pending: empas:faults:ota_rz_short). With the fault the row reads 47.0 degrees at tt,
  15.8 at ss_hot, 23.7 at ff_hot and 25.6 at ff_cold (``sim servo`` on a patched copy).

The window's end from VREF, fourth attempt: end replica and duty-lock loop (withdrawn)
----------------------------------------------------------------------------------------
Built: the plan of architecture section 8, reviewed first (doc/design_review.rst, fourth round),
as two blocks that are kept in circuits/ but are not in the core:

* ``empas_vre``: a quarter of M12 (50/2 um) as a diode over two triode units on VG, fed by one
  clamp finger, so VRE is the ramp follower's gate at the ramp's end.
* ``empas_end``: a loop ramp (IL = Ir/2 into ~3 pF, reset by the main ramp's edge pulse whatever
  HOLD does) on VQ, which is a unity-gain buffer of VP with only gates on VP. A comparator
  compares VA with VRE. A charge pump with DN = Ir/2 while VA is above VRE and UP = Ir/8 always
  locks VA's crossing at 3/4 of the cycle. VGH, Ir's gate, is loaded from the pump's VU only
  during the edge pulse. The block also has bounds on Ir at 1/2 and 2 times the preset, and a
  preset (VGH at PB's density) before the first edge after EN + ~0.5 us and after a stopped
  clock.

On the way:

* The planned comparator, a mirror-loaded first stage, saturated below VRE and tripped 320 to
  380 ns after the slow crossing (0.07 mV/ns); the review measured this. Two diode-loaded
  stages, then a mirror stage and a common source at the mirror's balance, trip 58 to 74 ns
  after it at the five corners. Their delay is 66 to 78 ns over IBIAS 4 to 6 uA, in a deck of
  the comparator alone.
* The review measured a second npn follower for VQ with a 3.5 mV (1 sigma) Vbe mismatch. It was
  replaced by the buffer. The buffer carried IL and sat IL/gm, 12 to 16 mV, above VP. A copy of
  IL sunk at VQ took this to -1.8 mV (``sim pk tt``, the deck's waveforms).
* DN ran on until the comparator fell after the reset (~100 ns late). A latch set by the edge
  pulse now ends DN at the edge.
* With the end at VREF, the drawn output mirror (M = 13.75) gives 49 uA at full scale (tt). The
  end replica's feed was made 15/16 of a finger, so the window ends at 15/16 VREF and gives
  42.3 uA.

Measured with it (``sim pk CORNER``, schematic end loop, extracted quad, the loop settled in
three cycles), peak/I1 at full scale was 4.224 (tt), 4.220 (ss_cold), 4.214 (ff_hot), 4.115
(ss_hot) and 4.234 (ff_cold): -2.6 to +0.2% around tt, against +-16% without the loop. The quad
bench with its ramp ending at VRE gave S3's end 7.0 and 6.4 mV below VREF at 0.5 and 2.3 V
(15/16 VREF is -6.25 mV), with core_ramp_linearity 1.36% at tt.

Withdrawn: the macro with the two blocks did not simulate reliably.

* The DC operating point failed in ngspice's direct Newton, with NaN through the npn follower
  XQF. This happened in the transfer, tran, supply and pkvar decks, and in the wake deck's
  power-down point.
* Skipping the direct iteration (option ``noopiter``) solved the pk decks but not the wake,
  tran and supply decks.
* ``sim transfer ff_cold`` stopped at 6.0 us with a time step too small at the edge pulse PX.
* Bisecting the end block's devices found no single group that causes the failure.
  ``rshunt=1e10`` (10 GOhm on every node) made the transfer deck's point converge, but it puts a
  simulator leak on every node, which the power-down row would read. 10 GOhm on each of the end
  block's own 62 nodes, and on no other node, did not (a DC point of the transfer deck at tt). So
  the Newton trouble lies in the rest of the macro (the npn follower's VBIC is where the NaN
  starts), and the end block only moves the solver's path into it.

The ramp's swing stays Ir T / CR (signoff/pending: ramp_swing_vref). Next: a DC operating point
that does not depend on the solver's path, by fewer high-impedance nodes in the loop (the pump's
VU, the bounds and the latch) and a defined state for each of them with EN high and the clock
static. Then the corner, sample and wake runs that the review asks for (R30 to R41).

The window's end from VREF, fifth attempt: the end loop joined again (withdrawn)
-------------------------------------------------------------------------------
The fourth attempt's blocks were joined to the core once more, on a working copy (the clamp with
its I1E finger, the ramp with Ir's gate on VGH and PX exported, ``empas_vre`` and ``empas_end``
instantiated), and each failure met on the way was fixed at its cause. Runs: ``sim BENCH
CORNER`` of that copy (schematic blocks, extracted quad) and decks of its netlists.
``circuits/empas_vre.spice`` and ``circuits/empas_end.spice`` carry the fixes; the core does not
instantiate them.

* The DC operating point. Bisection with a 100 GOhm shunt on every node of some blocks and not
  of others found no small set: the point converged with the shunts on every block, and on
  every block but any one, and failed with them on the ramp and end blocks alone. It is the
  solver's path (direct Newton, gmin and source stepping, then the transient start, each ending
  in NaN through the npn XQF), not one floating node. ``rshunt=1e11`` among the spice options (a
  100 GOhm leak on every node, 36 pA at 3.6 V) made every deck's point converge; 1e12 and 1e13
  did not. The power-down row would read it: ``sim supply ff_hot`` 0.086 uA with the loop and
  the shunts, against 0.034 uA.
* A transient stall at ff_cold (``sim pk ff_cold``, 2.2 us, 15 ns after an edge, XQF named): 41
  nodes of the end block had no wire load, and PX none at the core's level. With 1 to 3 fF on
  each and 10 fF on PX the deck ran to its end (so did 5 ns steps or ``trtol=1``).
* A kink in the ramp at the comparator's trip (``sim transfer tt``: ramp_linearity 3.58% of peak
  against 2.85% without the loop). A deck of ``sim pk tt`` showed VGH stepping by -24 mV when DN
  switched on and creeping back over 200 ns after the edge: the DN source's stack of four PMOS
  on VGH swung its drain between AVDD and VU and took channel charge from the 0.2 pF on VGH.
  Fix: DN is steered, not switched; off, it flows into VPS (near VU) through a dump switch. VGH
  then moved by 0.6 mV over the cycle, and ramp_linearity at tt was 3.15%.
* The full scale. With the kink gone the main ramp ended 4.3 mV above VRE (43.5 uA at full scale,
  tt): CL's length went from 44 to 40.9 um and the end replica's feed from 15/16 to 0.9125 of a
  finger (40.8 uA, ``sim pk tt``).
* The clamp's start-up (``sim wake tt``, case c: startup 2.27 us against the 2 us row). The
  clamp's start-up injection XMST (above) held I1 near zero for ~0.6 us after the kick; without
  it, 1.95 us. It was left out; clamp_offstate stayed open (fixed since by the start-up below).
* The start-up again (``sim wake ff_cold``: 3.43 us, and 17% of slope error at 0.5 V). The end
  block's RC filters, 0.5 pF through 200 kOhm on NB and PB as in the ramp block, charged from the
  bias lines at wake-up and slowed PB, PCAS and the level shift: in a deck of the wake deck's
  case c, I1 was within 1% 0.4 us sooner with those two capacitors removed. Sharing the ramp
  block's filters put the comparator's trip on the pedestal driver's lines (a step in the ramp at
  the trip, tlin 3.71% in a deck at VOUT - VIN = 0.5 V). The loop's filters are now its own and
  light, 0.1 pF through 1 MOhm: startup 1.61 to 2.04 us over the corners (2.04 at ss_cold, case c).

With these, ``sim pk CORNER`` gave peak/I1 at full scale 4.083 (tt), 4.063 (ss_cold), 4.108
(ff_hot), 4.033 (ss_hot) and 4.077 (ff_cold), -1.2 to +0.6% around tt (-14.8 to +16.7% without
the loop), and ``sim pkvar tt`` (the first joined version, before the DN dump) moved it by 1.22%
at most over IBIAS 4 / 6 uA and VREF 95 / 105 mV (17.2 / 18.3% without). The quad bench gave S3's
end 9.5 and 8.3 mV below VREF at 0.5 and 2.3 V. A planted Ir pair at a quarter of its width
gave peak/I1 1.47: the loop's bounds stop it short of the four times that it needs.

Withdrawn, for three reasons:

* The wake row. After EN the loop starts from its preset (Ir at PB's density). The preset's
  error depends on the corner and on VOUT - VIN (the open-loop window is smaller at 0.5 V than
  at full scale by the followers' Vgs change), and the loop has the cycles from its start to the
  first judged one (the first ending after EN + 5 us). Started ~0.5 us after EN, the loop chased
  the core's own settling (VG overshoots while I1 starts: VRE - VP swept from 115 to 27 mV) and
  ``sim wake`` missed at ss_cold (4.23%), ss_hot (3.90%) and ff_cold (10.0%; 0.82% at tt, 1.37% at
  ff_hot) with CU 0.6 pF. Started ~2.5 us after EN, when the core has settled, it had two
  corrections from a preset that was -9 to -31% off at 0.5 V, and missed at tt (2.91%), ss_cold
  (3.24%), ff_hot (3.36%), ss_hot (9.67%) and ff_cold (13.8%). The first ramps' errors decayed by
  ~0.3 to 0.45 a cycle with an overshoot (VGH lags VU by its sample), as the review's F3 (R32)
  expected. The open-loop ramp meets the row at every corner (0.08 to 1.50%).
* ramp_linearity at tt: 3.31% (``sim transfer tt``, all fixes in) against 2.85% open-loop. The
  loop holds the window's end at ~0.91 VREF at every VOUT - VIN, where the open-loop window at
  0.5 V was ~6% smaller; the larger window and the reset's dip at the cycle's start (R23) take the
  0.5 V point past 3%.
* Simulation cost: a 9.3 us deck of the macro at VOUT - VIN = 0.5 V took 118 s of CPU with the
  loop and 44 s without (both with the shunts), and ``sim transfer tt`` ~16 min against ~8. The
  sign-off run would take ~480 CPU-minutes, four hours on a 2-core machine, against CI's 120
  minutes.

What follows from the three loops (the S3-against-X loop above, the fourth and this fifth): a
loop that starts from a fixed preset cannot bring the first judged cycle within 2% at every
corner, however its gain is set, because the preset's error (-31 to +27% over the corners and
VOUT - VIN) needs three or more corrections and the core's start-up takes the first two cycles.
Two directions follow. A loop whose first correction is exact: Ir scaled by the ratio of the
first ramp's crossing time to its target, measured in one cycle, instead of a charge-pump step
whose size follows the corner's gm. Or a swing from VREF without a loop's memory: Ir from a
switched-capacitor resistor of CR's MIM, so that the swing is a capacitor ratio times a
VREF-derived voltage; its averaging filter must then settle within two or three cycles of EN,
which a filter small enough for that leaves as ripple on Ir within the cycle. Either must still
meet the wake row; a slow trim cannot, since any trim larger than 2% after EN + 5 us is a slope
error the row reads.

Ramp linearity and slopes read with a fit weighted by the simulator's samples
-----------------------------------------------------------------------------
Seen: ``sim transfer ss_cold`` gave ramp linearity 2.24% of peak on the landed tree and 2.53%
with a change of the clamp's start-up that moved ISLOPE by at most 6 nA anywhere in the judged
cycle (VOUT - VIN = 0.5 V, peak 7.87 uA); the two cycles' slopes differed by 0.25%. Cause: the
slope and the ramp linearity (meas/cycle.tcl) took the least-squares line through the raw
transient samples. ngspice places them densely at every edge (the clock's falling edge at
mid-cycle, the reset) and sparsely elsewhere, so the line weighted whichever stretch the
timestep happened to crowd, and a change anywhere in the circuit moved the samples and the
figure by up to ~0.3 points. Fix: the line is the least-squares line of the signal in time
(``empas::fit::timeline``: the samples joined by straight segments, the squared error integrated
over the window, ends interpolated), as the quad bench's ``linearize`` already did. The same two
runs then read 2.36% and 2.29%. The figures move by up to ~0.4 points either way: on the data of
``sim transfer`` with the clamp's start-up, 2.55% at tt (2.78% before), 2.58% at ff_hot (2.21%),
3.13% at ff_cold (3.23%), schematic blocks with the extracted core.

Wake-up: the output held by the dump device XPK
-----------------------------------------------
The output held off while HOLD is high (then signoff/pending: wake_overshoot), first on a deck of the
wake bench at tt (extracted core, the new devices added to its netlist): XPOC's gate switched from
PCAS to AVDD while held, and XPK's drain DK switched to AVSS, so that XPK took PO's current.

Seen: ISLOPE was 0 while held, but after the release the 0.5 V core's output stayed at zero for
~110 ns, and its first ramp was 12.7% of its peak from a line (1.0% without the hold); PCAS jumped
+88 mV (+102 mV in the 2.3 V core) at the release and took ~100 ns to come back. PO sat 86 mV
lower while held (2.531 V against 2.617 V). Cause: DK, held at AVSS, has to charge back to PO
through XPK itself, which (body on its source, the lower threshold) keeps all of PO's current until
DK is up; PO, set by XPK at 1.16 I4 instead of XPOC at 0.91 I4, sat elsewhere; XPOC's gate swung
the 1.5 V from AVDD to PCAS and brought its charge to PCAS. Fix: a twin of XPOC to AVSS (XPH), its
gate on PCAS while held, so PO sits where it runs; XPOC's gate held on its own source PO, which
halves its swing (PCAS +56 / +68 mV at the release); the first ramp 0.8% from a line.

Wake-up: the release's charge on PCAS, drawn
--------------------------------------------
Seen: on the first drawing of the hold, with PG's strap beyond the row's twenty tracks (19 fF of
wiring on PG), PCAS jumped +89 / +114 mV at the release (0.5 / 2.3 V core, tt), +64 / +72 mV
20 ns later; PO +58 / +125 mV. Cause: PG's charge (its fall from PO to PCAS) grows with its
wiring; the 6 um switch XHG2, whose channel had offset most of it on the undrawn core, no longer
did. Fix: PG's and PH's straps below the row, next to PO (6 fF each); XHG2 back to 1 um, and a
dummy switch XHGD (4/0.5 um, source and drain on PCAS, gate HDL) that takes the charge back on
the same edge: PCAS within +3 / +6 mV 20 ns after the release, +25 / -36 mV for ~2 ns.

A compensation node first (PCX: held at AVSS, joined to PCAS at the release, with a 1.5/1 um PMOS
capacitor) was withdrawn: its NMOS switch sits in another row, so PCX ran to the spine and its
stubs beside HDL's over the track list (18 fF, 7 fF of it to HDL, which swings 3.3 V at the same
edge); PCAS went to -106 mV, and a node whose charge depends on such wiring is not a design.

Wake-up: HDA's bounce on ISLOPE at the clamp point
--------------------------------------------------
Seen: ``sim transfer tt`` on the hold's first drawing: the clamp row's figure ineg_pctfs 0.31% of
FS (0.0031% before), 0.43% at ff_cold (0.0046%): at each clock edge ISLOPE rang +0.08 / -0.14 uA
for ~1 ns at the clamp point. Cause: HDA, which also drives the ramp block's reset gate, bounces
~60 mV at each edge; XHG2 (then 6 um, gate HDA) passed it to PG (-10 mV), and XPOC's gate-drain
overlap to ISLOPE. Fix: the hold's switches take HDB (quiet) and HDL, its inverse made in the
quad (XHIP, XHIN); a clamp-point deck of the transfer bench at tt then gave ISLOPE within +0.5 /
-1.2 nA over the cycle, the level before the hold.

The start current against a new draw of the mismatch samples
------------------------------------------------------------
Seen: ``signoff run signoff/empas_quad.toml`` on the drawn output hold: SIGNOFF FAIL,
core_ramp_linearity_mismatch 3.28% of peak at ff_cold in sample 5 (the other nineteen 1.07 to
1.30%), where the output started at 1.5% of its peak (ioff_lo_pct; nominal 13.9%). Cause: the new
rows moved every device, so Magic numbered the extracted devices anew and each sample drew new
mismatch; this draw, 2.2 sigma low in the output mirror against the removal, starts the ramp with
XPOC nearly off, where the output lags and then catches up (the limit that the 0.91 I4 start was
sized against). The hold is not in it: on the schematic, whose draws kept their order, the ten
samples at ff_cold gave the same figures with and without the hold (ioff_lo_pct within 0.02,
tlin_lo_pct within 0.005 points), and the same draw with the former wiring of PO gave 3.21%. Fix:
XNO fifteen fingers instead of sixteen, a start current of 1.16 I4 (~15% of the peak): sample 5
at 5.7% and 1.68%, the row 1.03 to 1.68% over the twenty samples, SIGNOFF PASS. An extra 0.125 uA
into PO in that sample's deck (~2% of the peak) had already brought it to 2.3%.

Wake-up at VOUT - VIN = 0.2 V: the low-current chain after EN (fixed)
---------------------------------------------------------------------
Seen: with the wake row read at VOUT - VIN = 0.2 V (VIN 1.8 / VOUT 2.0) and EN 50 ns before a
rising CLK edge, on the whole macro (extracted core, the sequencer's RTL), the cycle from EN +
4.05 to 5.05 us was off its final slope by 71% (tt), 182% (ss_cold), 66% (ff_cold), 10% (ss_hot)
and 0.25% (ff_hot), and from EN to the end of the first judged cycle ISLOPE reached 114 to 260%
of the settled peak. The wake bench judged 0.5 and 2.3 V only; at 0.2 V it read I1, not the
slope. Cause: at 0.2 V I1 is ~0.9 uA, and the core's low-current nodes come up one after the
other after EN: the replica loop's DR (2 pF charged by 0.6 I1) and VP with it, then the I4
mirror's gate D4 (pulled down by I4, ~0.4 uA), then the removal's gate N4 (charged by the I4
copy). At tt N4 reached its operating point 4.9 us after EN, 1.85 us after HOLD's release, so
the first cycles ran with the removal missing or partial. Tried, on a one-core deck of the 0.2 V
case (schematic, sequencer co-simulated, EN 50 ns before an edge; error of the first judged cycle):

1. A PMOS copy of the ramp's bias into DR while HOLD is high: with nothing to stop it once VP
   arrived, DR ran past its operating point, and the first cycles were further off.
2. 2 uA more into DR, taken back by 3 uA at the replica's sink SR while held: VP sat 123 mV high
   at the release, +11%.
3. The followers' boost alone (more current through S3 and S4 while held): -3% at tt.
4. DR's boost alone, ended by a detector on VP: -6.2% at ss_cold.
5. Both, built: 0.54% (tt), 0.61% (ss_cold), 0.29% (ff_cold), 0.21% (ss_hot), 0.88% (ff_hot),
   the wake's peak at most 99.6% of the settled one.

Drawn, the followers' sinks first took NB, whose strap then ran along the follower row beside
HDL's (22 fF between them): at the release HDL's fall kicked NB, which also biases the front end,
and I1 rang by +-8% for ~30 ns; the start-up of case s (EN at 0.2 V) read 3.08 us (``sim wake
tt``), the ring being the last excursion beyond 2%. On NBW with 8/4 um sinks the ring was +-0.5%
(a deck of case s alone, tt, extracted), but the boost was too weak at ff_cold: case c's first
judged cycle 14% off (a deck of case c alone, extracted). Back on NB with HDL's strap three
tracks away (5 fF left) the ring was -5 / +2% and case s 3.06 us again. At the release the
switches' overlap, then between S3 or S4 and the sink, kicked S3: ISLOPE pulsed to 186% of the
settled peak at ss_cold, 0.2 V; with the switches at the sinks' feet 151 to 153% (115% with 20/4 um
sinks), but there the sinks' channels, on, hung their gates on S3 and S4 in operation and the
ramp started late (a settled cycle at 10% of its period: 0.004 uA against 0.38 uA). Built: the
sinks 20/4 um on NBW (twice its diode), the switches on S3 and S4, no NB in the row. The
clean-clone CI of 2026-12-24 (extracted core, sequencer co-simulated, EN 50 ns before an edge):
wake 0.49 to 0.77% at the five corners over 0.2, 0.5 and 2.3 V; wake_defined is still missed at
0.2 V (signoff/pending).

wake_defined at 0.2 V, third attempt: the output's hold released mid-cycle (not kept)
-------------------------------------------------------------------------------------
Seen: wake_peak_pct 100.03% (tt), 110.6% (ss_cold) and 100.72% (ff_cold) in the clean-clone CI of
2026-12-25, each at 0.2 V (case c): at ss_cold the release of the output's hold falls on the
rising CLK edge where HOLD falls and adds its pulse to that edge's glitch; at tt and ff_cold the
first released cycle ends a little high. Tried: the quad's hold input driven from a latch on the
clock (transparent while CKA is low, D = HDB), so the output is released at the first falling
CLK edge after HOLD falls, half a cycle into the first ramp, away from the edge. Decks of case c
alone (the CI's wake decks with that latch beside the level shifters, extracted core, sequencer
co-simulated): wake_peak_pct 253% (tt), 309% (ss_cold) and 297% (ff_cold), at the release, and
err_pct 9.2%, 9.2% and 5.7%: released while the output mirror carries the ramp's current, the
output's step disturbs it for more than a microsecond. Not kept: the release must stay inside
the reset, where the current is lowest; the next step is to release at the reset's end rather
than at the edge, with the first released cycle's excess (the edge glitch after it) taken with
the pending edge_glitch item.

Start-up after VOUT leaves the clamp, after a long stay there (fixed)
---------------------------------------------------------------------
Seen: VOUT stepping from 1.675 V to 2.3 V at VIN 1.8 V with EN high (whole macro, extracted core):
I1 within 2% after 2.20 us at ss_cold when VOUT had sat at the clamp point for 19.9 us before the
step, and 2.41 us from an operating point with EN high (tt 1.74 and 1.96 us), against 2 us; an
exit to VOUT - VIN = 0.2 V (VOUT 1.675 to 2.0 V) took 3.0 to 4.8 us. The wake bench stepped VOUT
2.9 us after EN, before the servo had rested. Cause: at the clamp point I1 is only the start-up
current, the servo runs on its floor and VG drifts down (0.36 V at ss_cold from the operating
point), the triode devices turn off and the servo's node X, fed by the clamp's output mirror,
rises to AVDD. On the exit X falls by ~3 V while the servo slews VG up, and through the drain
overlap of the mirror's output device XMCX it kicks the mirror's gates: I1 rises 4 to 5% above its
final value while VG overshoots. Fix: X held at ~1 V by a diode-connected NMOS XDX in the OTA
(off at VREF), so X has little to fall. First at 2/1 um, on a deck of case d alone (the
operating point with EN high, schematic): 1.90 to 0.79 us (tt) and 2.34 to 0.89 us (ss_cold). Its
~12 fF on X slowed the ramp's start: on a deck of the transfer bench's 0.5 V point at ff_cold
(extracted core) the ramp linearity went from 3.190% to 3.204% of the peak. At 0.5/0.5 um
(~2 fF): 3.190%, and case d on the extracted core 0.79 us (tt) and 0.89 us (ss_cold). The
same CI: startup 1.11 to 1.65 us at the five corners (case s the longest); the exit to 0.2 V
1.04 to 1.43 us (decks of that case alone).

Wake-up at ss_hot full scale over mismatch: the servo's slow settling (fixed)
-----------------------------------------------------------------------------
Seen: at ss_hot, VIN 1.0 / VOUT 3.3 V, EN 50 ns before a rising edge (whole macro, extracted
core, sequencer's RTL), the first judged cycle was 1.89% off its final slope with nominal devices
and 1.45 to 2.25% over six mismatch samples, three above 2%; ``sim wake ss_hot --samples 6 --at
fsonly=1`` (the row wake_fs_mismatch) gave 1.92 to 2.61%, four of six above. Cause: the servo
loop's crossover at full scale, ss_hot, was 86.6 kHz (``sim servo ss_hot``; a time constant of
~1.84 us, VG still 50 mV low at EN + 4 us), while the same OTA crossed over at 3.05 MHz at
ff_cold, 0.2 V, with 48.8 deg: the plant gain gm8/gds8 = VREF/(Vov - VREF) of the triode device
falls as I1 rises, and the pair's ~10 kOhm degeneration capped gm1 at high I1 to keep the fixed
nulling resistor's flat gain from crossing over near 20 MHz. Tried (crossover at ss_hot full scale
/ phase margin at ff_cold, 0.2 V): degeneration 5 kOhm, 112 kHz / 45.3 deg; a 40/1 um pair,
99 kHz / 44.5 deg; 5 kOhm with a second stage twice as wide, unstable at ss_cold (-1.9 deg);
5 kOhm with the floor halved, 112 kHz / 45.5 deg, and with a wider pair too, 134 kHz / 40.7 deg;
5 kOhm with the bias at 2.0 I1 and a quarter floor, 122 kHz / 43.4 deg, with a larger Cc 106 kHz /
46.6 deg; no degeneration with Rz 40 kOhm, 19 deg at ff_cold. Fix: a nulling resistor that tracks
the second stage, XMZ (an NMOS in triode at XMN3's Vgs, from a replica biased by a quarter of the
PBO current, ~3/gm2 at every I1, with 300 kOhm rhigh beside it for the clamp point), so the zero
follows the servo node's pole and the degeneration can go; the tail at 0.75 and the second stage
at 1.6 times the PBO current. ``sim servo`` (with XDX still at 2/1 um): 134.7 kHz at ss_hot full scale, phase margin 74.5
(tt), 64.7 (ss_cold), 76.7 (ff_hot), 83.8 (ss_hot) and 54.4 deg (ff_cold; 48.8 before); the row
wake_fs_mismatch 0.40% with nominal devices and 0.31 to 0.49% over the six samples. The planted
fault ota_rz_short now widens XMZ ten times (Rz ~0.3/gm2): 13.0 deg at tt.


The transient at the reset's end, with the core's capacitors in another order
-----------------------------------------------------------------------------
Seen: a clean-clone CI of the tree with the merged core netlist (2026-12-25) stopped ``sim transfer
ff_cold`` in its transient operating point ("Transient op failed, timestep too small; initial
timepoint: trouble with xdut.xramp.xqf"); the clean-clone CI of the same layout an hour before had
run it through. Magic had written the capacitors in another order, and ngspice's matrix, and with
it its numerics, follow the order. layout/merge_parallel.tcl now writes the instances and the
capacitors in one sorted order, so the same layout gives the same netlist. The clean-clone CI of
that tree then stopped the transfer bench's mismatch sample 7 at tt 53.2 us into its transient,
16 ns after a rising CLK edge, with the same message at XQF.
Cause: not the npn and not the order. At the last accepted point the edge delay was tripping (DL
1.44 V, XN 1.33 V, P 3.04 V and falling, RST still high). The npn's state was NaN: a PSP instance
had taken the log of a negative number (a run with floating-point traps on stopped in
psp103.osdi), and from then on every retry at a smaller step was NaN. Logging each PSP instance's
terminal voltages per Newton iterate (a preload library wrapping the model's eval, outside the
project) showed where the first iterate left the rails: RS1, the inner node of the NOR3 that makes
RSTN, at 5.8 to 87 V. XPR1, driven by P, sat on top of the stack; when the trip turned it on, its
channel charge went into RS1, which carried ~3 fF and was held by nothing while XPR1 was off.
Ngspice's step into the trip was ~0.7 ns after 1.4 ns steps along DL's slow ramp, and PSP has no
limiting, so the first iterate threw RS1 by tens of volts. The macro's deck of sample 7 showed the
same start (RS1 and RS2 at 5.8 and 6.9 V). A block deck (the ramp block with ideal bias, 40 cycles)
reproduces it under looser step control (mismatch seeds 1 to 8 at tt and at ff_cold): at reltol
1e-3 (gear) 7 of 8 runs stopped, 10 of 16 at 3e-3, every one at a trip and every one starting at
RS1.
Fix: the NOR3's stack reordered (ENB and HDA on top, P next to RSTN), so its inner nodes sit on
AVDD through two devices that are on in operation; and ~54 fF cap_cmim on P and on RSTN, so their
edges take ~2 ns. With the reorder alone 1 of 8 and 1 of 16 runs still stopped (first iterates of
5 to 6 V on PN and RSTN); with both, 0 of 80 runs over gear 1e-3, 3e-3 and 1e-2 and trap 1e-3 and
3e-3, and 0 of 32 (gear and trap 3e-3) with the devices in the block file's order; the macro's
deck of sample 7 ran through 53.4 us. Cost (blk_ramp tt, schematic): the reset
pulse 15.01 to 15.31 ns, vp_step_mv 26.4 to 27.5, the ramp block's AVDD current +0.36 uA.