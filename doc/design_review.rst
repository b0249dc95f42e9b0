Design review
=============

The plan's review found R1 to R10 in its first round and R11 to R19 in its second, on the first
cut run over the whole range (failing case, severity and the plan's fix as in the specification's
review). S1 is a case from a second reading of the plan, and N1 to N4 are the findings of one fresh
reviewer on the whole-range change before it was built (doc/notes/whole_range.rst). L1 is the
slip in the drawn core's script that the layout fault plants. R30 to R41 are the findings (F1 to
F12) of one fresh reviewer who read the circuit plan of the window's end loop against the
specification before it was built (a reading, with small ngspice checks of its own); the loop
was then built and withdrawn (doc/failures.rst, fourth attempt). R42 and R46 are the fourth
round's findings on the clamp's start-up; R47 to R50 are faults found on the built macro off its
nominal point. This table
keeps, for each, what was built, the run that covers it and what that run gave. Figures up to
the whole-range change are from the schematic (kit devices with junction areas and estimated wire
loads); since the core empas_quad was drawn, ``sim`` and ``run`` simulate its extraction, and the
rows R16, R17 and L1 say which they give. The five corners are tt, ss_cold, ff_hot, ss_hot and ff_cold, in that order where five
figures are given. Rows R1 to R10 keep the first cut's figures (three corners); the whole-range
change moved several of them, and rows R11 on, the README and the notes give the present ones. ``sim BENCH CORNER`` is
``signoff sim signoff/empas.toml BENCH --corner CORNER``; ``run`` is the whole
``signoff run signoff/empas.toml`` of CI (its figures are in build/signoff/empas/report.json and
in the README's table).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 20 20

   * - id
     - failing case
     - severity
     - fix built (or why none)
     - covered by
     - result
   * - R1
     - PMOS-pair clamp cuts off on the divided inputs; an NMOS pair on plain 5 uA followers caps
       I1 at 5 uA
     - blocker
     - NMOS pair (diode side on V_O, R0 side on V_I) under a self-cascoded PMOS mirror (a fixed
       PCAS cascode lost its margin at 125 C below 5 uA: doc/notes/front_end.rst); each NMOS
       follower's sink is 5 uA plus a 1:1 copy of I1
     - ``sim blk_lsclamp`` at tt, ss_cold, ff_hot over VIN 1.0 to 1.8 V, VOUT 1.675 to 3.3 V;
       transfer in ``run``
     - followers carry 4.87 to 5.07 uA; clamp devices 61 to 92 mV above saturation for
       VOUT - VIN >= 0.2 V; I1 within 0.37 to 0.62% of FS of a straight line; I1 = 9.17, 10.0,
       10.83 uA at full scale (doc/notes/front_end.rst). ``run``: slope_linearity 0.78 / 0.86 /
       1.36% of FS (tt / ss_cold / ff_hot), 0.76 to 1.01% over ten mismatch samples
   * - R2
     - the clamp loop rests at I1 = 0 after power-down; restart from leakage takes 0.1 s
     - blocker
     - start-up sink of 29 to 34 nA into the mirror's diode node, and the mirror's gates parked
       on their on side in power-down (the copies are blocked by their upper devices)
     - wake bench, startup_us, every corner; clamp row
     - ``run``: startup_us 1.52 / 1.73 / 1.12 us (tt / ss_cold / ff_hot); ss_cold needed PB from
       eight units (doc/failures.rst). Clamp row 0.32 / 0.57 / 0.37% of FS, 0.21 to 0.57% over
       the mismatch samples
   * - R3
     - servo plant gain spans 100x; a fixed-GBW OTA gets -25 deg at ss_cold, 0.2 V, or is too
       slow at ff_hot, 2.3 V
     - blocker
     - OTA tail and second stage from 1.6 I1 plus a 0.25 uA floor; nulling resistor of 80 kOhm,
       above 1/gm2 at the lowest current, so the zero stays left; M8's drain node ~0.1 pF; a
       60 nA sink on M8's drain keeps the loop from limit-cycling at the clamp point, where I1
       is the start-up current alone (doc/failures.rst)
     - servo bench at the five VOUT - VIN points, every corner; wake bench at ss_cold, 0.5 V and
       ff_hot, 2.3 V
     - ``run``: phase margin 62.3 / 60.3 / 65.0 deg (tt / ss_cold / ff_hot, lowest of the five
       points); crossover 92 kHz to 2.9 MHz (``sim servo``); wake err_pct 0.004 to 0.31%
   * - R4
     - pedestal Vds = VBE - Vgs drifts from 89 mV cold to 0 hot
     - major
     - replica: M9 (five triode units) under a follower at 0.6 I1 sets VP through an npn13G2
       emitter follower (collector clamped: BVceo), so the pedestal follower M13 on M11 (two
       units, 0.24 I1) sits at the same 0.6 VREF; followers' drains cascoded to the replica's
       level
     - ``sim blk_quad`` at ss_cold (-40 C), tt and ff_hot (125 C) printing Vds9 and Vds11;
       transfer tlin and peak at ss_cold and ff_hot in ``run``
     - Vds11 = 57.7 / 58.5 / 59.3 mV at full scale and 52.9 / 54.2 / 55.8 mV at I1 = 2.2 uA
       (ss_cold / tt / ff_hot), within 0.7 mV of the replica's Vds9. At 125 C on the slow corner:
       ss_hot, a locked corner since R11
   * - R5
     - the difference mirror falls to zero at every reset and recovers slowly: 4.6 to 6.1% of
       peak at ff_hot
     - major
     - the difference diode carries I3 - I4/2 (never zero), the output removes 25 x I4/2 by a
       copy of I4, so every term goes to zero with I1; small cascoded mirror gate (2/1 um
       diode, 25 fingers of it at the output); cascodes keep the reset step off the mirror node
     - transfer at VIN 1.8 V, VOUT 2.3 V and at full scale, tt and ff_hot
     - ``run``: ramp_linearity 1.58 / 1.08 / 2.05% of peak (tt / ss_cold / ff_hot), 1.18 to
       2.03% over the mismatch samples
   * - R6
     - ramp follower degeneration compresses the ramp: tlin 2.8 to 3.6% from this alone
     - major
     - pedestal 60 mV, ramp end near VREF (swing ~68 mV of VR), and the ramp and pedestal
       branches at 0.4 I1 so that their 200/2 um followers stay in weak inversion at every I1
     - transfer tlin and lin at ss_cold and ff_hot in ``run``
     - ``run``: ramp_linearity 1.08% at ss_cold, 2.05% at ff_hot; slope_linearity 0.86 and
       1.36% of FS there
   * - R7
     - body effect: V_O - V_I = 0.83 k dV, FS 33 uA with the planned R0
     - major
     - effective k measured, R0 = 75 kOhm (rppd) sized from it for I1 = 10.0 uA at tt full scale
     - ``sim blk_lsclamp`` (k_eff) at three corners; tran ipk_fs_ua at tt
     - k_eff / k = 0.79 to 0.83 (k_eff 0.32 to 0.33); ``run``: tran ipk_fs_ua 41.7 uA at tt,
       37.1 at ss_cold, 44.4 at ff_hot
   * - R8
     - VG highest hot: VG ~ 2.6 V at full scale, beyond the OTA at AVDD 3.0 V, ff 125 C
     - minor
     - none yet beyond a PMOS second-stage load that reaches AVDD - 0.1 V; checked by the crossing
       run below
     - ``sim blk_quad ff_hot --at vdd=3.0`` (outside CI, bench I1 = 10 uA)
     - VG reaches 2.94 V with Vds8 = 101.9 mV (1.9% low) at AVDD 3.0 V: the OTA runs out of
       headroom there; at ff_hot, AVDD 3.6 V, VG = 3.01 V and Vds8 = 100.05 mV. Closed by R11 and
       R13 (wider triode devices, the OTA's ceiling); the crossing ff, 125 C, AVDD 3.0 V is in
       doc/notes/crossings.rst
   * - R9
     - power-down: 0.36 uA through the bench's 10 MOhm and 0.34 to 0.7 uA of CLK switching
     - major
     - series switch at IBIAS opened by EN; CLK gated by EN in the DVDD-side NAND ahead of the
       shifter; each pin's power-down current printed
     - supply bench at ff_hot, CLK running, mean over whole cycles
     - ``run``: ipd_ua 0.032 uA at ff_hot (``sim supply ff_hot``: AVDD 0.029, DVDD 0.0012, VOUT
       0.0005, VIN 0.0003, IBIAS 0.0003 uA)
   * - R10
     - three cycles a point measure the servo's settling, not linearity
     - minor
     - each grid point holds 6 us; the measured cycle starts 3.2 us after the move; the bench
       prints the measured cycle's slope against the next (settle_pct)
     - transfer, settle_pct
     - settle_pct 0.09 / 0.02 / 0.18% of FS (tt / ss_cold / ff_hot; ``sim transfer``), within
       0.2%; the clamp point comes from the nearest point and holds 14 us, as the servo runs on
       its floor current there
   * - R11
     - the first cut at ss, 125 C, AVDD 3.0 V: VG on the rail, Vds8 120 mV, peak 27.4 uA, ramp
       linearity 5.9%
     - blocker
     - corner ss_hot locked; every triode device widened (M8, M9 ten 1/10 um units, M10, M11
       eight) and the OTA's bias, tail and load five times wider (doc/notes/quad.rst)
     - every locked row at ss_hot; ``sim blk_quad ss_hot``
     - ``run`` at ss_hot: slope_linearity 1.33% of FS, ramp_linearity 1.47%, function 35.6 uA, servo 69.4 deg, wake 1.20%; ``sim blk_quad ss_hot``: VG 1.95 V at full scale against a ceiling of 2.60 V
   * - R12
     - zero sense current: the NMOS removal sink on ISLOPE leaves saturation below VSUM ~0.15 V;
       ramp linearity 3.06 / 4.43% (tt / ff_hot), ISLOPE 2.7 uA at each cycle's start
     - blocker
     - no device sinks from the pin: the removal is made at the output cascode's source PO, where
       an NMOS has > 1.5 V of headroom; every macro bench runs with zero sense current (tran: a 0
       to 40 uA sawtooth)
     - transfer at zero sense current, every corner; tran
     - ``run``: ramp_linearity 2.82 / 2.59 / 1.75 / 1.47 / 3.34% (ff_cold open, R14), clamp 0.0009 / 0.0006 / 0.0008 / 0.0006 / 0.0011% of FS, all with no sense current; ISLOPE starts each cycle at the designed ~4% of the peak
   * - R13
     - the VG ceiling is the OTA's linear range: its 8/4 um load at 1.6 I1 leaves saturation 0.6
       to 0.9 V below AVDD
     - blocker
     - the OTA's load, tail and bias diode five 8/4 um fingers (same currents); the quad bench
       finds the ceiling (the highest VG with Vds8 within 0.2% of VREF) by raising its I1
     - ``sim blk_quad`` at every corner (vg_ceil, vg_margin)
     - ``sim blk_quad``: ceiling 2.63 / 2.14 / 3.06 / 2.60 / 2.28 V, margin 1.19 / 0.79 / 1.34 / 0.65 / 1.06 V, positive at every corner
   * - R14
     - the overdrive spans 16 to 19x; width and window must be chosen as a pair; a wider M8 nears
       saturation at ff_cold, 0.2 V
     - major
     - width from ss_hot against the ceiling (ten units), window kept at the 0.6 VREF pedestal
       with the branches doubled and the output ratio at 13.75; OTA Cc 4 pF and degenerated
       input pair for the wider M8
     - corner ff_cold locked; transfer and servo at ss_hot and ff_cold
     - ``run``: servo_stability 62.4 / 56.2 / 63.9 / 69.4 / 46.9 deg (ff_cold lowest); ramp_linearity at ff_cold 3.34% of peak: open, on signoff/pending after three recorded attempts (doc/failures.rst)
   * - R15
     - the ramp's swing is Ir T / C, not set from VREF; at MIM bcs the window widens
     - major
     - not built: an end loop (S3 against X at each edge) was built and withdrawn, its offset
       spreading the peak 28 to 58 uA over mismatch samples and its preset missing wake at
       ss_hot and ff_cold (doc/failures.rst); on signoff/pending as ramp_swing_vref
     - transfer at ff_cold; wake at every corner
     - open: signoff/pending (ramp_swing_vref)
   * - R16
     - an output cascode carrying I3 - I4 has a designed zero at reset and restarts late
     - major
     - a start current above the paths' mismatch: the removal leaves the cascode 0.91 I4 (~12% of
       the peak) at each cycle's start (0.41 I4 until the drawn core's mismatch samples at ff_cold
       bent the ramp where a sample started near zero); a dump path (XPK, one-finger XNK) holds its
       source node PO when the net current is negative and is released at the ramp's start
     - ``sim blk_quad`` at every corner (ioff, vpo_min); the quad bench over ten samples at tt and
       ff_cold in ``signoff run signoff/empas_quad.toml``
     - extracted: PO's lowest voltage 2.63 / 2.38 / 2.83 / 2.23 / 2.98 V (it never collapses); the
       output's start 12.1 / 12.0 / 13.4 / 12.8 / 12.0% of the peak at full scale; every sample
       of the core's row holds (1.06 to 1.39%)
   * - R17
     - the drawn core's row (slope against I1) could hardly fail
     - major
     - the core's row is ramp linearity in time (locked); its bench (benches/quad.sp, bench quad)
       drives the core's VR with a ramp and runs on the extracted layout (layout/empas_quad.tcl)
     - ``signoff run signoff/empas_quad.toml``
     - SIGNOFF PASS: zero DRC errors, LVS match; core_ramp_linearity 1.28 / 1.07 / 1.14 / 1.16 /
       1.14% (extracted), 1.11 to 1.39% over ten samples at tt and 1.06 to 1.23% at ff_cold.
       The first drawing read 9.9% at ff_cold (doc/failures.rst, "The drawn core")
   * - R18
     - the tran peak was each cycle's maximum, the reset glitch after the edge
     - minor
     - the ramp's peak is read before the reset (cycle::rampend: the largest sample of the
       cycle's last 10%), in tran, transfer's full scale and tlin; the clamp point still counts
       any current of the cycle
     - tran at every corner; tests cycle-5.3 to 5.6, post_tran-1.5, post_transfer-1.7 (a glitch
       twice the ramp's height after each edge)
     - ``run``: function 39.6 / 34.6 / 43.8 / 35.6 / 43.5 uA (ramp read before the reset); the tests pass
   * - R19
     - ff, -40 C: the transient stops with a timestep too small named in the npn13G2
     - major
     - cause: the edge delay's trip detector output XN (too little capacitance against its
       Miller coupling into the high-impedance DL), not the npn; a 26.5 fF cap_cmim on XN; later,
       the NOR3 behind P (its inner node thrown by Newton): stack reordered, 54 fF on P and RSTN
     - every bench at ff_cold
     - ``run``: every bench runs to its end at the five corners and over the ten samples at tt (ff_cold: slope_linearity 0.51%, wake 0.769%, function 46.5 uA); four stalls of this kind met on the way, the last in the NOR3 (doc/failures.rst)
   * - S1
     - (second reading of the plan) zero sense current: both permitted output schemes need a sink
       at ISLOPE, which cannot hold near 0 V (16 uA at VSUM = 17 mV in one case)
     - blocker
     - as R12: the difference is formed at the cascode's source; transfer runs with no sense
       current
     - transfer at every corner with zero sense current
     - as R12
   * - N1
     - (review of the whole-range change) the end loop from a fixed preset does not settle by
       EN + 5 us
     - major
     - confirmed in ``sim wake`` (3.80% at ss_hot, 2.24% at ff_cold with the loop); the loop was
       withdrawn (R15)
     - wake at every corner
     - ``run`` (open-loop ramp): wake 0.18 / 0.01 / 0.21 / 1.20 / 0.18%
   * - N2
     - a ratio of 40 on a 0.3 I1 pedestal raises the output's AVDD current past 280 uA
     - major
     - ratio 13.75 with the 0.6 VREF pedestal kept (the branches doubled instead)
     - supply at tt
     - ``run``: supply_current 222.5 uA at tt
   * - N3
     - the plan gave M9 as ten units and as eight
     - minor
     - M9 ten units with the pedestal at 0.6 VREF; the plan's text corrected
     - ``sim tran`` (peak at every corner)
     - see R11 and R14
   * - N4
     - "40 x I4/2" read as the whole removal would leave 60 uA at reset
     - minor
     - the plan now says that the difference diode carries I3 - I4/2 (built: I3 - 5 I4/8 with the
       removal at PO); the quad bench prints the start current
     - ``sim blk_quad`` (ioff)
     - see R16
   * - L1
     - a slip in the layout script: a triode unit wired to the wrong branch, so the quad's devices
       no longer have the schematic's widths while the layout still draws and passes DRC
     - major
     - the planted fault quad_unit_branch (tests/faults/quad_unit_branch.patch: one unit of each
       triode line on S4 instead of S3, M10 drawn with six units and M11 with ten), rebuilt by
       ``make layout`` on a copy
     - ``signoff run signoff/empas_quad.toml`` (faults: the lvs check)
     - caught: LVS fails on the patched layout and passes on the clean one
   * - R20
     - ``make`` on a clean clone simulated the drawn core before anything built it
     - major
     - ``make`` (the main job) builds the layout and the sequencer first, then runs the six
       benches of the locked rows at tt side by side, one run folder each (build/main/), and ends
       with one table of their rows and runs
     - ``make`` on a clean clone
     - see doc/cpu.rst (its time on a clean clone)
   * - R21
     - the ramp's swing is Ir T / CR with Ir from IBIAS: peak/I1 spreads ±16% over the corners and
       follows IBIAS one to one
     - blocker
     - open: an end replica and a duty-lock loop (circuits/empas_vre.spice, empas_end.spice) were
       built and withdrawn twice: the macro's DC point did not converge with them (fourth
       attempt); joined again with that fixed, the wake row missed from the loop's fixed preset,
       ramp_linearity read 3.31% at tt and the decks took 2.7 times the CPU (fifth attempt;
       doc/failures.rst; signoff/pending: ramp_swing_vref)
     - the project's peak/I1 rows, once built; today's spread printed by tran (pk_i1) and pkvar
     - open; with the loop (fifth attempt, a working copy), ``sim pk``: peak/I1 -1.2 to +0.6% over
       the five corners, ``sim pkvar tt`` 1.22% at most. Without it, ``sim pkvar tt``: IBIAS 4 / 6 uA
       -17.2 / +18.3%, VREF 95 / 105 mV +3.7 / -3.4%
   * - R22
     - wake-up: while HOLD holds the ramp, ISLOPE reaches about twice the settled peak for 1 to
       2 us
     - major
     - the output held off while HOLD holds the ramp: XPOC's gate on its own source and PO's
       current into a twin XPH to AVSS, released at HOLD's fall (doc/notes/quad.rst, "Output
       hold"); the clamp's start-up enable made fast enough that the core has settled by the
       release (doc/failures.rst)
     - wake at every corner: the project's row wake_defined (wake_peak_pct, at most 100%), two
       wakes (a long and a 300 ns power-down) at VOUT - VIN = 0.5 and 2.3 V
     - ``run`` (clean-clone CI of 2026-12-24; schematic blocks, extracted core, sequencer
       co-simulated): wake_peak_pct 99.0, 99.4, 98.4, 97.2, 99.7% (before: 145 to 206%); wake row
       0.015 to 1.54%; startup 1.33 to 1.63 us
   * - R23
     - each clock edge: a glitch before the reset and a dip after it, recovered over 100 to 150 ns
     - major
     - open (signoff/pending: edge_glitch; the ramp-linearity rows' misses are this recovery)
     - tran and transfer, once built
     - open
   * - R24
     - a stopped clock lets the ramp run on to about 4x full scale
     - major
     - a missing-edge detector in the ramp block: a timer restarted at every edge and sampled
       each cycle; ~1.09 periods without an edge steer Ir away from CR until the next edge, and a
       stop of any length stays tripped (doc/notes/ramp.rst, "A stopped clock")
     - stopclk at every corner (CLK held low, then held high, 5.5 us each, full scale): the
       project's rows stop_clock_peak (at most 125% of the settled peak) and stop_clock_restart
       (the first cycle's slope within 2%)
     - ``run`` (clean-clone CI of 2026-12-24): stop_peak_pct 111.8 to 116.5%, restart_err_pct
       0.14 to 0.31% at the five corners (before: the ramp ran on to 155 uA, ~370%)
   * - R25 to R28
     - the sampled loop and the end replica of the window's end from VREF (integrator, VP
       loading, VG's load and the clamp's copy, the comparison's load on X and S3)
     - major
     - open, with R21; the reviewer's findings on the loop's circuit plan are R30 to R41
     - as R21
     - open
   * - R29
     - a wake overshoot window that ends at a bench source's early release misses the overshoot
     - minor
     - the sequencer drives HOLD in the wake bench (d_cosim, its own release at the fourth
       rising edge after EN, printed as release_edge); the overshoot's window runs from EN to the
       end of the first judged cycle, for each of the two wakes
     - wake at every corner (row wake_defined)
     - ``run``: release_edge 4, release_us 3.65 at the five corners; wake_peak_pct as R22
   * - R30
     - F1: the planned comparator (mirror-loaded first stage) trips 320 to 380 ns after VA's slow crossing of VRE, longer than the pump's DN window, and its spread over corners and IBIAS is +-3 to 5% of the swing
     - blocker
     - two diode-loaded stages that never reach a rail, then a mirror stage and a common source at the mirror's balance: 58 to 74 ns at the five corners (a deck of the comparator alone); DN ended at the edge by a latch, so the comparator's fall after the reset does not count
     - the peak/I1 rows, once the loop is in the core
     - end loop withdrawn (doc/failures.rst, fourth attempt); open with ramp_swing_vref
   * - R31
     - F2: from power-down the preset (one 1 uA diode) cannot bring VU and VGH down to PB's level before the loop starts
     - blocker
     - CU 0.9 pF and a 0.1 pF hold instead of 3.5 pF, a four-unit preset diode at 4 uA, and the loop released at the first edge after EN + ~0.5 us
     - wake at every corner
     - fifth attempt (doc/failures.rst): the point converged with ``rshunt=1e11``; ``sim wake``
       then missed at ss_cold, ss_hot and ff_cold with the loop released ~0.5 us after EN (it chased
       the core's start-up), and at all five corners with it released ~2.5 us after EN (two
       corrections from a preset -9 to -31% off at 0.5 V); open
   * - R32
     - F3: loop gain 0.44 to 0.88 over the corners, UP limited to 6.5 to 10% of Ir a cycle: ss_hot 3 to 4% off in the first judged cycle
     - major
     - DN and UP are copies of Ir, so the gain follows gm; the lock at 3/4 of the cycle widens UP's linear range to -25%; bounds at 1/2 and 2 times the preset
     - wake at ss_hot, ss_cold, ff_cold, IBIAS 4 uA
     - confirmed in the fifth attempt: the first ramps' errors decayed by 0.3 to 0.45 a cycle with an
       overshoot, and the wake row missed (R31); open
   * - R33
     - F4: a late or missing edge leaves DN on; a stopped clock is not bounded; a preset after a stop brings the preset's error back
     - major
     - Ir bounded at 1/2 and 2 times the preset; a stopped clock presets the loop (freezing it instead leaves no defined DC point); the ramp's bound is signoff/pending stopped_clock
     - a tran variant with the clock stopped
     - the ramp's bound is built in the core (R24); the rest open with the loop
   * - R34
     - F5: at I1 = 0 (VOUT below VIN) VRE floats and the pump winds Ir up
     - major
     - a keep-alive on the replica's source (a quarter of XKA3) and the bounds on Ir
     - transfer (the clamp point), wake case d
     - open with the loop
   * - R35
     - F6: eight replica units and a 0.8 I1 clamp copy take the servo margin to ~42.6 deg and start-up to ~2.0 to 2.1 us
     - major
     - a quarter-size replica: two units, ME 50/2 um, one clamp finger (+3% on ISU, ~0.09 pF on VG)
     - servo and startup at every corner
     - fifth attempt: ``sim servo ss_hot`` 71.0 deg; startup 1.61 to 2.04 us over the corners once
       the loop's bias filters were made light (2.04 at ss_cold, above the 2 us row); open
   * - R36
     - F7: a diode replica's drain sits ~0.3 V below M12's (+0.9 to 1.8 mV), and the npn copy carries 5.75 against 5.5 uA
     - major
     - the npn copy dropped (R37); the replica's drain was first cascoded to D3's level, then made a plain diode again (the cascode's high-impedance node did not converge), its share taken up at tt by the feed finger's width
     - the quad bench's s3end figures
     - open with the loop
   * - R37
     - F8: two npn13G2 followers differ by 3.5 mV (1 sigma) in Vbe: ~6% of the peak
     - major
     - VQ is a unity-gain buffer of VP (160 um2 input pair, gates alone on VP) that takes a copy of IL
     - pk over the ten samples, once in the core
     - open with the loop
   * - R38
     - F9: the comparator's ~0.3 pF on VA changes CL's ratio
     - minor
     - CL sized on its total: l tuned in ``sim pk tt`` until the main ramp ended at VRE
     - the quad bench's s3end figures
     - done in the withdrawn loop
   * - R39
     - F10: the replica's triode units sit outside the drawn common-centroid quad
     - minor
     - none yet: the units are schematic
     - layout, once the loop is in the core
     - open
   * - R40
     - F11: benches that stand in for the clamp's copies need the replica's copy, and room for the loop to settle
     - minor
     - model_core, blk_quad, blk_lsclamp and model_fe given the copy's stand-in in the withdrawn loop
     - model at every corner
     - open with the loop
   * - R41
     - F12: a NOR preset latch has no DC state; P gains four gates
     - minor
     - no latch: the watchdog node W, charged by the edge pulse once EN is ~0.5 us old, sets the preset; P buffered into PX
     - the DC point of every deck
     - the DC point failed for other reasons (fourth attempt); in the fifth it converged in every
       deck with a 100 GOhm shunt on every node (doc/failures.rst); open with the loop
   * - R42
     - the clamp, a self-biased loop, has a DC state with EN high at ss_cold (I1 = 24 pA with
       VOUT above VIN); the transient never starts
     - blocker
     - a start-up that leaves no off equilibrium: 1 uA into the pair's gate VGC while a
       comparator of V_O and V_I says V_O is above V_I (~14 mV) and a copy of I1 is below
       ~0.15 uA; off at the clamp point and once I1 is on (doc/notes/front_end.rst, "Start-up
       from any state")
     - clampstart at every corner: VGC at 0 or 0.4 V, ISU and GU at AVDD or 0.5 V below it, held
       to 3 us, then released, at VOUT - VIN = 0.2 and 2.3 V (row clamp_start, at most 50 us);
       a 300 ns power-down (row clamp_start_short_pd, at most 2 us); wake's start-up cases; the
       clamp rows (transfer) with the start-up in the core
     - ``run`` (clean-clone CI of 2026-12-24): start_us 3.30 to 4.25 us, short_pd_us 1.07 to
       1.62 us at the five corners (before the enable's fix, ``sim clampstart ss_cold``: 2.08);
       the landed clamp took 9 to 30 us from the same holds at tt
   * - R46
     - every ``.ic`` within 2 us cannot be met with the mirror off; a start-up strong enough for
       it would sit in ISLOPE at the clamp point
     - major
     - the ``.ic`` starts held to 50 us, the real entries (long and short power-down, VOUT
       leaving the clamp) to 2 us; the start-up gated by V_O against V_I and ended at ~1.5% of
       full scale
     - clampstart (both rows), wake (startup), transfer (clamp, clamp_mismatch)
     - as R42; ``run``: startup 1.33 to 1.63 us, clamp 0.0027 to 0.0042% of FS at the five
       corners, clamp_mismatch 0.0023 to 0.0029%
   * - R47
     - wake at 0.2 V, EN before an edge: 66 to 182% off
     - major
     - boost of DR and the followers while held
     - wake (case c)
     - ``run``: err_pct 0.49 to 0.77%, five corners
   * - R48
     - exit from a long clamp stay: 2.4 us
     - major
     - X held near 1 V (XDX)
     - wake (case d)
     - ``run``: startup 1.11 to 1.65 us, five corners
   * - R49
     - ss_hot full scale, mismatch: to 2.6%
     - major
     - OTA with tracking Rz, undegenerated
     - wake_fs_mismatch
     - ``run``: 0.29 to 0.57%, six samples
   * - R50
     - IBIAS behind the figures unstated
     - minor
     - operating conditions name the source
     - datasheet
     - no run

