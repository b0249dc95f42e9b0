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
(`circuits/`). The core `empas_quad` (the triode quad, the followers and the output mirrors) is
drawn: `layout/empas_quad.tcl` builds it in Magic from the kit's generators (`make layout`), and
the macro's benches simulate its extraction (Magic's, with each array's parallel fingers merged
into one instance, `layout/merge_parallel.tcl`); the other blocks are simulated from their schematics
with estimated wire loads. HOLD, a port of the core `empas_core`, holds the ramp in reset; the
wake-up sequencer `rtl/empas_seq.sv` (SystemVerilog at DVDD) drives it inside the macro: it
synchronises EN to CLK and releases the ramp at the fourth rising clock edge after EN. The wake
bench co-simulates it with the transistors through ngspice's d_cosim (Icarus); the other benches,
which start with EN high, hold HOLD from t = 0 to the first clock edge. A real-number
SystemVerilog model (`model/empas_model.sv`) takes its parameters from block runs at each corner
and closes the specification's boost loop. The benches are plain ngspice decks (`benches/`), the
measurements Tcl with tcltest tests (`meas/`, `tests/`). The datasheet is `doc/datasheet.rst`.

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
 EN, CLK ─[two-stage synchroniser, N_HOLD = 2 counted edges]─► HOLD (DVDD)     empas_seq (RTL)
