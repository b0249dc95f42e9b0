CPU time
========

Measured on this project's machine (8 cores), on the committed circuits (schematic, every block
as transistors, estimated wire loads), with one ngspice thread a run.

Whole macro, one run
--------------------

``/usr/bin/time signoff sim signoff/empas.toml BENCH --corner C --samples 0 -j 1`` on the
committed tree (2026-12-24, 8 cores, ``nproc`` = 8, up to eleven ngspice processes at once; user
CPU seconds; schematic blocks with the extracted core, its parallel fingers merged as below;
figures equal to the clean-clone CI's of 2026-12-24, on signoff's own extraction, within 0.03
points):

=========== ========== ================ ======= ======================================
bench       corner     simulated time   CPU     before (CI wall time, loaded machine)
=========== ========== ================ ======= ======================================
transfer    tt         100 us           524 s   939 s
transfer    ff_cold    100 us           554 s   1032 s
tran        ff_cold    100 us           591 s   1298 s
wake        ss_cold    4 processes      969 s   1798 s (two processes in turn)
clampstart  ss_cold    8 x 63 + 2 x 6 us 302 s  544 s
servo       tt         5 points         199 s   358 s
model       tt         3 decks, boost   168 s   385 s
stopclk     ff_cold    20.3 us          93 s    196 s
=========== ========== ================ ======= ======================================

Two changes made the difference:

* The drawn core's netlist. Magic extracts every finger of a shared-diffusion array as its own
  device, so signoff's extraction of the core has 296 MOS instances where the schematic has 105,
  and each is one PSP evaluation per Newton iteration. ``make layout`` now also extracts the
  flattened core with Magic as signoff does (``layout/extract_sim.tcl``) and merges each group of
  parallel fingers (the same model, gate, bulk, width, length and pair of source and drain) into
  one instance with ``m`` (``layout/merge_parallel.tcl``): 70 instances, the same 382
  capacitors (1202.5 fF), each net's junction areas and perimeters kept, ``pre_layout=0`` as on
  every extracted device, written in one sorted order (Magic's order changes from run to run,
  and ngspice's numerics with it: doc/failures.rst). ``signoff/empas.toml`` gives it to signoff as the cell's
  ``extracted`` netlist; signoff matches it against the schematic and compares its capacitance
  with its own extraction's. The kit's MOS subcircuits take ``m`` as PSP's ``mult`` and scale the
  mismatch by 1/sqrt(m w l), so a merged group draws the mismatch of its fingers' mean; the
  mismatch samples are new draws. A 6.2 us deck of the transfer bench at tt: the merged netlist
  21 s of transient analysis, the unmerged one from the same extraction 40 s, with ISLOPE equal
  to five digits (2129 circuit equations against 3711). Without ``pre_layout=0`` the kit's model
  adds the overlap and fringe capacitance that the extraction already holds, and ISLOPE ran 0.85%
  low.
* The wake bench's processes. Its three cores, each with its own co-simulated sequencer, and the
  clamp's start-up decks run as four ngspice processes side by side (``benches/wake.tcl``), where
  two cores in one transient shared one matrix and one time step, and the two processes ran one
  after the other: ``sim wake tt`` 342 s of wall time, 1182 s of CPU (unmerged netlist), with the
  same figures as the CI's to the printed digits.

Settings that were tried and not kept, on ``sim transfer ff_cold``'s deck (30 us) and ``sim tran
ff_cold``: ``reltol=1e-3`` (2.1 to 2.6 times faster) stopped with 'timestep too small' at XQF
12.2 us into the run with a 10 ns step limit, and passed with 20 or 50 ns; with ``vntol=1e-5`` it
passed at 10 ns and stopped at 50 ns; ``reltol=5e-4`` stopped at 1.5 us. ``method=trap`` (1.4 to
1.8 times faster) passed that deck and stopped ``sim tran ff_cold`` at 18.2 us, XQF named. Which
setting stalls moves from run to run, so every deck keeps ``method=gear reltol=1e-4``, which no
CI run has seen stall. With it, a 50 ns step limit passed that 30 us deck at ff_cold 1.55 times
faster, but the measurements read the ramp's end over the last 100 ns of a cycle and refuse a
window of fewer than ten samples (meas/cycle.tcl), so the decks keep the 10 ns limit.

CI
--

``bash .ci/run`` on a clean clone of the tree with the merged core netlist and the wake bench's
four processes (2026-12-25, shared/ beside it, an empty HOME, this machine's 8 cores, ``nproc`` =
8, nothing else running): ``make test`` 3534 s of wall time (58.9 min), rc 0, ``ci: 272 passed, 0
failed``; spec group 2574 s, faults 501 s, ``signoff/empas_quad.toml`` about 7 minutes (its spec
group 397 s); SIGNOFF OPEN for ``signoff/empas.toml`` (only wake_defined fails, on the pending
list; the three faults caught) and SIGNOFF PASS for ``signoff/empas_quad.toml``. Every row's
figure equals the run before's within 0.03 points, but for the mismatch samples, which are new
draws. The runs' wall times in the spec group add up to about 19,900 s (transfer 10,352 s over
fifteen runs, wake 3,101 s over eleven runs of up to four processes each, tran 2,742, clampstart
1,347, servo 862, model 697, stopclk 442, supply 356), against about 43,700 s in the CI before.

