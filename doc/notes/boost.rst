Boost loop on the real-number model
===================================

``model/boost_tb.sv`` closes a 1 MHz peak-current-mode boost converter around the real-number
model (``model/empas_model.sv``) and the wake-up sequencer (``rtl/empas_seq.sv``), in Icarus.
It shows what the compensation is for: with ISLOPE in the summing node the inductor current has
no period-two component; without it, the same loop oscillates at half the clock.
``model/boost.sh`` runs it with and without ISLOPE (the figures ``p2_comp_pct`` and
``p2_nocomp_pct``, rows boost_compensated and boost_uncompensated), and takes an optional file of
the model's parameters (``NAME = value`` lines: K VOFF R0 SQ A0 T_RST TAU_EN).

Power stage
-----------

* L = 2.2 uH with 50 mOhm of winding, C = 10 uF with 5 mOhm of ESR. Switch and rectifier are
  ideal; the rectifier blocks reverse current, so the stage can run discontinuous.
* 1 MHz clock, VIN = 1.0 V, VOUT regulated at 2.86 V: duty 0.65 (0.656 with the losses), ripple
  0.30 A peak to peak.
* A current load, 100 mA up to 200 us, 300 mA after: mean inductor current 0.29 A, valley
  0.14 A before the step (continuous conduction); 0.90 A after.
* Integration: the stage moves in steps of 5 ns (five of the model's 1 ns updates), half an
  update after the model; within a step the inductor current is linear and the switch's turn-off
  falls at the comparator's crossing inside it, so the on-time is not quantised by the step. A
  step that takes the inductor current below zero ends the rectifier's conduction there.

Modulator
---------

The switch turns on at each rising clock edge and off when Ri·IL + R_SUM·ISLOPE reaches the error
amplifier's output Vc (R_SUM = 20 kOhm, the summing resistor of the macro's bench). Leading-edge
blanking keeps it on for at least 50 ns, and it turns off at 90% of the cycle in any case. The
model updates ISLOPE every 1 ns; between updates the comparator continues ISLOPE along its rise
over the last step (a staircase of 1 ns steps adds a jitter of one update, about 0.6 mA of
inductor current, to each turn-off: a run with 1 ns steps and no such continuation gave a p2 near
0.1%). At the design point ISLOPE starts each cycle at 3.7 uA and ends it at 33.6 uA.

Sense gain
----------

Ri is a fixed number, derived from the model's default (typical) parameters, written into the
bench as named constants (K = 0.3238, VOFF = −6.69 mV, R0 = 74.9 kOhm, SQ = 3.744e6/s,
A0 = 0.569, T_RST = 18.42 ns, TAU_EN = 118.9 ns), never from the parameters that a run is given:
a ramp that a corner or a fault weakens shows as period two instead of being made good by the
bench. The bench's parameters start from the same constants, and an idle copy of the model
(no overrides) stops the run if the model's defaults are no longer these. At the design point
VOUT − VIN = 1.86 V:

* I1 = (K·(VOUT − VIN) − VOFF)/R0 = (0.3238 × 1.86 V + 6.69 mV) / 74.9 kOhm = 8.13 uA
* dISLOPE/dt = SQ·I1 = 3.744e6/s × 8.13 uA = 30.44 uA/us; R_SUM × 30.44 uA/us = 0.609 V/us
* inductor down-slope (VOUT − VIN)/L = 1.86 V / 2.2 uH = 0.845 A/us
* R_SUM·dISLOPE/dt = 0.75·Ri·(VOUT − VIN)/L gives **Ri = 0.609 / (0.75 × 0.845) = 0.960 V/A**

The slopes at the comparator are then Sn = Ri·VIN/L = 0.436 V/us (up), Sf = 0.812 V/us (down)
and Se = 0.609 V/us (ramp). A perturbation of the inductor current is multiplied each cycle by
−(Sf − Se)/(Sn + Se) = −0.19 with the ramp and by −Sf/Sn = −1.86 without it. The loop is stable
at 0.65 duty for Se > (Sf − Sn)/2, 23% of the down-slope, that is a ramp above 31% of the
typical one. ISLOPE's slope follows VOUT − VIN as the down-slope does, so the ratio stays near
0.75 over the whole range at the typical corner (higher at small VOUT − VIN, where VOFF adds
to I1).

Error amplifier
---------------

Type II on VOUT (the feedback divider folded into the gains):
Vc = KP·(1 + ωz/s)/(1 + s/ωp)·(VREF − VOUT), output and integrator within 0 to 2.5 V. Above its
output pole the plant is close to (1 − D)/(Ri·s·C), so KP = 2π·FC·C·Ri/(1 − D) = 2.59 puts the
crossover at FC = 15 kHz; the zero is at FC/3 = 5 kHz and the pole at 10·FC = 150 kHz (it takes
the switching ripple off Vc). The right-half-plane zero, (1 − D)²·VOUT/(2π·L·IOUT), is at
253 kHz at 100 mA and 84 kHz at 300 mA: the crossover is less than a fifth of it.

The loop gain, measured by injection (``+inject=HZ``: 10 mV in series with the amplifier's
output, no load step, over two periods from 200 us; ``+load=A`` sets the load), with
compensation at VIN = 1.0 V, VOUT = 2.86 V:

=============  ==============  ==========  =============
load           crossover       phase       phase margin
=============  ==============  ==========  =============
100 mA         15.2 kHz        −110.3 deg  70 deg
300 mA         14.6 kHz        −114.1 deg  66 deg
=============  ==============  ==========  =============

(``vvp -n build/model/boost_comp.vvp +inject=15e3 +load=0.3`` and so on at 13 to 17 kHz; the gain
is 27 at 1 kHz and 0.30 at 50 kHz at 100 mA.)

