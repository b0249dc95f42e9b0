The whole range: plan of the quad, servo, output and ramp change
================================================================

This is the plan of the change that takes the first cut to the specification's whole range
(five corners: tt, ss_cold, ff_hot, ss_hot, ff_cold), given for review before it was built.
Figures marked "DC run" are from a DC sweep of one hv NMOS triode unit (w = 1 um, l = 10 um,
Vds = 0.1 V) on the kit's models; the rest are hand estimates. Nothing here is a sign-off figure.

What the first cut showed
-------------------------

``signoff sim signoff/empas.toml blk_quad`` (schematic, bench I1 = 10 uA) gives VG = 2.21 V at
tt, 2.99 V at ff_hot (AVDD 3.6 V), and 3.0 V with Vds8 = 120 mV at ss_hot: the OTA's output is on
the rail and the servo has lost the loop. ``sim transfer ss_hot``: slope linearity 11.2% of FS,
ramp linearity 3.4%. ``sim transfer ff_cold`` stops with a timestep too small in the ramp block's
npn13G2 at 56 us.

DC run, current of one unit at Vds = 0.1 V: at ss, 125 C, 0.95 / 1.10 / 1.23 / 1.36 uA at
VG = 1.8 / 2.0 / 2.2 / 2.4 V (mobility falls with the gate field, so the current grows less than
linearly with VG). At ff, -40 C, 0.2 uA needs VG = 0.81 V and 0.1 uA needs 0.73 V.

1. Triode width and the gate's ceiling
--------------------------------------

* Every triode device grows: M8 ten 1/10 um units (five before), M10 and M11 four each (two
  before), M9 eight (section 2). At
  ss_hot full scale (I1 ~11.5 uA with R0 at bcs) a unit carries ~1.15 uA: VG ~2.1 V (DC run).
  With five units VG would need ~3.4 V.
* The OTA's second-stage load, its bias diode and its tail keep their currents (1.6 I1 plus the
  floor) but are five times wider at the same length, so the load leaves saturation ~0.35 V
  below AVDD instead of 0.6 to 0.9 V. Target: ceiling (the highest VG at which Vds8 stays within
  0.2% of VREF) >= 2.45 V at AVDD 3.0 V, so the margin to it at ss_hot full scale is >= 0.3 V.
* The quad bench prints, at every corner: VG, the ceiling (found by raising the bench's I1 until
  Vds8 leaves 0.2% of VREF), VG's margin to it at full scale, the overdrive and Vds8/Vov at
  VOUT - VIN = 0.5 V.
* Cost: at ff_cold, VOUT - VIN = 0.5 V (I1 ~2.0 uA with R0 at wcs) a unit carries 0.2 uA and
  VG ~0.81 V: the triode runs in moderate inversion; at 0.2 V (I1 ~0.8 uA) M8 is near
  saturation, so the servo's plant gain rises there and its phase margin is rerun at ff_cold.

