Front end: bias, level shift and clamp
======================================

Design notes for ``empas_bias``, ``empas_ls`` and ``empas_clamp`` (architecture sections 1, 3
and 4; design-review findings R1, R2, R7, R9) and for their block bench ``blk_lsclamp``.
Every figure here is from the schematic (kit devices with junction areas and estimated wire
loads), not from an extracted layout.

empas_bias
----------

* IBIAS enters through an hv NMOS series switch (4u/0.5u, gate ENA) into the NB diode, five
  1 uA units (5u/4u). In power-down the switch is open and NB is pulled to AVSS, so the pin,
  held at AVDD by the source's 10 MOhm, has no path (R9).
* PB: eight NB units into a PMOS diode of eight 2u/4u units; a 2u/4u PMOS on PB sources 1 uA.
  One unit, as first planned, left PB slewing ~0.4 pF of gates with 1 uA: the level shift then
  woke ~0.3 us after the clamp and the clamp's current collapsed to ~40 nA before it recovered.
  Four units settled PB ~0.2 us after EN in the block bench, but not soon enough at -40 C in
  the macro (see "Use inside the whole macro" below); eight settle it ~0.4 us after EN at
  ss_cold.
* PCAS: 2 uA (two NB units) through a stacked pair, a 10u/1u cascode replica over a 2u/10u
  device in triode. AVDD - PCAS is 1.52 to 1.56 V over the three corners. With it, a PB unit at 1 uA
  under a 2u/1u cascode keeps >= 0.21 V over Vdsat, and the quad's output device (100u/8u at
  55 uA, under 100u/1u) >= 0.10 V, with ISLOPE at 1.75 V and AVDD 3.0 V (cascode margin
  >= 0.64 V); checked at the three corners with a stand-in of that stage.
* ISU: one hv NMOS 1u/120u on NB, 1/30 of a unit: 31.1 nA at tt, 29.1 nA at ss_cold,
  33.5 nA at ff_hot, 29.1 to 33.5 nA over the crossings below; off with NB in power-down.
* Power-down: NB to AVSS, PB and PCAS to AVDD. The one internal node, PCQ, sits between two off
  PMOS whose other ends are both at AVDD.

empas_ls
--------

Two equal channels. Each: five equal rppd units (0.5u wide, 10 folds of 19 um, ~100 kOhm),
R1 = 3 units from the pin to the tap, R2 = 2 units to an hv NMOS foot switch (10u/0.5u, ~0.15%
of R2), so k = 2/5 by unit matching, 500 kOhm, 6.6 uA at 3.3 V. The tap drives a PMOS follower
(10u/1u, body on its own source in its own n-well, 5 uA from five PB units) whose source drives
an NMOS follower (10u/1u, body on AVSS). The NMOS follower's sink is 5 uA (five NB units, 5u/4u)
in parallel with a 1:1 copy (8u/2u) of an NMOS diode (8u/2u) at IO1 (VOUT channel) or II1 (VIN
channel), into which the clamp sources its I1 copy; so the follower carries 5 uA whatever the
clamp pushes into V_O or V_I: ifollow_min_ua 4.81 to 5.07 over every run below.

Power-down: foot switches open, current sources off (PB at AVDD, NB at AVSS), each PMOS
follower's source pulled to AVSS (which turns the NMOS follower off), VO and VI pulled to AVSS.
The taps rest at the pin voltage through R1; no current flows but junction leakage
(ipd_vout_na 0.3 nA at ff_hot).

Effective k (R7): (V_O - V_I) / (0.4 (VOUT - VIN)) is 0.79 to 0.83 over the grid and the
corners, so k_eff = 0.32 to 0.33, as the review expected from the NMOS followers' body effect.

empas_clamp
-----------

NMOS pair MA/MB (40u/2u each, tied gates VGC): MA is a diode with its source on V_O, MB's source
drives R0 to V_I. R0 is rppd 0.5u wide, 8 folds of 17.68 um (~75 kOhm), sized from the simulated
k_eff so that I1 = 10.0 uA at VIN 1.0 V, VOUT 3.3 V at tt.

