Wake-up sequencer in the wake bench
===================================

The wake row (``wake.err_pct``) is judged with the sequencer ``rtl/empas_seq.sv`` co-simulated by
ngspice's ``d_cosim`` (``simulation="ivlng"``, Icarus) on the macro's transistors. ``make rtl``
compiles ``benches/wake_seq.sv`` with the sequencer (``iverilog -g2012 -s wake_seq``) into
``build/rtl/wake_seq.vvp``, which ``benches/wake.sp`` loads as ``$ROOT/build/rtl/wake_seq.vvp``;
``make signoff`` depends on it, and ``signoff sim`` stops at once with "there is no file" where
it was not built.

What co-simulation gave on stand-alone decks
--------------------------------------------

Decks with the sequencer alone (CLK and EN as in benches/wake.sp; ngspice 45, Icarus 13, no
macro):

* Bridges: ``adc_bridge`` on [clk en] at DVDD/2 (in_low = in_high = 0.9 V), rise/fall delay
  0.1 ns; ``d_cosim`` delay 1 ns; ``dac_bridge`` to 0 / DVDD with 2 ns edges. With EN at 3.4 us,
  HOLD crosses DVDD/2 falling at 7.2035 us: the fourth rising CLK edge after EN (7.2 us) plus
  3.5 ns, as the RTL gives with N_HOLD = 2 ((2 + N_HOLD)-th edge).
* The co-simulator sets its inputs to 0 before any process waits on them, so ``negedge en``
  never fires at t = 0: with the sequencer's ports wired straight to the bridge, the registers
  are not reset until the first rising CLK edge (HOLD low from 0 to 0.2 us, then high), and with
  EN high before that edge they are never reset (HOLD X, low, until the third edge).
