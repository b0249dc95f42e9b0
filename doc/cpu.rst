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

``bash .ci/run`` on a clean clone (with shared/ beside it and an empty HOME), on the tree of
2026-12-22: ``make test`` took 696 s of wall time on 8 cores (the 157 measurement tests take
~12 s; ``signoff run signoff/empas.toml`` ~12.5 min, its spec group 744 s in the run before;
``signoff run signoff/empas_quad.toml`` seconds, since the drawn core had no layout and no bench
yet). The spec group of signoff/empas.toml now has five corners: the transfer bench at five
corners and ten mismatch samples (15 runs of 100 us), tran at five corners, wake (four
transients, 44 us) at five, servo and supply, and the planted fault's reruns of the servo bench
at five corners. That is within the plan's 30 minutes on 8 cores; on a 2-core machine the same
run would take roughly an hour. The quad bench of signoff/empas_quad.toml now runs 25 times
there (five corners, ten mismatch samples at tt and ff_cold), ~16 s a run on one thread
(``signoff sim signoff/empas_quad.toml quad --corner tt``).

The first cut's CI, with three corners, took 730 s of ``make test`` on a clean clone. Why five
corners did not take longer was not looked into (the two runs had other loads on the machine).