The PMOS mirror departs from the plan. A wide-swing mirror with its cascodes on the fixed PCAS
line was built first (60u/1u devices and cascodes, diode on MB's drain). At tt and ss_cold it
kept >= 125 mV over Vdsat, but at ff_hot the diode's own cascode fell into triode for I1 below
~5 uA (-129 mV at VOUT - VIN = 0.2 V). A sweep of mirror and cascode sizes found no fixed cascode
level that keeps both the diode's lower device and its cascode 50 mV from saturation over 1 to
11 uA at 125 C: both need ~4 UT (137 mV) plus margin, more than the mirror's Vsg of ~0.41 V at
1 uA leaves. (Its effect on the copies was only 0.14% at 1 uA, but the margin was gone.)

The mirror is now made of self-cascoded units: a lower device 8u/4u (five 1.6u fingers,
W/L = 2) under an upper device 60u/1u (five 12u fingers, own n-well, body on its source), both
gates on one line. The upper device runs at 1/30 of the lower one's density, so the lower one
sits at Vsd = Vsg(lower) - Vsg(upper), which grows with the current (0.21 to 0.68 V from 1 to
11 uA) and stays >= 60 mV above its Vdsat at every corner; the diode unit and every copy see the
same Vsd, so the copies match at any current. The diode unit's drain is MB's drain, the node
ISU. Copies: MA (x1), I1X, I1O, I1LO, I1LI (x1 each) and I1R (x0.6, three of the five fingers of
both devices). The clamp no longer uses PCAS; its port stays in the fixed list and PCAS now
serves the quad's output cascode (see empas_bias).

Start-up (R2): ISU sinks ~30 nA from the mirror's diode node, so the loop cannot rest at zero.
The copies carry I1 + ISU (the ISU share is 0.3% of full scale, 1.4% of I1 at VOUT - VIN =
0.5 V: copy_err_pct); net of it, the mirror's own systematic error is below 0.03%
(copy_mirror_err_pct). At the clamp point MB still carries ~0.4 ISU: i1_clamp_pct 0.05 to 0.20%.

Start-up from any state (R42, R46): the loop MA, MB and the PMOS mirror has a zero-current
state. With no mirror current VGC can rest below V_O, MA is then off as a diode, MB's gate is low,
and the 30 nA sink on ISU reaches VGC only through a mirror in deep weak inversion: from the
mirror off (ISU and GU at AVDD) the 30 nA alone took 9 to 30 us to bring I1 within 2% at tt
(``sim clampstart tt`` of the landed clamp), and a DC point with EN high at ss_cold rested at
I1 = 24 pA. A second start-up now lifts VGC with one PB unit (1 uA, XSU3) through two PMOS
switches in series:

* XSU2, gate CM: a comparator of V_O and V_I (PMOS pair XSCO/XSCI on a 1 uA PB tail, own n-wells,
  NMOS mirror load, one inverter) is low while V_O - V_I is above n UT ln 1.5 (the V_I device is
  2/3 as wide): ~14 mV at 27 C, 9 to 19 mV over -40 to 125 C, so the clamp point (V_O - V_I =
  -41 mV) is 50 mV or more away and the start-up is off there, whatever the loop's state.
* XSU1, gate KS: a copy of the mirror's lower devices (three of XMPD's five fingers, ~0.6 I1)
  through a small 2/1 um switch on GU, against a 90 nA sink (1/40 of an NB unit), rises to AVDD
  once I1 passes ~0.15 uA (1.5% of full scale), and the start-up ends: it adds nothing to I1 once
  the clamp is on. KS must also fall fast once I1 collapses: after a short power-down I1
  overshoots and then drops near zero for ~0.5 us, and a one-finger copy with a matched 12 um
  cascode against 30 nA left KS high for ~1.5 us, the start-up off, and the short power-down's
  start at 2.08 us at ss_cold (doc/failures.rst). The copy needs no precise ratio, only a
  threshold, so its upper device is a small switch and KS carries little capacitance.