That is within CI's 120 minutes on 8 cores, and four times the 15 minutes aimed for. On a 2-core
machine the same work would take about four hours: not met. The transfer bench is half of it:
100 us of the whole macro at five corners and ten samples (about 10 minutes of wall time a run on
a loaded machine), where each of its fourteen grid points needs about three cycles of servo
settling after its step. Runs of each point from its own operating point (the second cycle after
the release measured, the third checking it) gave the same slopes to 0.01% in a deck at tt
(schematic blocks, merged extracted core, full scale and 0.5 V), but
the transient operating point (~11 s) and the three cycles cost ~29 s a point, about 440 s a run
against ~520 s: not kept. The hundred-cycle tran deck is the specification's check.

A clean-clone CI of the tree that writes that netlist in one sorted order (2026-12-25, 8 cores)
ended its spec group in ERROR: the transfer bench's mismatch sample 7 stopped at the reset's end
(doc/failures.rst, "The transient at the reset's end"). With the ramp block's NOR3 reordered and
the caps on P and RSTN, ``bash .ci/run`` on a clean clone of the committed tree (2026-12-25,
shared/ beside it, an empty HOME, 8 cores, ``nproc`` = 8; a single-process ngspice deck and a
block bench ran beside it for its first minutes): ``make test`` 4705 s of wall time (78.4 min),
rc 0, ``ci: 273 passed, 0 failed``; spec group 3276 s, faults 800 s; SIGNOFF OPEN for
``signoff/empas.toml`` (only wake_defined fails, on the pending list; the three faults caught)
and SIGNOFF PASS for ``signoff/empas_quad.toml``. The runs' wall times in the spec group add up
to about 25,200 s (transfer 11,309 s over fifteen runs, tran 4,135, wake 3,874, clampstart 2,051,
servo 1,337, model 1,265, stopclk 654, supply 422), against about 23,700 s in the stopped CI
before; the ramp block's deck alone takes the same CPU with the new caps as without (86 s for
40 us at tt), so the difference is the load of the shared machine. Within CI's 120 minutes on
8 cores; not within the 15 minutes aimed for, and on a 2-core machine about five hours.

The records below are of the tree before, with signoff's own extraction of the core (296 devices)
and the wake bench's cores in one or two processes.