```

The drawn core (`make layout-png`; the two triode lines at the bottom, then the followers, the
removal mirror, the NMOS cascodes and switches, the I4 mirror, the output mirror and the PMOS
cascodes; the spine of M4 lines at the right; 265.8 x 114.2 um):

![empas_quad layout](doc/img/empas_quad_layout.png)

## Results

The sign-off run of `signoff run signoff/empas.toml` (kind models) in the clean-clone CI of
2026-12-25 (`bash .ci/run` on a clean clone of the committed tree, `make test`, rc 0):
every transfer, tran, servo, wake, supply, clampstart and stopclk figure below simulates the **extracted** core
(`empas_quad` from its layout, capacitance only, parallel fingers merged) with the other blocks from their schematics, at
the five corners of the locked limits: tt (27 C, 3.3 V), ss_cold (−40 C, 3.0 V), ff_hot (125 C,
3.6 V), ss_hot (125 C, 3.0 V, R0 low, MIM high) and ff_cold (−40 C, 3.6 V, R0 high, MIM low). The
benches drive ISLOPE with no sense current, except tran's 0 to 40 uA sawtooth, and IBIAS from 5 uA
with 10 MOhm from AVDD to the pin, the source that every figure and the model's parameters are
for (`doc/datasheet.rst`, operating conditions). Rows not met stand
in `signoff/pending` with their reasons.

| row (figure) | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | 10 mismatch samples at tt | status |
|---|---|---|---|---|---|---|---|---|
| slope_linearity (transfer.lin_pctfs) | ≤ 5% of FS | 0.62 | 0.52 | 0.87 | 0.98 | 0.51 | 0.53 to 0.66 | met (extracted) |
| slope_linearity_stretch | ≤ 2.5% of FS | 0.62 | 0.52 | 0.87 | 0.98 | 0.51 | | met (stretch, extracted) |
| ramp_linearity (transfer.tlin_pct) | ≤ 3% of peak | 2.13 | 2.01 | 2.75 | 2.86 | 2.85 | 1.92 to 2.33 | met (extracted) |
| clamp (transfer.ineg_pctfs) | < 1% of FS | 0.0027 | 0.0042 | 0.0021 | 0.0068 | 0.0038 | 0.0024 to 0.0030 | met (extracted) |
| wake (wake.err_pct), 0.2, 0.5 and 2.3 V, EN 50 ns before an edge, sequencer co-simulated | ≤ 2% | 0.558 | 0.492 | 0.512 | 0.644 | 0.769 | | met (extracted core, sequencer in Icarus) |
| startup (wake.startup_us) | ≤ 2 us | 1.61 | 1.65 | 1.11 | 1.60 | 1.59 | | met (extracted core) |
| pd_current (supply.ipd_ua) | ≤ 0.5 uA | | | 0.040 | | | | met (extracted core) |
| supply_current (supply.iavdd_ua) | ≤ 280 uA | 239.6 | | | | | | met (extracted core) |
| function_typical (tran.ipk_fs_ua) | 36 to 44 uA | 42.8 | | | | | | met (extracted core) |
| function (tran.ipk_fs_ua) | 28 to 52 uA | 42.8 | 37.6 | 47.3 | 39.0 | 46.5 | | met (extracted core) |
| servo_stability (servo.pm_deg) | ≥ 45 deg | 74.6 | 64.7 | 76.8 | 83.9 | 54.5 | | met (extracted core) |
| model_agreement (model.slope_err_pct) | ≤ 4% | 0.63 | 0.32 | 1.84 | 1.59 | 0.51 | | met (model against extracted core) |
| boost_compensated (model.p2_comp_pct) | ≤ 1% of mean IL | 0.0012 | 0.0012 | 0.0013 | 0.0012 | 0.0013 | | met (model, each corner's parameters) |
| boost_uncompensated (model.p2_nocomp_pct) | ≥ 10% of mean IL | 62.6 | 62.6 | 62.6 | 62.6 | 62.6 | | met (model) |
| sequencer_bench (seq.failures) | 0 | 0 | | | | | | met (logic, Icarus) |
| sequencer_reset (seq.x_outputs) | 0 | 0 | | | | | | met (logic, Icarus) |
| sequencer_routed (flow.violations) | 0 | 0 | | | | | | met (stock OpenROAD flow) |
| sequencer_slack (flow.slack_ns) | ≥ 0 ns | 0.081 | | | | | | met (slow and fast corners, 5% derate) |

The project's own rows (`signoff/empas.toml`, not the lock), same run:

| row (figure) | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|---|
| clamp_start (clampstart.start_us): the clamp loop's nodes held off, then released | ≤ 50 us | 1.50 | 1.52 | 1.63 | 1.72 | 1.38 | met (schematic blocks, extracted core) |
| clamp_start_short_pd (clampstart.short_pd_us): EN low for 300 ns | ≤ 2 us | 1.61 | 1.65 | 1.10 | 1.60 | 1.60 | met |
| wake_defined (wake.wake_peak_pct): largest ISLOPE from EN to the first judged cycle | ≤ 100% of the settled peak | 100.03 | 110.6 | 98.95 | 97.5 | 100.7 | missed at tt, ss_cold and ff_cold; pending |
| wake_fs_mismatch (wake.err_pct): full scale at ss_hot, EN 50 ns before an edge, six mismatch samples | ≤ 2% | | | | 0.28 to 0.58 | | met (extracted core) |
| stop_clock_peak (stopclk.stop_peak_pct): CLK held low, then high, 5.5 us each | ≤ 125% of the settled peak | 115.0 | 116.4 | 112.0 | 116.1 | 115.4 | met (extracted core) |
| stop_clock_restart (stopclk.restart_err_pct): the first cycle's slope after the restart | ≤ 2% | 0.24 | 0.22 | 0.15 | 0.24 | 0.31 | met (extracted core) |

Figures printed with no row yet (same run): the wake bench's release of HOLD at the fourth
rising clock edge after EN at every corner (release_edge 4). The tran bench prints the ramp's gain peak/I1 at full scale (pk_i1, I1 read
across the clamp's R0): 4.28, 4.10, 4.36, 3.66 and 4.98 at the five corners (-14.6 to +16.4%), and the quad bench S3's end against VREF (s3end_lo_mv,
s3end_fs_mv). The `pk` and `pkvar` benches (`benches/pk.sp`, `benches/pkvar.sp`, no rows, for
`signoff sim`) give peak/I1 in a short deck, and with the bench's IBIAS at 4 and 6 uA and VREF at
95 and 105 mV: at tt (`signoff sim signoff/empas.toml pkvar --corner tt`, extracted core) it
follows IBIAS one to one (-17.2 / +17.2%) and VREF by +3.2 / -3.6%, since the
window's end is not set from VREF yet (`signoff/pending`: ramp_swing_vref; the withdrawn fourth
and fifth attempts, an end replica and a duty-lock loop kept as `circuits/empas_vre.spice` and
`circuits/empas_end.spice` outside the core, are in `doc/failures.rst` and `doc/notes/ramp.rst`:
joined on a working copy, they held peak/I1 within -1.2 to +0.6% over the corners in `signoff sim
signoff/empas.toml pk` (schematic blocks, extracted core), but the wake row missed from the loop's
fixed preset).
The model's parameters per corner and its mid-scale slopes are in
`doc/notes/model.rst`; the datasheet has the electrical characteristics and plots.

The drawn core's own configuration (`signoff run signoff/empas_quad.toml`, kind analog) checks the
layout (zero DRC errors in the kit's KLayout deck, an LVS match) and judges its extraction in the
quad bench (`benches/quad.sp`: the core's output against time for a bench ramp on VR, at the I1 of
VOUT − VIN = 0.5 and 2.3 V):

| row (figure) | limit | tt | ss_cold | ff_hot | ss_hot | ff_cold | 10 samples at tt | 10 samples at ff_cold | status |
|---|---|---|---|---|---|---|---|---|---|
| core_ramp_linearity (quad.tlin_pct) | ≤ 3% of peak | 0.89 | 1.03 | 1.51 | 1.50 | 1.15 | 0.75 to 0.99 | 1.06 to 1.28 | met (extracted) |

Four planted faults: `ota_rz_short` (the servo OTA's tracking nulling resistor XMZ at ten times its width)
by servo_stability at four of five corners (13.0 deg at tt), `ramp_ir_narrow` (the ramp current's series pair at a quarter of its
width, so the compensation falls below what stops period two) by boost_compensated at four of
five corners, `seq_early_release` (the sequencer's count enabled by the synchroniser's first
stage) by sequencer_bench, and `quad_unit_branch` (one triode unit of each line wired to the
pedestal branch in the layout script) by LVS. The verdicts of that run are SIGNOFF OPEN for
`signoff/empas.toml` (only wake_defined fails, on the pending list; the three faults caught) and
SIGNOFF PASS for `signoff/empas_quad.toml`; `signoff/pending` also lists the parts of the plan not yet
built (the ramp's swing from VREF, the edge glitch stated as a blanking time).

The quad bench (`signoff sim signoff/empas.toml blk_quad --corner CORNER`) prints the gate's
ceiling (the highest VG with Vds8 within 0.2% of VREF), VG's margin to it at full scale and the
output's start, on the extracted core:

| figure | tt | ss_cold | ff_hot | ss_hot | ff_cold |
|---|---|---|---|---|---|
| I1 at full scale (uA) | 10.03 | 9.20 | 10.85 | 10.67 | 9.35 |
| VG at full scale (V) | 1.44 | 1.36 | 1.72 | 1.95 | 1.22 |
| ceiling (V) | 2.63 | 2.14 | 3.06 | 2.60 | 2.28 |
| margin (V) | 1.19 | 0.79 | 1.34 | 0.65 | 1.06 |
| overdrive at 0.5 V (V) | 0.298 | 0.266 | 0.375 | 0.396 | 0.254 |
| Vds8/Vov at 0.5 V | 0.34 | 0.38 | 0.27 | 0.25 | 0.39 |
| output at the ramp's start, 0.5 V (% of peak) | 12.6 | 13.6 | 14.2 | 12.9 | 13.9 |
| the same at full scale (% of peak) | 12.1 | 12.0 | 13.4 | 12.8 | 12.0 |
| lowest voltage of the cascode's source PO (V) | 2.63 | 2.38 | 2.83 | 2.23 | 2.98 |

The output's start is the best-fit line's value at the ramp's start: the designed start current
(0.91 I4, ~12% of the peak at every I1, above the paths' mismatch
so that the output cascode never carries a designed zero) plus the paths' offset
(doc/notes/quad.rst, "Output from 0 V"). Schematic against extracted, side by side:
doc/notes/quad.rst, "The drawn core".

## Commands

    make          # the main job: the whole macro at typical, the six benches of the locked
                  # rows side by side (build/main/), then one table of their rows and runs
    make test     # the test command: the measurement tests, then `signoff run` on every
                  # configuration in signoff/

Every target builds what it simulates: `make layout` builds the drawn core into build/layout/
(Magic and the kit's set-up) with the merged extraction that the macro's benches simulate, `make rtl` the sequencer for the wake bench's co-simulation
(build/rtl/). `make layout-png` draws the layout's picture, and `make plots` the datasheet's
plots (doc/img/) from the folder of the last sign-off run (build/signoff/empas; gnuplot). `make
blocks` runs the block benches (level shift and clamp, ramp, quad and OTA) at typical; `make
crossings` runs them once at the crossings of the specification's ranges (`crossings/crossings.toml`,
outside CI; figures in `doc/notes/crossings.rst`). `make seq` and `make flow` run the sequencer's
bench (Icarus) and the stock OpenROAD flow on it. Records too long for CI, on the model: `make
boost-range` (the boost loop over the whole VIN and VOUT range) and `make model-transfer` (the
model's slope at 0.01 V steps); their results are in `doc/notes/boost.rst`. `.ci/run` installs
what the project uses and calls `make test`.

## Tools

The project needs the sign-off command `signoff` (on PATH on this kind of machine), ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Magic (the layout; KLayout's Python module for its
picture), Icarus Verilog (the sequencer, the model and their co-simulation), Yosys and OpenROAD
with the stock flow under `$FLOW_HOME` (the sequencer's flow), tclsh with tcllib, and make;
gnuplot (Debian's gnuplot-nox) for `make plots`. `signoff run` ends with one verdict line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every check that failed is listed in
`signoff/pending`.

## Documents

- `doc/datasheet.rst`: what EMPAS does, its pins, operating conditions, electrical
  characteristics over the five corners and the mismatch samples, plots, the model,
  power-down and wake-up, and integration notes.
- `doc/design_review.rst`: the review findings (R1 to R29 of the plan's three rounds, S1 from a
  second reading of the plan, N1 to N4 from the review of the whole-range change, L1 the layout
  fault), what was built for each, the run that covers it and what it gave.
- `doc/failures.rst`: each design failure met, its cause and its fix; what is still open.
- `doc/notes/`: block notes (front end; quad, OTA, output and the drawn core; ramp and level
  shifter; the wake-up sequencer and its flow; the wake bench's co-simulation; the real-number
  model and its bench; the boost loop on the model), the plan of the whole-range change with its
  review (`whole_range.rst`) and the crossings (`crossings.rst`).
- `doc/cpu.rst`: wall time of CI and ngspice's CPU time per simulated microsecond.
