Wake-up sequencer
=================

How it works
------------
``rtl/empas_seq.sv`` holds the ramp in reset (HOLD high) while the macro wakes. EN is its only
reset, asynchronous and active low: while EN is low every register is cleared and HOLD is high,
from the moment EN falls, with no CLK edge. When EN rises, a two-stage synchroniser brings it
into the CLK domain; its output enables a count of N_HOLD (2 as built) further rising edges, and
HOLD, a register, falls with the last of them. The release of EN needs no recovery timing: at
that edge the first stage's D is 1 (the second stage resolves a metastable first stage), and
every other register's D equals its reset value.

Timing from EN to HOLD
----------------------
HOLD falls at the (2 + N_HOLD)-th rising CLK edge after EN rises, the fourth as built: 3 to 4 us
after EN at 1 MHz, depending on EN's phase. An EN that rises within a register's aperture of an
edge may be counted from that edge or the next (a cycle's uncertainty, never an early release).
A drop of EN at any time, however short, raises HOLD at once and starts the count over.

EN is the only reset: it must be low while DVDD comes up. With EN high from power-up the
registers start at random (in Icarus, unknown), and HOLD may fall at once or after up to four
edges; the datasheet states the requirement (doc/failures.rst, "The sequencer with EN high at
power-up").

In the macro's wake bench the sequencer is co-simulated with the transistors: two copies in
``benches/wake_seq.sv`` (one for each of its two macro cores) under ngspice's d_cosim (doc/notes/wake.rst). N_HOLD
stays 2: with the release at the fourth edge, the wake row holds at every corner (worst 1.50% at
ss_hot against 2%).

Bench
-----
``benches/seq.sh`` (``make seq``; bench ``seq``) runs ``benches/seq_tb.sv`` in Icarus around the
sequencer and the real-number model, at N_HOLD = 2 and 3. EN rises at seven phases (a quarter
cycle, at the falling edge, 1 ns and 100 ps before and after a rising edge) and falls after the
release and before each edge of the count (and for 300 ps and 50 ns). It checks HOLD 1 ps after
each EN fall, after every rising edge against the count, and that HOLD moves at no other time;
ISLOPE is 0 with EN low, A0 I1 while HOLD is high, and rises through each cycle after the
release. The reset test samples HOLD at every CLK edge and 1 ps to 499 ns after EN goes low at
start-up. The planted fault ``tests/faults/seq_early_release.patch`` (the count enabled by the
first stage) gives failures = 33.

Flow
----
``flow/run.sh`` (``make flow``; bench ``flow``) runs the stock ORFS flow on ``flow/config.mk``
into ``build/flow``: Yosys with read_slang, CORNERS = slow fast with HOLD_SLACK_MARGIN = 0.1 ns,
a 75 x 75 um core in a 110 um die (the smallest that takes the platform's TopMetal1 straps),
CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100, tracks at 0.48 / 0.42 um on Metal1 to Metal5,
layer adjustment 0.3, filler cells without decaps. ``flow/constraint.sdc``: 1000 ns on clk,
0.1 ns uncertainty, en a false path (above), hold with a 200 ns output delay. Then OpenSTA on
the routed design, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty each in its own
OpenROAD process, OpenRCX parasitics, propagated clock, derate 0.95 early / 1.05 late.

Figures (``signoff sim signoff/empas.toml seq|flow --corner tt --samples 0``, branch ``logic``,
commit 3c0aa3d): failures = 0, x_outputs = 0; violations = 0 (routing DRC 0, antenna nets 0);
slack_ns = 0.0814, the fast corner's hold (slow: setup 799.15 ns, hold 0.33 ns; fast: setup
799.58 ns). The design has 22 cells besides fill, five of them registers.
