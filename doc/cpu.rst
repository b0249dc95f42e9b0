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
2026-12-22 with the drawn core: ``make test`` took 1510 s of wall time on 8 cores (the 157
measurement tests ~12 s; ``make layout`` ~2 s; ``signoff run signoff/empas.toml`` ~22 min, its
spec group 1292 s and the planted fault's reruns of the servo bench 46 s; ``signoff run
signoff/empas_quad.toml`` ~3 min, its 25 quad bench runs 152 s, DRC 7 s, LVS 2 s). The macro's
benches now simulate the extracted core: 275 devices where the schematic has about 110 (Magic
extracts every finger of a shared-diffusion array as its own device) and ~300 capacitors, which
took the spec group from 744 s (schematic) to 1292 s. That is within the plan's 30 minutes on 8
cores, with ~5 minutes to spare; on a 2-core machine the same run would take about 1.5 hours.

Before the core was drawn, ``make test`` took 696 s on a clean clone (spec group 744 s in the run
before), with ``signoff run signoff/empas_quad.toml`` taking seconds.

The first cut's CI, with three corners, took 730 s of ``make test`` on a clean clone. Why five
corners did not take longer was not looked into (the two runs had other loads on the machine).
