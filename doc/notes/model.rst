Real-number model
=================

``model/empas_model.sv`` is EMPAS as a real-number SystemVerilog module: ISLOPE (A) from VOUT,
VIN (V), CLK, EN and HOLD, for the converter's own simulations and for records too long for the
transistors (the boost loop, a fine transfer). It reads as its equations:

* I1 = max(0, K·(VOUT − VIN) − VOFF)/R0: the level shift's gain K, the clamp's resistance R0 and
  the offset of both, referred to V_O − V_I. I1 is the current that the servo node X carries (the
  clamp's copy into M8), the quad's reference.
* I1 follows that value with the time constant TAU_EN once EN is high, and is 0 while EN is low.
* ISLOPE = I1·(A0 + SQ·(t − t_edge − T_RST)) from each rising CLK edge, where T_RST is the time
  from the edge to the end of the ramp's reset and A0·I1 the ramp's start (the output's start
  current and offset); ISLOPE = A0·I1 during the reset, 0 while HOLD is high (the output held
  off, as the transistors hold it) and while EN is low.

What it leaves out, each shown by the transistor benches: the slope's curvature against
VOUT − VIN and the ramp's against time (slope_linearity, ramp_linearity), the glitch and dip
at each clock edge, and the mismatch of the paths (a gain error). With the clock stopped it
ramps on, where the transistors hold the ramp ~1.09 periods after the last edge (stopclk).

Parameters from block runs
--------------------------

The command bench ``model`` (``benches/model.tcl``) takes the parameters at the corner that
signoff gives, from runs of the blocks listed in its ``cell`` through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` (the quad extracted from its layout):

1. ``benches/model_fe.sp``, the front end (``empas_bias``, ``empas_ls``, ``empas_clamp``) with
   the core's loads: DC sweeps of VOUT from 2.0 to 3.3 V at VIN = 1.0, 1.4, 1.8 V. Over the
   transfer grid's span (0.5 ≤ VOUT − VIN ≤ 2.3 V) K is the best-fit slope of V_O − V_I, and the
   best-fit line of I1 (the X copy) against VOUT − VIN gives R0 = K/slope and VOFF. The copies'
   ratios into DR and the OTA's bias are read too. A transient from power-down at
   VOUT − VIN = 1.15 V gives TAU_EN = (I1's 2% settling after EN)/ln 50.
2. ``benches/model_core.sp``, the core without its front end (the level shifters, bias, OTA, the
   drawn quad and the ramp) with the clamp's copies stood in by bench sources at the front end's
   I1 for VOUT − VIN = 2.3, 1.4 and 0.5 V (six cycles each, the fifth measured): SQ is the
   least-squares line through the origin of the three ramp slopes (fitted over 10 to 90% of the
   cycle) against I1, A0 the mean of the fitted lines' values at the ramp's start per I1, T_RST
   the mean time from the CLK edge to the reset line's fall.
3. ``benches/model_macro.sp``, the whole macro at VOUT − VIN = 1.15 V (VIN 1.4 V, VOUT 2.55 V;
   the transfer deck's bench and load), and ``model/model_tb.sv``, the model with those
   parameters at the same point in Icarus: ``slope_err_pct`` = 100·abs(model/transistors − 1), each
   slope fitted over 10 to 90% of the second-to-last of six cycles (row model_agreement, ≤ 4%).
4. ``model/boost.sh`` with the parameter file: the boost loop (doc/notes/boost.rst),
   ``p2_comp_pct`` and ``p2_nocomp_pct``.

The parameter file (``model_params.txt`` in the run's folder, ``NAME = value`` lines) is what
``model/boost.sh`` takes (as ``-P`` on its top module) and what the model bench turns into
defparams on model/model_tb.sv's model; the model's defaults are the typical corner's.
meas/model.tcl holds the fits, with tests in tests/model.test. One run takes about 95 s of CPU
(the core's 18 us of transient about 64 s, the macro's 6 us about 25 s).

Figures
-------

The sign-off run ``signoff run signoff/empas.toml`` in the clean-clone CI of 2026-12-25 on the
committed tree (``bash .ci/run``, ``make test``):
extracted core, the other blocks from their schematics, the model in Icarus:

==========================  =======  ========  =======  =======  ========
figure                      tt       ss_cold   ff_hot   ss_hot   ff_cold
==========================  =======  ========  =======  =======  ========
K                           0.3238   0.3245    0.3210   0.3171   0.3283
R0 (kOhm)                   74.90    81.69     68.74    68.90    81.50
VOFF (mV)                   −6.69    −5.43     −8.33    −6.62    −7.46
SQ (1/us)                   3.743    3.573     3.794    3.030    4.450
A0                          0.569    0.595     0.594    0.655    0.620
T_RST (ns)                  18.42    20.15     17.46    21.15    16.58
TAU_EN (ns)                 119      131       104      126      114
slope, transistors (uA/us)  19.06    16.61     21.22    16.59    20.92
slope, model (uA/us)        18.94    16.56     20.83    16.33    21.02
slope_err_pct               0.63     0.32      1.84     1.59     0.51
p2_comp_pct                 0.0012   0.0012    0.0013   0.0012   0.0013
==========================  =======  ========  =======  =======  ========

p2_nocomp_pct is 62.6 at every corner (the run without ISLOPE does not use the parameters).

SQ per I1 at the three points varies by 1.3% at tt (3.735, 3.767, 3.719 per us at 2.3, 1.4 and
0.5 V): the quad's ratio holds over the range, and most of the model's error is the front end's
line against the grid and the core's bench sources against the clamp's own copies.

Using the model
---------------

Compile it with the converter's bench (``iverilog -g2012 model/empas_model.sv ...``) and give
each corner's parameters in the instance or by ``defparam`` (as the model bench does), from the
model bench's ``model_params.txt`` of that corner. Drive HOLD from ``rtl/empas_seq.sv`` as the
macro does. The model's output is a current in A; the converter's summing resistor turns it into
the compensation voltage.
