# EMPAS

EMPAS is a dynamic slope-compensation macro for a 1 MHz peak-current-mode boost converter on IHP
SG13G2. Each clock cycle it turns a sawtooth into a compensation current ISLOPE whose slope follows
k·(VOUT − VIN), k = 0.4, the inductor's down-slope: 40 uA peak at VOUT − VIN = 2.3 V, zero when
VOUT falls below VIN, with a power-down pin (EN) and a defined wake-up. The technique is the
voltage-controlled triode MOS resistor: a servo amplifier holds the drain of a triode device at
VREF = 0.1 V while it carries I1 = k·(VOUT − VIN)/R0, and matched triode devices on the same gate
turn a ramp of fixed swing into a current whose peak scales with I1 at any overdrive (Han et al.,
"The design of a dynamic slope compensation circuit for boost DC-DC converter", section 3.3).

Every block is a hand-written SPICE subcircuit on the kit's hv MOS, rppd, cap_cmim and npn13G2
(`circuits/`), with estimated wire loads; nothing is drawn yet. HOLD, a port of the core
`empas_core`, holds the ramp in reset; the wake-up sequencer will drive it inside the macro, and
until it exists the benches drive it (from t = 0 to the first clock edge, and in the wake bench
to the second clock edge after EN). The benches are plain ngspice decks
(`benches/`), the measurements Tcl with tcltest tests (`meas/`, `tests/`).

## Block diagram

```
 VOUT ─[rppd ÷2/5]─[PMOS SF]─[NMOS SF, sink 5 uA + I1]─ V_O ─┐          empas_ls
 VIN  ─[rppd ÷2/5]─[PMOS SF]─[NMOS SF, sink 5 uA + I1]─ V_I ─┤
                                                             ▼
        NMOS pair + self-cascoded PMOS mirror: I1 = (V_O − V_I)/R0, 0 if < 0      empas_clamp
        copies: I1 → X, 0.6·I1 → DR, I1 → OTA bias, I1 → both follower sinks
                                                             │
 VREF ──► servo OTA (Miller, bias 1.6·I1 + floor) ──► VG ──┬─ M8 (10 units of 1/10 um): drain X at VREF
                                         empas_ota         ├─ M9 (10): replica, follower at 0.6·I1 → DR
                                                           ├─ M10 (8) under the ramp follower (gate VR)
                                                           └─ M11 (8) under the pedestal follower (gate VP)
 DR ─► npn13G2 emitter follower ─► VP        VR = VP + ramp (cap_cmim, reset to VP)  empas_ramp
 CLK·EN ─[empas_lvl]─► edge pulse (~16 ns) ─► reset;  HOLD, EN ─[empas_lvl]─► reset, power-down
 difference diode I3 − 5·I4/8, ×13.75 copy into PO; removal of the rest at PO;
 only the PMOS cascode from PO reaches ISLOPE (no sink on the pin)               empas_quad
 IBIAS (5 uA, switched by EN), NB, PB, PCAS, 30 nA start-up current              empas_bias
```

## Results

The sign-off run of CI (`signoff run signoff/empas.toml`, kind models) of 2026-12-22, on the
committed circuits: every figure below is from the schematic (transistors with junction areas and estimated
wire loads, no layout), at the five corners of the locked limits: tt (27 C, 3.3 V), ss_cold
(−40 C, 3.0 V), ff_hot (125 C, 3.6 V), ss_hot (125 C, 3.0 V, R0 low, MIM high) and ff_cold
(−40 C, 3.6 V, R0 high, MIM low). The benches drive ISLOPE with no sense current, except tran's
0 to 40 uA sawtooth. Rows not met stand in `signoff/pending` with their reasons.