2. The window (ramp branch's Vds from the pedestal to VREF)
-----------------------------------------------------------

A ramp of Vds from a to b across one unit, linear in time, gives a current whose distance from
its best-fit line over 10 to 90% of the ramp is (DC run, % of the current's swing):

===============  ===================  ===================  ==================
window (mV)      ff_cold, 0.2 uA/unit ff_cold, 0.1 uA/unit  tt, 0.44 uA/unit
===============  ===================  ===================  ==================
60 to 100        2.35                 4.01                 0.95
70 to 100        1.83                 3.19                 0.73
80 to 100        1.26                 2.26                 0.49
===============  ===================  ===================  ==================

The followers' logarithmic Vgs adds to this with the same sign. The 60 to 100 mV window of the
first cut is therefore too wide at ff_cold with the doubled width. The pedestal moves up: the
replica M9 carries 0.6 I1 (the clamp's copy is unchanged) on fewer units than M8, so that its
Vds, and the pedestal, sit near 0.75 VREF (M9 of eight units: density 0.75 of M8's), and the
pedestal branch M11 (four units) carries I4 = (4/8) 0.6 I1 = 0.3 I1 exactly at any overdrive.
The ramp branch ends at I3 = 0.4 I1 (below), so the peak is 0.1 I1 and the output ratio rises
from 25 to 40. The first choice is made from ``transfer`` at ff_cold; the fallback is a window
of 80 to 100 mV (output ratio 50).

A balanced drive (the ramp and pedestal branches moving in antiphase about VREF/2) cancels the
triode's even-order curvature: 0.13 to 0.5% in the same DC runs. It needs a second ramp node and
branches that follow their gate voltage without the follower's Vgs (an amplifier per branch),
since the pedestal branch's current falls towards zero. It is kept as the next step if the
narrower window does not hold ff_cold.

3. The ramp ends at VREF
------------------------

The ramp's swing is set from VREF by a loop, not by Ir T / C: at each clock edge, before the
reset switch closes, the ramp branch's triode drain S3 is sampled and compared with the servo
node X, which the servo holds at VREF; a charge proportional to the difference corrects the
ramp's charging current for the next cycle. The ramp branch then ends each cycle with Vds10 =
Vds8 = VREF, where its four units carry exactly 0.4 I1 whatever the overdrive, the MIM corner,
IBIAS or the follower's Vgs. The loop is frozen while HOLD or power-down holds the ramp in
reset, and its hold node starts from the first cut's Ir; its gain per cycle aims at 0.5 to 1,
so it settles within 2% in the cycles between the ramp's release (the second clock edge after
EN) and EN + 5 us. An offset of the comparison moves the peak, not the slope's linearity.

4. Output from 0 V
------------------

ISLOPE leaves the macro only through the output PMOS cascode. The difference diode keeps
carrying I3 - I4/2 (it never runs to zero), its x40 copy feeds the cascode's source, and the
removal current 40 x I4/2 is sunk at that source, so the cascode carries 40 (I3 - I4); it is sunk where an NMOS has ~1.3 V of headroom, and no
device sinks current from the output pin. At the ramp's start the cascode's current is the
mismatch of its two paths (I3 = I4 at reset); a device that holds the cascode's source node
when the net current is negative keeps it from collapsing, so the output restarts with the ramp
instead of 100 to 200 ns late. The quad bench prints the start current and that node's lowest
voltage over the cycle. ISLOPE then starts each cycle near zero.

5. Other fixes in the same change
---------------------------------

* npn13G2 at ff_cold: the cause of the stalled timestep is found and fixed in the circuit or the
  simulator options, and every bench runs there.
* Benches: the ramp is held in reset (HOLD high) from t = 0 until the first rising clock edge;
  every bench that drives ISLOPE runs with zero sense current unless it sweeps it, and the tran
  bench's sense sawtooth spans 0 to 40 uA.
* The tran bench's peak is each cycle's value just before the clock edge, not its maximum (the
  reset glitch comes after the edge).

Budgets after the change (estimates)
------------------------------------

* Supply at tt full scale: OTA unchanged in current; output 40/25 larger copies of smaller
  branch currents, about the same; the end loop ~2 uA. ~225 uA against 280 uA.
* Servo: M8's drain node grows by the ten-unit M8 (~+40 fF), still under 0.15 pF.
* Quad area: 10 + 8 + 4 + 4 = 26 units of 1/10 um, one common-centroid array with dummies.

Review of this plan
-------------------

One fresh reviewer read this plan against the specification and the locked limits (reading, hand
analysis and DC runs of single kit devices; no circuit of the project simulated). Findings, and
what the plan took from them (doc/design_review.rst keeps them with the runs that cover them):

* N1 (major): the end loop, starting from the first cut's Ir with a gain of 0.5, leaves 4 to 8%
  of slope error after the three updates between the ramp's release and the first cycle that the
  wake row measures. Taken: the loop's hold node starts at the new window's swing, and its gain
  per cycle is held within 0.7 to 1.3 over the corners; the wake bench at every corner covers it.
* N2 (major): the output's supply current. The plan's ratio of 40 on a pedestal of 0.3 I1 raises
  the output's AVDD current; the reviewer's count (with the removal fed from the output copy)
  reaches 285 to 312 uA against 280 uA. With the difference diode at I3 - I4/2 the copy carries
  40 (I3 - I4/2), ~80 uA mean at tt full scale against ~50 uA in the first cut. Taken: the
  supply bench at tt is rerun on the built change, and the ratio is kept as low as the window
  allows.
* N3 (minor): the plan gave M9 as ten units in one place and eight in another; ten would make
  the peak 0.16 I1 and, at a ratio of 40, 64 uA. Taken: eight units, stated once; the quad bench
  prints I4/I1.
* N4 (minor): "40 x I4/2" read as the whole removal from 40 I3 would leave 60 uA at reset. The
  plan's difference diode carries I3 - I4/2, so the removal is right, but the plan did not say
  so. Taken: the text now says it; the quad bench prints the start current.

Notes of the review without a shown fault: at low overdrive the pedestal sits at ~65 mV, not
0.75 VREF, and the follower's logarithmic Vgs partly cancels the triode term (1.6% together at
ff_cold, 0.5 V); the doubled gate load (~1.2 pF on VG) halves the OTA's output pole at low I1,
so the servo is rerun at ff_cold and ss_cold, 0.2 V; with I4 three times the peak, the start
offset is three times the paths' relative mismatch and a negative one clips the ramp's start
(followers and mirrors need an offset sigma near 1 mV or below); leaving the clamp point the end
loop over-compensates for 5 to 6 cycles, which no locked row measures.
