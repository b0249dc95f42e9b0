Wake-up sequencer in the wake bench
===================================

``make rtl`` compiles ``rtl/empas_seq.sv`` with ``iverilog -g2012`` into
``build/rtl/empas_seq.vvp``; ``make signoff`` depends on it. The wake bench still drives HOLD from
its DVDD-level source (``signoff/pending``: sequencer); what co-simulation by ngspice's
``d_cosim`` (``simulation="ivlng"``) gives and lacks, from stand-alone decks with the sequencer
alone (CLK and EN as in benches/wake.sp; ngspice 45, Icarus 13, no macro):

* Bridges: ``adc_bridge`` on [clk en] at DVDD/2 (in_low = in_high = 0.9 V), rise/fall delay
  0.1 ns; ``d_cosim`` delay 1 ns; ``dac_bridge`` to 0 / DVDD with 2 ns edges. With EN at 3.4 us,
  HOLD crosses DVDD/2 falling at 7.2035 us: the fourth rising CLK edge after EN (7.2 us) plus
  3.5 ns, as the RTL gives with N_HOLD = 2 ((2 + N_HOLD)-th edge). The bench's source falls at
  the second edge plus 50 ns, two cycles sooner.
* The bridge's output is low at the operating point, and the sequencer does not see EN's low
  level as a reset until the first rising CLK edge (0.2 us): the co-simulator sets its inputs to
  0 before the first event, so ``negedge en`` never fires at t = 0. HOLD is therefore low from 0
  to 0.2 us and high from then until its counted edge. Cases a to c (EN at 3 to 4 us) are not
  affected; case d (EN high from 0.1 us, before any CLK edge) is: the registers are never reset,
  HOLD stays X (low) until the third edge. Case d needs EN after the first CLK edge (e.g. 0.5 us)
  and its VOUT step after HOLD falls.
* A run holds one Icarus simulation only. After ``reset`` (or a second ``tran`` without it),
  ``d_cosim`` finds no ports ("mismatched XSPICE/co-simulator input counts: 2/0") and ngspice
  hangs: libvvp keeps its state once loaded (GNU unique symbols: it is never unloaded), and a
  renamed copy passed in ``lib_args`` aborts (``codespace_init``: its symbols bind to the first
  copy's). The wake deck's four runs each start from their own operating point with ``reset``,
  so only one of them can co-simulate the sequencer. Selecting the co-simulated HOLD for the
  first run and the bench source for the others works (``.if`` on a parameter, ``alterparam``
  then ``reset``: the second run loads no ``d_cosim``).

Not yet run on the macro: no wake figure (err_pct, startup_us) comes from a co-simulated HOLD,
and N_HOLD stays 2.