``make test`` in the working tree (the sign-off run whose figures the README and the datasheet
give), 2026-12-22, on this machine's 8 cores (``nproc`` = 8), with the model bench, the wake
bench's co-simulated sequencer and the fourth fault: 1812 s of wall time (30.2 min) and 190 min
of user CPU (``time make test``). ``signoff run signoff/empas.toml``: spec group 1369 s, faults
276 s (the model bench's five reruns for ramp_ir_narrow, the servo's for ota_rz_short, the
sequencer's bench); ``signoff run signoff/empas_quad.toml`` ~3 min (25 quad bench runs 152 s).
The added benches cost, per corner: the model bench ~95 s of CPU (the core's 18 us ~64 s, the
macro's 6 us ~25 s, the boost loop in Icarus ~4 s), and the wake bench 274 to 350 s against
182 s before (its cases a and b now run as two cores in one co-simulated transient).

``bash .ci/run`` on a clean clone of the same tree (shared/ beside it, an empty HOME, 8 cores):
``make test`` 1808 s, ``ci: 221 passed, 0 failed``, the same figures as the run above (every row
and sample equal in values.csv); spec group 1341 s, faults 302 s. The two configurations run side
by side instead (a clean-clone CI of that change) took 1817 s: the quad's 25 runs then share the
cores with the macro's spec group (1532 s) rather than filling its faults' idle ones, so the
change was not kept. A third clean-clone CI, after the model bench's parameters moved to
defparams (the same figures again), took 1979 s (spec group 1492 s, faults 313 s) on the same
machine with nothing else running: runs of the same tree vary by about 10%.

``bash .ci/run`` on a clean clone of the tree with the peak/I1 figures (2026-12-23, shared/
beside it, an empty HOME, 8 cores, ``nproc`` = 8): ``make test`` 1810 s of wall time, 187.5 min of
user CPU, ``ci: 223 passed, 0 failed``; spec group 1353 s, faults 302 s. The tran deck's bench
copy of R0 (for I1) adds nothing measurable; the pk and pkvar decks have no row and do not run
in CI. A second clean-clone CI of the next commit (the R0 copy moved into benches/r0_copy.inc,
docs) gave the same figures in every row and sample: ``make test`` 1890 s (spec group 1426 s,
faults 288 s), ``ci: 223 passed, 0 failed``, and ``make`` 355 s, rc 0.

A tran deck cut from 100 to 45 us (one step to full scale, the same last five full-scale cycles
judged, every figure equal to its printed digits) took ``make test`` to 1633 s (27.2 min) in a
clean-clone ``bash .ci/run`` of 2026-12-23 (spec group 1187 s, faults 284 s, ``ci: 223 passed,
0 failed``). It was not kept: the specification's check is a hundred-cycle transient with VIN and
VOUT steps, as the locked row says.

The tree with the hundred-cycle deck again and the fifth attempt's blocks kept outside the core
(the same benches and circuits of the core as the runs above), ``bash .ci/run`` on a clean clone
(2026-12-23, shared/ beside it, an empty HOME, 8 cores, ``nproc`` = 8): ``make test`` 1730 s of
wall time (28.8 min), ``ci: 223 passed, 0 failed``, the same figures in every row and sample;
spec group 1306 s, faults 268 s. ``make`` on a fresh clean clone of it: 329 s, rc 0, its table
of 14 rows all met at tt.

The 1730 to 1890 s above are about twice the 15 minutes aimed for ``make test`` on 8 cores, and on a
2-core machine the same 190 CPU-minutes would take about 1.6 hours of CI's 2. Most of it is the
transfer bench (100 us of the whole macro at five corners and ten samples, ~8 min of CPU each on
the extracted core) and the tran bench (100 us, five corners). Not yet reduced: the settling that R10 needs is
the way (each transfer point's hold).

Before: ``bash .ci/run`` on a clean clone with the drawn core took 1510 s of ``make test`` (spec
group 1292 s); before the core was drawn, 696 s; the first cut's CI, with three corners, 730 s.
The macro's benches simulate the extracted core: 275 devices where the schematic has about 110
(Magic extracts every finger of a shared-diffusion array as its own device) and ~300 capacitors,
which took the spec group from 744 s (schematic) to 1292 s.

The tree with the clamp's start-up, the output hold and the stopped-clock detector, the operating
point by the transient op alone (``bash .ci/run`` on a clean clone, 2026-12-23, shared/ beside it,
an empty HOME, 8 cores, ``nproc`` = 8): ``make test`` 48.1 min of wall time, 299.6 min of user
CPU; spec group 2073 s, faults 478 s. That run's model bench stopped (its DC sweeps on the
transient op, doc/failures.rst), so its five model runs (~150 s of CPU each) are missing from
those figures. The 1730 s before grew from the new decks (clampstart 214 to 252 s a corner,
stopclk 70 to 80 s), the wake bench's second wake and the detector's devices (wake 549 to 653 s a
corner, tran 483 to 563 s, transfer 443 to 538 s a run over fifteen runs), the operating points
(the transient op takes ~13 s of CPU, against ~5 s for Newton where it converges; clampstart has
ten), and the sign-off run before this one lost ~2 minutes of CPU at each failed Newton attempt.
The wake bench's co-simulated run costs ~10.5 s of CPU per simulated microsecond of each of its
two cores (530 s of its 644 s at tt), against ~4 to 6 s for one core alone: the two cores share
one matrix and one time step.

The next commit (the model bench's front end on Newton again, the servo fault pending; the same
decks otherwise), ``bash .ci/run`` on a clean clone (2026-12-24, shared/ beside it, an empty
HOME, 8 cores, ``nproc`` = 8): ``make test`` 2498 s of wall time (41.6 min), 285.2 min of user
CPU, ``ci: 261 passed, 0 failed``; spec group 1904 s, faults 407 s, the drawn core's
configuration ~3 min; SIGNOFF OPEN (ramp linearity at ff_cold; the servo fault at ss_cold) and
SIGNOFF PASS. Every row's figure equals the run before's where both have it.

It is above the 30 minutes aimed for. Two cheaper settings were tried on the transient decks and
not kept: ``reltol=1e-3`` (43% less CPU in a 14 us deck of the transfer bench, slopes within
0.015% and ramp linearity within 0.03 points of 1e-4) stopped ``sim transfer ff_cold`` at
14.2 us, 'timestep too small' in XQF; ``trtol=20`` (17% less, figures within 0.007%) stopped
``sim transfer``, ``sim tran`` and ``sim stopclk`` at ff_cold, each ~15 ns after a clock edge, as
the plan's note on the VBIC npn at -40 C says it would (doc/notes/ramp.rst, "The npn at -40 C").
The transient op's step (10, 20, 50 or 100 ns over 10 us) changes its ~13 s little, and 5 us
leaves the servo node 86 mV from its point at the 0.2 V point. What is left: each transfer
point's settling, the wake bench's two-core run, and the transient decks' edges (about 290 of the
~390 time points of a cycle fall within 40 ns of the two clock edges, ``sim transfer ss_cold``).
A deck of that run (schematic blocks, extracted core) with every node saved over one cycle (2.2 to 3.2 us), each time step charged
to the node with the largest second difference against its tolerance: of ~390 steps, 206 fall
within 60 ns of the rising edge, spread over the reset logic's nodes (RSTD 21, RSTN 19, RST 15,
RSTB 13, XM 12, PN 12, P 11, XN 11, ...), 93 at the falling edge (CKA, the edge delay's XCXN, the
clock shifter's nodes), and 88 on the ramp, where the 10 ns step limit sets most of them. No one
device sets the count: the timer's reset switch XRT1 at a quarter of its width changed it by 2%.

The main job
------------

``make`` on a clean clone of the committed tree (2026-12-25, 8 cores, ``nproc`` = 8; three
single-process decks ran beside it for its last minutes): 538 s of wall time, rc 0, a table of 15
rows at tt, each met but wake_defined, which stands as missed (100.03%) and is on the pending
list. The transfer and tran benches (100 us each) set the wall time; the tree before, with the
merged core netlist and the wake bench's four processes, took 620 s. The records below are of
older trees.

``make`` on a clean clone (2026-12-22, 8 cores): the layout, the sequencer for the wake bench and
the servo bench's generated core first, then the six benches of the locked rows at tt side by
side (transfer, tran, servo, wake, supply, model; no mismatch samples): 344 s of wall time, 19 min
of user CPU, ending with one table of 14 rows, every one met at tt.

The same on a clean clone of the tree with the peak/I1 figures (2026-12-23, 8 cores): 371 s of wall
time, 20 min of user CPU, rc 0, the same 14 rows met at tt.

The same on a clean clone of the tree with the fifth attempt's record (2026-12-23, 8 cores): 329 s
of wall time, rc 0, the same 14 rows met at tt.

The same on a clean clone of the tree with the clamp's start-up, the output hold and the
stopped-clock detector (2026-12-24, 8 cores, ``nproc`` = 8): 536 s of wall time, 29.2 min of user
CPU, rc 0, a table of 15 rows (the wake deck now also prints wake_defined), every one met at tt;
the wake bench's two-core run sets the wall time.

The end loop's cost
-------------------

The fifth attempt at the window's end (doc/failures.rst), not in the core: a 9.3 us deck of the
macro at VOUT - VIN = 0.5 V took 118 s of CPU with the end loop joined and 44 s without (one
ngspice thread each, both with a 100 GOhm shunt on every node, 8 cores, ``nproc`` = 8), and
``sim transfer tt`` about 16 minutes against about 8. The sign-off run of that tree would have
taken about 2.5 times its 190 CPU-minutes: four hours on a 2-core machine, past CI's 120 minutes.


The wake bench with the third core
----------------------------------

A third core (VOUT - VIN = 0.2 V) in the wake bench's co-simulated transient took that transient
past signoff's 30 minutes at every corner (``sim wake``, 2026-12-24, 8 cores shared with other
runs): the core alone takes ~290 s of CPU for 17.25 us (tt), core B alone ~180 s (ss_hot). It
runs instead as a second process (``benches/wake_c.sp``, the command bench ``benches/wake.tcl``,
``minutes = 60``). In the clean-clone CI of 2026-12-24 (``bash .ci/run``, shared/ beside it, an
empty HOME, 8 cores, ``nproc`` = 8, a ``make`` on another clean clone sharing the cores for its
first 55 minutes): wake.sp 1120 to 1560 s and wake_c.sp 415 to 680 s of wall time a corner. That
CI ended with ``ci: 261 passed, 0 failed``, rc 0, SIGNOFF OPEN for ``signoff/empas.toml`` (only
wake_defined fails, on the pending list; the three faults caught) and SIGNOFF PASS for
``signoff/empas_quad.toml``; ``make test`` 7234 s of wall time (the first ~55 minutes shared with
the ``make`` below). That is at the 120 minutes CI has, and more than four times the 15 minutes
aimed for on 8 cores: the wake bench (two processes a corner, ~30 minutes) and the transfer
bench set it. Not yet reduced.
``make`` on a clean clone of the same commit built the layout, the
sequencer and the servo core and started the six benches; it was stopped by hand after 20
minutes to leave the cores to the CI, so its time is not recorded either.
