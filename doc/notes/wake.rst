Wake-up sequencer in the wake bench
===================================

The wake row (``wake.err_pct``) is judged with the sequencer ``rtl/empas_seq.sv`` co-simulated by
ngspice's ``d_cosim`` (``simulation="ivlng"``, Icarus) on the macro's transistors. ``make rtl``
compiles ``benches/wake_seq.sv`` with the sequencer (``iverilog -g2012 -s wake_seq``) into
``build/rtl/wake_seq.vvp``, which ``benches/wake.sp`` loads as ``$ROOT/build/rtl/wake_seq.vvp``;
``make signoff`` depends on it, and the bench (``benches/wake.tcl``) stops at once with "there is
no file" where it was not built.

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

The wake bench is a command bench, ``benches/wake.tcl``: it writes its decks into the run folder
behind the header and netlist that signoff gives (meas/runspice.tcl, as the model bench does),
runs each in its own ngspice process, and then meas/post_wake.tcl on the files they wrote.

``benches/wake.tcl`` runs four ngspice processes side by side. Three are ``benches/wake.sp``,
one macro core each with the bench of ``benches/empas_tb.inc`` around it: case a at VOUT - VIN =
0.5 V (VIN 1.8 / VOUT 2.3), b at 2.3 V (VIN 1.0 / VOUT 3.3) and c at 0.2 V (VIN 1.8 / VOUT 2.0,
the lowest I1), chosen by ``.param wcase``, each 25.25 us with two wakes. EN rises at 3.15 us,
50 ns before a rising CLK edge, after a power-down operating point (the first wake, after a long
power-down): the worst phase, since the sequencer then releases HOLD 3.05 us after EN (the fourth
rising edge, 6.2 us) and leaves two cycles of settling before the first judged one (the cycle
ending at 8.2 us). EN falls at 17.25 us, just after the edge that ends the last cycle the first
wake is judged on (17.2 us), and rises again at 17.55 us, mid-cycle: a 300 ns power-down, in
which the bias lines are pulled to their off rails but the slow nodes (the replica loop's DR, the
ramp's capacitors, the bias filters, the clamp) keep most of their charge (the second wake). The
sequencer resets on EN's fall (HOLD high at once) and releases the second wake at the fourth
rising edge after 17.55 us, 21.2 us; its three judged cycles end at 23.2, 24.2 and 25.2 us. Three
is the fewest that meas/post_wake.tcl accepts. Each process's HOLD comes from the first of two
copies of the sequencer in one Icarus module, ``benches/wake_seq.sv`` (one input vector [clk en],
one output vector [hold_a hold_b], the deck's first net the vector's top bit; the second copy
drives a dummy load). ``d_cosim`` loads Icarus once a process, so each co-simulated core has a
process of its own. The wrapper copies its input vector in an ``always_comb``, which runs once at
t = 0 and turns EN's low level into a ``negedge en`` there: the sequencers reset at t = 0 and HOLD
is high from 1.5 ns (the bridges' delays; the operating point has it low, with the macro powered
down by EN) until the counted edge. Bridges: ``adc_bridge`` at DVDD/2 with 0.1 ns delays,
``d_cosim`` delay 0.5 ns, ``dac_bridge`` to 0 / DVDD with 2 ns edges, into the 50 Ohm of the HOLD
pin. The decks write ``wake_slope_a.dat``, ``wake_slope_b.dat`` and ``wake_slope_c.dat`` (time
islope clk en hold).

The fourth process, ``benches/wake_sd.sp``, runs cases s and d on one core with HOLD from a
DVDD-level source, one after the other. In s, EN rises at VOUT - VIN = 0.2 V after a power-down
operating point and HOLD falls at the fourth rising CLK edge after EN, as the sequencer's. In d,
the operating point has EN high and VOUT at the clamp point (1.675 V, VIN 1.8 V), where the servo
has rested as long as it will (VG at its lowest); HOLD falls at the first rising edge (0.2 us) and
VOUT steps to 2.3 V at 3 us. They judge the clamp's start-up (``startup_us``): I1 from the
voltage across R0, until it stays within 2%.

With ``fsonly = 1`` (the row wake_fs_mismatch, six mismatch samples at ss_hot) the bench runs case
b's first wake alone (17.25 us) and no case a, c, s or d; it writes core B's I1 as
``wake_start_b.dat``.

``meas/post_wake.tcl`` splits each slope file into its wakes: a wake runs from a rise of EN to
EN's next fall, or to the end of the file, and is judged on its own cycles (the whole cycles that
end after its EN + 5 us and before its end, at least three) against its own last cycle. A cycle
cut by the power-down belongs to neither wake. It prints the worst over the wakes and the files
of err_pct and of:

* ``release_us``: EN rising to HOLD falling through its midpoint (the latest over the wakes), and
  ``release_edge``, the rising CLK edge after EN, counted from 1, at or before which HOLD falls. A
  wake whose HOLD never moves, is low when its EN rises, or never falls after it, fails.
* ``wake_peak_pct``: the largest ISLOPE from EN rising to the end of the wake's first judged
  cycle, in % of the settled peak, the largest ISLOPE of the wake's last whole cycle (the row
  wake_defined in signoff/empas.toml, at most 100).
* ``wake_peak_end_pct``: the same largest ISLOPE in % of the last cycle's ramp end, read before the
  reset. A settled cycle's own glitch at the clock edge rises 2 to 20% above its ramp end
  (signoff/pending: edge_glitch), and the first judged cycle starts with that glitch, so this
  figure stays above 100 until the glitch is gone; it was the wake_peak_pct of the runs before
  the output was held (the table below gives both).

The log gives each wake's figures (``wake_slope FILE wake K ...``).


Figures
-------

``run`` (the clean-clone CI of 2026-12-25, ``signoff run signoff/empas.toml``; schematic blocks,
extracted core, sequencer co-simulated), EN 50 ns before a rising edge and mid-cycle after the
300 ns power-down; worst over the wakes and the three cores:

======== ======= ========== ========== ============= =================
corner   err_pct startup_us release_us wake_peak_pct wake_peak_end_pct
======== ======= ========== ========== ============= =================
tt       0.558   1.61       3.65       100.03        114.07
ss_cold  0.492   1.65       3.65       110.59        138.02
ff_hot   0.512   1.11       3.65       98.95         108.21
ss_hot   0.644   1.60       3.65       97.52         103.86
ff_cold  0.769   1.59       3.65       100.72        134.01
======== ======= ========== ========== ============= =================

At ff_cold the worst is core c (0.2 V); a deck of core a alone gave 100.3% there. release_us is the second wake's (EN
mid-cycle); the first wake's release is 3.05 us after EN, at the fourth rising edge.

Before the output was held, wake_peak_pct (then against the ramp end) was 145 to 206%. The row
wake_defined is missed (signoff/pending): at 0.2 V the release, which falls on a rising CLK edge,
pulses ISLOPE above the lowest settled peak of the three cores, and at ff_cold the first released
cycle ends ~1% high, so its edge glitch passes the settled one.

Between the figures, the waveforms at tt of the clean-clone CI before the wake-up boost and the
third core (2026-12-24, wake bench, schematic blocks with the extracted core,
``wake_slope_a.dat`` and ``wake_slope_b.dat``): at each rise of EN, with the output held, ISLOPE
pulses to 2.9 uA for ~3 ns in both cores (the power-down switches' charge as they open), below
either core's settled peak; at EN's fall in the middle of a cycle (17.25 us) the running output
is cut within ~15 ns, with a pulse to 7.5 uA (0.5 V core, peak 9.2 uA) and 17.2 uA (2.3 V core,
peak 40 uA) and a dip to -1.3 uA on the way. No row reads these; a converter that blanks its
comparator for the leading edge (datasheet) and ignores ISLOPE while EN is low does not see them.