The load step takes VOUT down by 165 mV (to 2.695 V, 15.7 us after the step); the cycle mean
of VOUT is back within 1% after 72 us, within 0.5% after 92 us and within 5 mV after 120 us,
without overshoot.

Start-up
--------

EN is low for the first 100 ns, a power-on reset of the sequencer that the first clock edge
sees, and high from then on; HOLD falls at the fourth rising edge after EN, at 4 us. VOUT starts
precharged to its target, the inductor current at its valley and the amplifier's integrator and
output at the Vc that the operating point needs (with the typical ramp when ISLOPE is in the
loop). The cycle mean of VOUT is within 5 mV of its target after 43 us.

Period-two figure
-----------------

The amplitude of the fs/2 component of the inductor current, a DFT at 500 kHz of its samples
(every 5 ns) over 40 whole cycles, in % of the mean inductor current over the same cycles. It is
measured in two windows, 160 to 200 us (before the step, 120 us after start-up settled) and 360
to 400 us (160 us after the step), and the larger is the figure. A waveform that repeats every
cycle has nothing at fs/2; with the compensation, what is left (thousandths of a percent) comes
from the loop's slow settling within the window (a run to 700 us gives 0.0000% over its last 40
cycles).

Figures
-------

From the model with its default parameters (the typical corner's, listed under Sense gain),
``model/boost.sh`` (no parameter file):

====================  ========================  ========================  ==============
run                   before the step           after the step            figure
====================  ========================  ========================  ==============
with compensation     p2 0.0003%, IL 0.144 to   p2 0.0012%, IL 0.755 to   p2_comp_pct =
                      0.437 A, mean 0.291 A     1.044 A, mean 0.900 A     0.0012
without               p2 62.6%, IL 0 to 0.525   p2 1.9%, IL 0.466 to      p2_nocomp_pct
                      A, mean 0.291 A           1.140 A, mean 0.911 A     = 62.6
====================  ========================  ========================  ==============

Without the ramp the light-load window runs a period-four pattern of valleys (0, 0.320, 0.068,
0.387 A) that touches zero current; after the step it is irregular, with less at fs/2. VOUT
stays regulated in every window (2.836 to 2.888 V without the ramp). Both runs together take
3.1 to 4.4 s of CPU (``/usr/bin/time model/boost.sh``, compilation included, four runs on the
8-core machine with other jobs running). ``p2_nocomp_pct`` does not depend on the model's
parameters, since that run leaves ISLOPE out.

A weaker ramp, through the parameter file (``model/boost.sh FILE`` with one line ``SQ = ...``),
as the stability limit above predicts:

=======================  ==============
SQ (of the typical)      p2_comp_pct
=======================  ==============
2.808e6 (75%)            0.0011
1.872e6 (50%)            0.0010
1.3104e6 (35%)           0.0009
1.1232e6 (30%)           62.8
=======================  ==============

The whole range
^^^^^^^^^^^^^^^

``make boost-range``: the compensated loop, the model with its defaults, the same L, C, Ri,
amplifier and load step (100 to 300 mA), at every VIN of 1.0, 1.4, 1.8 V and VOUT of 2.0, 2.3,
2.6, 2.9, 3.3 V with VOUT > VIN + 0.2 V (build/model/boost_range.txt; about 20 s of CPU):

=====  ======  =====  ==================  ============  ===========
VIN V  VOUT V  duty   IL valley before A  p2 before %   p2 after %
=====  ======  =====  ==================  ============  ===========
1.0    2.0     0.500  0.089               0.0001        0.0007
1.0    2.3     0.565  0.105               0.0002        0.0009
1.0    2.6     0.615  0.125               0.0003        0.0011
1.0    2.9     0.655  0.147               0.0003        0.0012
1.0    3.3     0.697  0.179               0.0004        0.0012
1.4    2.0     0.300  0.048               0.0001        0.0004
1.4    2.3     0.391  0.041               0.0001        0.0006
1.4    2.6     0.462  0.040               0.0002        0.0008
1.4    2.9     0.517  0.045               0.0002        0.0009
1.4    3.3     0.576  0.055               0.0004        0.0011
1.8    2.3     0.217  0.039               0.0000        0.0004
1.8    2.6     0.308  0.019               0.0001        0.0005
1.8    2.9     0.379  0.007               0.0002        0.0007
1.8    3.3     0.455  0                   0.0005        0.0008
=====  ======  =====  ==================  ============  ===========

The largest p2 is 0.0012%. At VIN = 1.8 V, VOUT = 3.3 V the 100 mA load runs discontinuous
(ripple 0.37 A against a mean of 0.18 A); every other point is continuous before the step. VOUT,
ripple included, stays within 4.3 mV of its target in the windows before the step and within
13.3 mV after it.

The model's transfer
^^^^^^^^^^^^^^^^^^^^

``make model-transfer``: the model alone (``model/transfer_tb.sv``), VIN = 1.4 V, VOUT − VIN from
−0.2 to 2.3 V in 0.01 V steps, two cycles to settle at each, then a least-squares line through
ISLOPE over 10 to 90% of the next cycle (build/model/transfer.txt; 1.4 s of CPU). With the
defaults: 0 up to VOUT − VIN = −0.03 V, 0.011 uA/us at −0.02 V (I1 starts at VOFF/K = −20.7 mV),
then 16.19 uA/us per volt, SQ·K/R0 (0.334 uA/us at 0, 8.43 at 0.5 V, 18.95 at 1.15 V, 30.44 at
1.86 V, 37.56 at 2.3 V).