| row (figure) | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | 10 mismatch samples at tt | status |
|---|---|---|---|---|---|---|---|---|
| slope_linearity (transfer.lin_pctfs) | ≤ 5% of FS | 0.50 | 0.47 | 0.70 | 1.33 | 0.43 | 0.38 to 0.63 | met (schematic) |
| slope_linearity_stretch | ≤ 2.5% of FS | 0.50 | 0.47 | 0.70 | 1.33 | 0.43 | | met (stretch) |
| ramp_linearity (transfer.tlin_pct) | ≤ 3% of peak | 2.82 | 2.59 | 1.75 | 1.47 | 3.34 | 2.71 to 2.97 | missed at ff_cold; pending after three attempts |
| clamp (transfer.ineg_pctfs) | < 1% of FS | 0.0009 | 0.0006 | 0.0008 | 0.0006 | 0.0011 | 0.0008 to 0.0010 | met (schematic) |
| wake (wake.err_pct), HOLD from the bench | ≤ 2% | 0.18 | 0.01 | 0.21 | 1.20 | 0.18 | | met (schematic, no sequencer yet) |
| startup (wake.startup_us) | ≤ 2 us | 1.80 | 1.62 | 1.70 | 1.22 | 1.80 | | met (schematic) |
| pd_current (supply.ipd_ua) | ≤ 0.5 uA | | | 0.034 | | | | met (schematic) |
| supply_current (supply.iavdd_ua) | ≤ 280 uA | 222.5 | | | | | | met (schematic) |
| function_typical (tran.ipk_fs_ua) | 36 to 44 uA | 39.6 | | | | | | met (schematic) |
| function (tran.ipk_fs_ua) | 28 to 52 uA | 39.6 | 34.6 | 43.8 | 35.6 | 43.5 | | met (schematic) |
| servo_stability (servo.pm_deg) | ≥ 45 deg | 62.4 | 56.2 | 63.9 | 69.4 | 46.9 | | met (schematic) |
| model_agreement, boost_compensated, boost_uncompensated | | | | | | | | pending: model not built |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack | | | | | | | | pending: sequencer not built |

The planted fault `ota_rz_short` (the servo OTA's nulling resistor at a tenth of its length) is
caught by servo_stability (pm_deg −23.5 / −48.6 / 10.5 / 20.0 / −49.0 deg at the five
corners). The verdict is SIGNOFF OPEN: what fails is the ramp linearity at ff_cold (three attempts recorded in `doc/failures.rst`), the model and the sequencer, not built
yet, listed in `signoff/pending` with the layout, the ramp's swing set from VREF and the faults
still to come. The rows marked "Extracted core" in the limits are judged here on the schematic
until the quad is drawn; the drawn core's own configuration (`signoff/empas_quad.toml`, kind
analog, bench `quad`) runs with no layout and its rows pending.

The quad bench (`signoff sim signoff/empas.toml blk_quad --corner CORNER`, schematic) prints the
gate's ceiling (the highest VG with Vds8 within 0.2% of VREF) and VG's margin to it at full scale:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| I1 at full scale (uA) | 10.03 | 9.20 | 10.85 | 10.67 | 9.35 |
| VG at full scale (V) | 1.44 | 1.36 | 1.72 | 1.95 | 1.22 |
| ceiling (V) | 2.63 | 2.14 | 3.06 | 2.60 | 2.28 |
| margin (V) | 1.19 | 0.79 | 1.34 | 0.65 | 1.06 |
| overdrive at 0.5 V (V) | 0.298 | 0.266 | 0.375 | 0.396 | 0.254 |
| Vds8/Vov at 0.5 V | 0.34 | 0.38 | 0.27 | 0.25 | 0.39 |
| output at the ramp's start, 0.5 V (% of peak) | 6.7 | 7.8 | 8.1 | 6.7 | 8.0 |
| the same at full scale (% of peak) | 5.8 | 6.3 | 6.8 | 6.5 | 5.8 |
| lowest voltage of the cascode's source PO (V) | 2.61 | 2.37 | 2.81 | 2.21 | 2.97 |

The output's start is the best-fit line's value at the ramp's start: the designed start current
(~4% of the peak, so that the output cascode never carries a designed zero) plus the paths'
offset; it is not yet the "near zero" that the output from 0 V aims at (doc/notes/quad.rst).

## Commands

    make          # the main job: the whole macro at typical, every bench, its table of results
    make test     # the test command: the measurement tests, then `signoff run` on every
                  # configuration in signoff/

`make blocks` runs the block benches (level shift and clamp, ramp, quad and OTA) at typical.
`make crossings` runs them once at the crossings of the specification's ranges
(`crossings/crossings.toml`, outside CI; figures in `doc/notes/crossings.rst`).
`.ci/run` installs what the project uses and calls `make test`.

## Tools

The project needs the sign-off command `signoff` (on PATH on this kind of machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, tclsh with tcllib, and make. `signoff run` ends with
one verdict line; only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every check that
failed is listed in `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review findings (R1 to R19 of the plan's two rounds, S1 from a
  second reading of the plan, N1 to N4 from the review of the whole-range change), what was built
  for each, the run that covers it and what it gave.
- `doc/failures.rst`: each design failure met, its cause and its fix; what is still open.
- `doc/notes/`: block notes (front end; quad, OTA and output; ramp and level shifter), the plan
  of the whole-range change with its review (`whole_range.rst`) and the crossings
  (`crossings.rst`).
- `doc/cpu.rst`: wall time of CI and ngspice's CPU time per simulated microsecond.
