CPU time
========

Measured on this project's machine (8 cores), on the committed circuits (schematic, every block
as transistors, estimated wire loads), with one ngspice thread a run.

Whole macro, one run
--------------------

``/usr/bin/time signoff sim signoff/empas.toml BENCH --corner tt`` (user CPU seconds; the
machine was running a CI run at the same time, which does not change the CPU seconds much but
makes the wall time meaningless):

======== ================== ============= ====================
bench    simulated time     CPU           CPU per simulated us
======== ================== ============= ====================
transfer 100 us             239 s         2.4 s/us
tran     100 us             255 s         2.6 s/us
======== ================== ============= ====================

The plan held at up to 2 s/us and the review's budget at up to 5 s/us: the macro runs at about
2.5 s/us, mostly in the reset edges (0.5 to 2 ns steps) and the npn13G2.

CI
--

``bash .ci/run`` on a clean clone, with an empty HOME: ``make test`` took 730 s of wall time
(the 151 measurement tests take ~12 s; ``signoff run signoff/empas.toml`` the rest). The sign-off
run before it, in the work tree, took 11 min 34 s of wall time and 77 min of CPU: the transfer
bench at three corners and ten mismatch samples (13 runs of 100 us), tran at three corners, wake
(four transients, 44 us) at three corners, servo and supply, and the planted fault's reruns of
the servo bench at three corners. On a 2-core machine the same run would take roughly 40 minutes.
