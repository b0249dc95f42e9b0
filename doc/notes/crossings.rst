Crossings of the specification's ranges
=======================================

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges
allow beyond the five locked corners: ``make crossings`` (``signoff sim crossings/crossings.toml
BENCH --corner CORNER --samples 0``; the corners are defined in ``crossings/crossings.toml``).
Every figure is from the schematic, on the tree of the sign-off run of 2026-12-22, and from the
run named by its bench and corner (``blk_quad x_tt_3v0`` is ``signoff sim
crossings/crossings.toml blk_quad --corner x_tt_3v0``).

=================  ======  =====  ==============  ====  =====  =====  ===============
corner             MOS     temp   AVDD / DVDD     R     MIM    HBT    what it crosses
=================  ======  =====  ==============  ====  =====  =====  ===============
x_ff_hot_3v0       ff      125 C  3.0 / 1.08 V    bcs   bcs    bcs    fast and hot at the lowest supply
x_tt_3v0           tt      27 C   3.0 / 1.08 V    typ   typ    typ    typical, lowest supply
x_tt_3v6           tt      27 C   3.6 / 1.32 V    typ   typ    typ    typical, highest supply
x_ss_cold_3v6      ss      -40 C  3.6 / 1.32 V    wcs   wcs    wcs    slow and cold at the highest supply
x_ff_cold_mimwcs   ff      -40 C  3.6 / 1.32 V    wcs   wcs    bcs    fast and cold, MIM at the other extreme
=================  ======  =====  ==============  ====  =====  =====  ===============

Slow and hot at the lowest supply (ss_hot) and fast and cold with MIM bcs (ff_cold) are locked
corners, judged in every sign-off run.

Front end: ``blk_lsclamp``
--------------------------

=======================  ============  ========  ========  =============  ================
figure                   x_ff_hot_3v0  x_tt_3v0  x_tt_3v6  x_ss_cold_3v6  x_ff_cold_mimwcs
=======================  ============  ========  ========  =============  ================
keff_min                 0.793         0.802     0.803     0.806          0.815
keff_max                 0.812         0.818     0.819     0.820          0.828
i1_fs_ua                 10.78         9.98      10.03     9.22           9.33
i1_lin_pct               0.60          0.44      0.47      0.40           0.40
i1_clamp_pct             0.152         0.091     0.097     0.058          0.058
ifollow_min_ua           4.95          4.92      4.98      4.94           4.99
clamp_margin_min_mv      92            72        73        62             61
ls_margin_min_mv         94            160       164       201            201
copy_compliance_v        2.47          2.57      3.17      3.23           3.24
startup_us               0.92          0.65      0.66      0.47           0.52
step_us                  1.25          1.13      1.10      1.04           1.04
ipd_na                   14.7          0.03      0.12      0.0002         0.50
tran_dc_pct              0.18          0.07      0.07      0.03           0.03
=======================  ============  ========  ========  =============  ================

Ramp and level shifters: ``blk_ramp``
-------------------------------------

=======================  ============  ========  ========  =============  ================
figure                   x_ff_hot_3v0  x_tt_3v0  x_tt_3v6  x_ss_cold_3v6  x_ff_cold_mimwcs
=======================  ============  ========  ========  =============  ================
reset_ns                 12.4          13.8      15.9      17.3           17.1
swing_mv                 67.9          60.2      60.3      55.3           55.2
start_mv                 2.40          1.00      0.62      0.53           0.50
vce_min_v                0.60          0.83      0.84      1.00           0.87
vce_max_v                0.63          0.86      0.87      1.03           0.90
lvl_delay_ns             1.76          2.09      1.33      1.47           1.00
ipd_na                   5.1           0.02      -0.006    -0.10          0.04
ramp_tlin_pct            0.014         0.013     0.015     0.016          0.013
=======================  ============  ========  ========  =============  ================

The reset pulse is 12 to 17 ns, below the plan's 20 to 50 ns since the edge delay runs at 4 uA
(doc/notes/ramp.rst): the switch's time constant with CR (~3 ns) still settles within it, and
start_mv, VR - VP 5 ns after the switch opens, stays at 2.4 mV or below (0.5 to 1.0 mV but at
ff, 125 C, 3.0 V, where the pulse is shortest). ipd_na at ss_cold is leakage at the level of the
integration's rounding.

Quad, OTA and output: ``blk_quad``
----------------------------------

=======================  ============  ========  ========  =============  ================
figure                   x_ff_hot_3v0  x_tt_3v0  x_tt_3v6  x_ss_cold_3v6  x_ff_cold_mimwcs
=======================  ============  ========  ========  =============  ================
i1_fs_ua                 10.81         10.01     10.05     9.25           9.35
vg_fs (V)                1.714         1.440     1.443     1.358          1.215
vg_ceil (V)              2.533         2.366     2.887     2.530          2.278
vg_margin (V)            0.820         0.926     1.444     1.172          1.063
vov_lo (V)               0.372         0.297     0.299     0.268          0.254
tlin_lo_pct              0.85          1.15      1.11      1.07           1.21
tlin_fs_pct              2.14          1.33      1.51      0.59           2.77
ioff_lo_pct              8.0           6.7       6.7       7.8            8.0
ioff_fs_pct              6.8           5.8       5.8       6.2            5.8
vpo_min_lo (V)           2.22          2.31      2.91      2.97           2.97
=======================  ============  ========  ========  =============  ================

The gate's margin to its ceiling stays at 0.82 V or more; at ff, 125 C, AVDD 3.0 V, where the
first cut's VG sat at 2.94 V with Vds8 1.9% off, VG is now 1.71 V against a ceiling of 2.53 V.
PO never collapses (2.2 V or more). The output's start (ioff, the best-fit line's value at the
ramp's start) is 5.8 to 8.0% of the peak here as at the locked corners (doc/notes/quad.rst).

What no block did
-----------------

No block stopped working and none missed a figure that its locked corners meet. Not run at the
crossings: the macro's benches (transfer, tran, wake), which run at the five locked corners only,
and mismatch.
