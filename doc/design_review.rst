Design review
=============

The plan's review found R1 to R10 (failing case, severity and the plan's fix as in the
specification's review). This table keeps, for each, what was built, the run that covers it and
what that run gave. All figures are from the schematic (kit devices with junction areas and
estimated wire loads; nothing is drawn yet). ``sim BENCH CORNER`` is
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
       (ss_cold / tt / ff_hot), within 0.7 mV of the replica's Vds9. The runs at 125 C on other
       corners were not made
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
       headroom there; at ff_hot, AVDD 3.6 V, VG = 3.01 V and Vds8 = 100.05 mV. Open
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