* A run holds one Icarus simulation only. After ``reset`` (or a second ``tran`` without it),
  ``d_cosim`` finds no ports ("mismatched XSPICE/co-simulator input counts: 2/0") and ngspice
  hangs: libvvp keeps its state once loaded (GNU unique symbols: it is never unloaded), and a
  renamed copy passed in ``lib_args`` aborts (``codespace_init``: its symbols bind to the first
  copy's). A run that loads no ``d_cosim`` after it is fine: ``.if`` on a parameter, then
  ``alterparam`` and ``reset``.
* The bridge's output is low at the operating point whatever the sequencer does: Icarus runs
  from t = 0 of the transient, and its first output event comes after ``d_cosim``'s delay.

How the bench co-simulates
--------------------------

``benches/wake.sp`` makes three runs. The first is cases a and b in one transient of 18 us: two
macro cores, XDUTA at VOUT - VIN = 0.5 V (VIN 1.8 / VOUT 2.3) and XDUTB at 2.3 V (VIN 1.0 /
VOUT 3.3), each with the bench of ``benches/empas_tb.inc`` around it, on the same CLK and EN
sources (EN at a seeded phase, 3.05 to 3.95 us). Their HOLDs come from two copies of the
sequencer in one Icarus module, ``benches/wake_seq.sv``: one input vector [clk en], one output
vector [hold_a hold_b] (the deck's first net is the vector's top bit). The wrapper copies its
input vector in an ``always_comb``, which runs once at t = 0 and turns EN's low level into a
``negedge en`` there: both sequencers reset at t = 0 and HOLD is high from 1.5 ns (the bridges'
delays; the operating point has it low, with the macro powered down by EN) until the counted
edge. Bridges: ``adc_bridge`` at DVDD/2 with 0.1 ns delays, ``d_cosim`` delay 0.5 ns,
``dac_bridge`` to 0 / DVDD with 2 ns edges, into the 50 Ohm of each HOLD pin. The deck writes
``wake_slope_a.dat`` and ``wake_slope_b.dat`` (time islope clk en hold).

Then ``alterparam cosim = 0`` and ``reset``: cases c and d run XDUTA alone (no ``d_cosim``, no
XDUTB), with HOLD from a DVDD-level source: in c it falls 50 ns after the fourth rising CLK edge
after EN, as the sequencer's; in d (EN high from 0.1 us, before any CLK edge) at 0.21 us. They
judge the clamp's start-up (``startup_us``), which HOLD does not reach: c gives the same
start-up as when its HOLD fell two cycles sooner.

``meas/post_wake.tcl`` prints, besides err_pct and startup_us:

* ``release_us``: EN rising to HOLD falling through its midpoint (the later of the two files),
  and ``release_edge``, the rising CLK edge after EN, counted from 1, at or before which HOLD
  falls. A slope file whose HOLD never moves, is low when EN rises, or never falls after it,
  fails.
* ``wake_peak_pct``: the largest ISLOPE from EN rising to the end of the first judged cycle, in %
  of the settled peak (the ramp end of the last whole cycle), the worse of the two operating
  points. No row judges it yet.

Figures
-------

``signoff sim signoff/empas.toml wake --corner CORNER --out build/signoff/wake_CORNER``, one
corner a run, at most two at once, on the tree of 2026-12-22: the extracted core (``empas_quad``
drawn, the other blocks schematic), the sequencer co-simulated. EN rises at 3.658 us at every
corner (the seed's phase).

======== ======= ========== ========== ============ ====================== ====================
corner   err_pct startup_us release_us release_edge wake_peak_pct 0.5 V    wake_peak_pct 2.3 V
======== ======= ========== ========== ============ ====================== ====================
tt       0.096   1.836      3.544      4            155.8 (at 5.41 us)     206.4 (at 4.69 us)
ss_cold  0.146   1.467      3.544      4            199.2 (at 4.21 us)     162.5 (at 4.89 us)
ff_hot   0.408   1.728      3.544      4            144.6 (at 4.12 us)     163.7 (at 4.45 us)
ss_hot   1.499   1.232      3.545      4            159.8 (at 5.13 us)     188.8 (at 4.63 us)
ff_cold  0.074   1.869      3.544      4            162.5 (at 5.21 us)     193.3 (at 4.66 us)
======== ======= ========== ========== ============ ====================== ====================

err_pct is the worse of the two operating points (2.3 V at ff_hot and ss_hot, 0.5 V at the
others); startup_us is unchanged from the bench-driven HOLD. With the bench's HOLD falling at the
second edge after EN, the wake figures were 0.02, 0.05, 0.38, 1.37 and 0.24%. The sequencer
releases two cycles later, so the first judged cycle (the first that ends after EN + 5 us) is
now the second ramp cycle after the release, where it was the fourth: err_pct rose at tt,
ss_cold, ff_hot and ss_hot and fell at ff_cold.

Waveforms (every corner): HOLD falls 2.6 to 2.7 ns after the fourth rising CLK edge after EN
(7.2 us) at the midpoint, and the ramp starts at that edge in both cores. The wake peak is not
a ramp: it comes while HOLD still holds the ramp in reset, 0.5 to 1.8 us after EN, as the clamp
and the servo start (ISLOPE up to 85 uA at 2.3 V, tt, against a settled peak of 42 uA). In the
0.5 V core the held ISLOPE is still falling when the ramp starts at tt, ss_cold and ff_cold
(from 6.25 to 7.15 us: 2.2 to 1.1 uA at tt, 9.5 to 5.2 uA at ss_cold, 3.0 to 1.1 uA at
ff_cold). The first ramp cycle, which starts from that level, is never judged: the release comes
3 to 4 us after EN, so the first cycle that ends after EN + 5 us is the second after it.

CPU (``/usr/bin/time``, user seconds, one wake run at tt): 182 s with four runs of one core and
the bench's HOLD; 274 and 285 s (two runs) with the co-simulated pair and c and d. The pair's
transient has 10217 time points of two cores, where a and b took 6009 and 6097 of one. The other
corners took 282 to 350 s, two at once.
