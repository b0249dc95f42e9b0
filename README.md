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
 CLK·EN ─[empas_lvl]─► edge pulse (~36 ns) ─► reset;  HOLD, EN ─[empas_lvl]─► reset, power-down
 difference diode I3 − 3·I4/4, ×12.5 copy into PO; removal of the rest at PO;
 only the PMOS cascode from PO reaches ISLOPE (no sink on the pin)               empas_quad
 IBIAS (5 uA, switched by EN), NB, PB, PCAS, 30 nA start-up current              empas_bias
```

## Results

The sign-off run of CI (`signoff run signoff/empas.toml`, kind models): every figure below is from
the schematic (transistors with junction areas and estimated wire loads, no layout), at the
corners of the locked limits: tt (27 C, 3.3 V), ss_cold (−40 C, 3.0 V), ff_hot (125 C, 3.6 V).
Rows not met stand in `signoff/pending` with their reasons.

Run: `signoff run signoff/empas.toml` of 2026-12-21 on the committed circuits, schematic.

| row | limit | tt | ss_cold | ff_hot | 10 mismatch samples at tt | status |
|---|---|---|---|---|---|---|
| slope_linearity (transfer.lin_pctfs) | ≤ 5% of FS | 0.78 | 0.86 | 1.36 | 0.76 to 1.01 | met (schematic) |
| slope_linearity_stretch | ≤ 2.5% of FS | 0.78 | 0.86 | 1.36 | | met (stretch) |
| ramp_linearity (transfer.tlin_pct) | ≤ 3% of peak | 1.58 | 1.08 | 2.05 | 1.18 to 2.03 | met (schematic) |
| clamp (transfer.ineg_pctfs) | < 1% of FS | 0.32 | 0.57 | 0.37 | 0.21 to 0.57 | met (schematic) |
| wake (wake.err_pct), HOLD from the bench | ≤ 2% | 0.06 | 0.004 | 0.31 | | met (schematic, no sequencer yet) |
| startup (wake.startup_us) | ≤ 2 us | 1.52 | 1.73 | 1.12 | | met (schematic) |
| pd_current (supply.ipd_ua) | ≤ 0.5 uA | | | 0.032 | | met (schematic) |
| supply_current (supply.iavdd_ua) | ≤ 280 uA | 219.5 | | | | met (schematic) |
| function_typical (tran.ipk_fs_ua) | 36 to 44 uA | 41.7 | | | | met (schematic) |
| function (tran.ipk_fs_ua) | 28 to 52 uA | 41.7 | 37.1 | 44.4 | | met (schematic) |
| servo_stability (servo.pm_deg) | ≥ 45 deg | 62.3 | 60.3 | 65.0 | | met (schematic) |
| model_agreement, boost_compensated, boost_uncompensated | | | | | | pending: model not built |
| sequencer_bench, sequencer_reset, sequencer_routed, sequencer_slack | | | | | | pending: sequencer not built |

The planted fault `ota_rz_short` (the servo OTA's nulling resistor at a tenth of its length) is
caught by servo_stability (−14.5 deg at ss_cold). The verdict is SIGNOFF OPEN: what fails is the
model and the sequencer, not built yet, listed in `signoff/pending` with the layout, the crossings
and the faults still to come. The rows marked "Extracted core" in the limits are judged here on
the schematic until the quad is drawn.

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