In DC the two never overlap: a DC sweep of VOUT at VIN 1.8 V on the model bench's front-end deck
(bias, level shift and clamp as schematics, tt, the clean-clone CI's netlist) has KS rising between I1 = 0.150
and 0.166 uA (VOUT - VIN 10 to 15 mV) and CM falling at VOUT - VIN = 80 to 85 mV (I1 0.41 uA), so
wherever the comparison enables the start-up, I1 is already past the sense's threshold.

Lifting VGC turns MB on, MB pulls ISU down and the mirror conducts: a loop of positive gain
until KS cuts the source. The 30 nA sink on ISU stays as it was (the clamp point's figures and the
servo's 60 nA sink on X are sized on it). Power-down: CM2 and KS pulled to AVSS (CM high, XSU2
off), the tail and the source off with PB at AVDD. An earlier version sank 1 uA from ISU
through NMOS switches driven by inverters; its operating point with EN high at VOUT - VIN = 0.2 V
failed in ngspice at tt (doc/failures.rst), the PMOS form into VGC converges directly.

Power-down: the upper devices' gate line GU is cut from ISU by a PMOS switch (gate ENB) and
pulled to AVDD, which blocks every unit, so no copy can carry current whatever its load does.
The lower devices' gates (ISU) are parked on their on side at AVSS, VGC at AVSS. On wake-up GU
and ISU share their charge (10 ns after EN: GU 1.45 to 1.78 V, ISU 0.81 to 1.01 V over the three
corners), so the mirror starts on; the copies peak at 47 to 94 uA within ~10 ns and fall back
to within a few times their final value in ~0.2 us, and the loop does not wait for ISU to
discharge ~2 pF of gates. The next stages see that peak.

blk_lsclamp
-----------

The three blocks joined as in the macro; bench loads stand in for the rest: I1X into 0.1 V,
I1R into 1.5 V, I1O into an NMOS diode (10u/2u). VIN and VOUT through 1 Ohm, IBIAS 5 uA from a
source at AVDD with 10 MOhm across it, switched with EN (2 ns edges). I1 is R0's current, read
by a zero-volt source in series with the clamp's VI pin (which reaches R0 only). DC sweeps of
VOUT (1.675 to 3.3 V, 25 mV steps) at VIN 1.0, 1.4, 1.8 V give the grid; one transient per VIN,
waking from power-down and stepping VOUT through the grid (2 us a point), agrees with the
sweeps within tran_dc_pct, which shows that the sweep's points are the on states the loop
settles to. One transient from power-down gives the power-down current and the start-up time at
VOUT - VIN = 0.2 V; another steps VOUT from the clamp point to 2.3 V at VIN 1.8 V. One corner
takes ~12 s of CPU.

Figures, ``signoff sim signoff/empas.toml blk_lsclamp --corner CORNER`` (schematic):

======================= ========= ========= =========
figure                  tt        ss_cold   ff_hot
======================= ========= ========= =========
keff_min                0.803     0.805     0.794
keff_max                0.818     0.819     0.813
i1_fs_ua                10.00     9.17      10.83
i1_lin_pct              0.46      0.37      0.62
i1_clamp_pct            0.093     0.054     0.162
ifollow_min_ua          4.95      4.87      5.01
clamp_margin_min_mv     72        61        92
clamp_margin_clamp_mv   50        41        66
ls_margin_min_mv        160       196       95
copy_err_pct            1.41      1.44      1.39
copy_err_fs_pct         0.32      0.32      0.31
copy_mirror_err_pct     0.006     0.005     0.019
i1r_ratio               0.600     0.600     0.600
isu_na                  31.1      29.1      33.5
vo_min .. vo_max (V)    0.64-1.17 0.65-1.19 0.61-1.14
vi_min .. vi_max (V)    0.42-0.68 0.44-0.70 0.40-0.65
vgc_min .. vgc_max (V)  1.26-2.14 1.40-2.24 1.05-1.99
iavdd_fs_ua             93.5      87.7      99.4
copy_compliance_v       2.87      2.63      3.07
copy_headroom_v         0.43      0.37      0.53
ipd_na                  0.06      0.00006   19.0
startup_us              0.59      0.52      0.90
step_us                 1.12      1.07      1.22
tran_dc_pct             0.07      0.03      0.19
======================= ========= ========= =========

clamp_margin_min_mv is taken over the grid points with VOUT - VIN >= 0.2 V, the macro's
operating range; at the clamp point (~40 nA) 2 x 4 UT is close to what the mirror's Vsg leaves,
and clamp_margin_clamp_mv is printed apart.

Crossings, run once outside signoff with the same deck and the kit's sections chosen by hand
(ss at 125 C and 3.0 V; ff at -40 C and 3.6 V; ff at 125 C and 3.0 V; ss_cold with bcs
resistors; ff_hot with wcs resistors). Over these five: keff_min 0.784 to 0.814, keff_max
0.804 to 0.828, i1_fs_ua 8.73 (ss, 125 C) to 11.38 (ff, -40 C), i1_lin_pct <= 0.61,
i1_clamp_pct <= 0.20, clamp_margin_min_mv >= 64, ls_margin_min_mv >= 89, ifollow_min_ua
>= 4.81, isu_na 29.1 to 33.5, vgc_max <= 2.25 V, copy_compliance_v >= 2.47 V (ff at 125 C
and 3.0 V; 2.51 V for ss at 125 C), ipd_na <= 19, startup_us <= 0.98, step_us <= 1.30,
tran_dc_pct <= 0.22.

Mismatch, six seeds at tt with the kit's mismatch sections, outside signoff: keff_min 0.791 to
0.807, i1_fs_ua 9.93 to 10.02, i1_lin_pct <= 0.50, i1_clamp_pct <= 0.11, copy_mirror_err_pct
0.49 to 1.27 (random mirror error: a gain error of the copies), clamp_margin_min_mv >= 70,
startup_us <= 0.67.

Numbers for the core
--------------------

* I1 at full scale (VIN 1.0 V, VOUT 3.3 V): 10.0 uA at tt, 9.2 uA at ss_cold, 10.8 uA at
  ff_hot (8.7 to 11.4 uA over the crossings). The copies carry I1 + ISU, ISU ~30 nA.
* Effective k: (V_O - V_I) = 0.79 to 0.83 x 0.4 x (VOUT - VIN), i.e. k_eff 0.32 to 0.33.
* V_O 0.61 to 1.19 V (VOUT - VIN >= 0.2 V), V_I 0.40 to 0.70 V over the grid and corners.
* Copy outputs (I1X, I1R, I1O, I1LO, I1LI): within 1% of their value up to 2.63 V at ss_cold,
  2.87 V at tt, 3.07 V at ff_hot at full scale (AVDD - 0.37 to 0.53 V), and down to 2.47 V in
  the crossing ff, 125 C, AVDD 3.0 V; no bias line and no VG enters this headroom.
* IO1, II1 are NMOS diodes 8u/2u: 0.72 to 0.89 V at full scale over the three corners.
* AVDD current of the three blocks at full scale, copies into the loads included: 88 to 99 uA
  (architecture budget for these lines: 105 uA). IBIAS 5 uA comes from its own pin.
* Start-up: the clamp is within 2% <= 0.98 us after EN at VOUT - VIN = 0.2 V, and <= 1.30 us
  after VOUT steps from 1.675 to 2.3 V at VIN 1.8 V, in every run above.

Use inside the whole macro
--------------------------

In the macro, PCAS biases the quad's output cascodes (50/1 um, 25 fingers) and its I4 copies,
not the 100/8 um output device named above, which the quad no longer has. At ss_cold the level
shift wakes about 0.6 us after the clamp (PB settles late at -40 C): meanwhile V_O = V_I = 0, the
clamp's mirror goes to its off side and restarts from the 30 nA start-up current, so the
macro's ``sim wake ss_cold`` gave startup_us 3.2 us against the block's 0.52 us. PB is now fed
by eight NB units into eight PMOS units (4 uA more), and a deck of the macro's case (EN at
VOUT - VIN = 0.2 V, ss_cold) then gave 1.5 us (doc/failures.rst).
