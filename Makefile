# EMPAS: make targets. The sign-off command `signoff` (on PATH) is the project's sign-off; these
# targets only call it, the Tcl tests and the bench generators.

SIGNOFF ?= signoff
CONFIG  := signoff/empas.toml
BLOCK_BENCHES := blk_lsclamp blk_ramp blk_quad

.PHONY: all main test unit signoff blocks servo-core rtl crossings layout layout-png seq flow clean

# The main job: the whole macro at the typical corner, every bench of a locked row side by side
# (one run folder each in build/main/, no mismatch samples), then one table of their rows with
# the run that made each. Builds what it simulates first (the drawn core, the sequencer). It
# fails where a bench gives no table, a row is not measured, or a row missed is not on
# signoff/pending; a missed row that is on it stands in the table as missed.
MAIN_BENCHES := transfer tran servo wake supply model
all: main
main: servo-core layout rtl
	@rm -rf build/main; mkdir -p build/main
	@echo "main: $(MAIN_BENCHES) at tt, side by side, into build/main/"
	@for b in $(MAIN_BENCHES); do \
	  ( $(SIGNOFF) sim $(CONFIG) $$b --corner tt --samples 0 --out build/main/$$b \
	      > build/main/$$b.log 2>&1; echo $$? > build/main/$$b.rc ) & \
	done; wait
	@rc=0; echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run |"; \
	echo "|---|---|---|---|---|---|---|---|---|"; \
	for b in $(MAIN_BENCHES); do \
	  t=build/main/$$b/spec/table.md; l=build/main/$$b.log; \
	  if [ ! -f $$t ]; then echo "| bench $$b failed: see $$l |||||||| |"; rc=1; continue; fi; \
	  if [ "$$(cat build/main/$$b.rc)" != 0 ]; then \
	    missed=$$(sed -nE 's/^row ([A-Za-z0-9_]+), missed .*/\1/p' $$l); \
	    if [ -z "$$missed" ] || grep -Eq '^row [A-Za-z0-9_]+, (not measured|failed)' $$l; then \
	      echo "| bench $$b failed: see $$l |||||||| |"; rc=1; continue; fi; \
	    for r in $$missed; do grep -Eq "^empas:spec:$$r[[:space:]]" signoff/pending || { \
	      echo "| row $$r missed and not in signoff/pending: see $$l |||||||| |"; rc=1; }; done; \
	  fi; \
	  tail -n +3 $$t | sed "s,\$$, signoff sim $$b --corner tt (build/main/$$b) |,"; \
	done; exit $$rc

# The test command: the measurement tests, then `signoff run` on every configuration in signoff/.
test: unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration runs, whatever the verdict of the one before; the target fails if any did.
signoff: servo-core layout rtl
	@rc=0; for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || rc=1; done; exit $$rc

# Crossings of the specification's ranges (outside CI, run once and recorded in
# doc/notes/crossings.rst): every block bench at each corner of crossings/crossings.toml that
# signoff/empas.toml does not have. Each run keeps its folder in build/crossings/.
CROSS_CONFIG  := crossings/crossings.toml
CROSS_CORNERS := x_ff_hot_3v0 x_tt_3v0 x_tt_3v6 x_ss_cold_3v6 x_ff_cold_mimwcs
crossings:
	@rc=0; for c in $(CROSS_CORNERS); do for b in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 --out build/crossings/$$b-$$c || rc=1; \
	done; done; exit $$rc

# Block benches at the typical corner (operating points; no locked rows).
blocks:
	@for b in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

# The wake-up sequencer compiled for Icarus: two copies in benches/wake_seq.sv, which
# benches/wake.sp co-simulates through d_cosim (simulation="ivlng"), reading
# $(WAKE_VVP) from the project's root.
IVERILOG ?= iverilog
WAKE_VVP := build/rtl/wake_seq.vvp
rtl: $(WAKE_VVP)
$(WAKE_VVP): benches/wake_seq.sv rtl/empas_seq.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s wake_seq -o $@ benches/wake_seq.sv rtl/empas_seq.sv

# The wake-up sequencer: its bench in Icarus (benches/seq.sh), and the stock OpenROAD flow with
# its slack at the slow and fast corners (flow/run.sh, into build/flow).
seq:
	benches/seq.sh
flow:
	flow/run.sh

# benches/servo_core.spice is generated from circuits/empas_core.spice.
servo-core: benches/servo_core.spice
benches/servo_core.spice: circuits/empas_core.spice benches/gen_servo_core.tcl
	tclsh benches/gen_servo_core.tcl

# The drawn core: layout/empas_quad.tcl through Magic with the kit's set-up, into build/layout/.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/empas_quad.gds build/layout/empas_quad.sim.spice
build/layout/empas_quad.gds: layout/empas_quad.tcl
	@mkdir -p build/layout; rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/empas_quad.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "layout: $@ not written"; tail -20 build/layout/magic.log; exit 1; }

# The netlist that the macro's benches simulate (signoff/empas.toml, extracted): Magic extracts the
# flattened core as the sign-off extraction does, and layout/merge_parallel.tcl merges the parallel
# fingers of each shared-diffusion array into one instance with m (doc/cpu.rst).
build/layout/empas_quad.sim.spice: build/layout/empas_quad.gds layout/extract_sim.tcl \
  layout/merge_parallel.tcl circuits/empas_quad.spice
	rm -f $@ build/layout/empas_quad.flat.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_sim.tcl > build/layout/extract.log 2>&1 \
	  || { tail -20 build/layout/extract.log; exit 1; }
	@test -s build/layout/empas_quad.flat.spice || { echo "layout: no extracted netlist"; \
	  tail -20 build/layout/extract.log; exit 1; }
	tclsh layout/merge_parallel.tcl build/layout/empas_quad.flat.spice $@ circuits/empas_quad.spice \
	  build/layout/empas_quad_flat.ext
	@for n in $$(awk '!/^#/ {print $$1}' build/layout/empas_quad.nets); do \
	  grep -Eq "^X.* $$n( |$$)" $@ || { echo "layout: inner net $$n is not named in $@"; rm -f $@; exit 1; }; \
	done

# The layout's picture for the README (committed; generated by layout/png.py).
layout-png: build/layout/empas_quad.gds
	$(PYTHON_EXE) layout/png.py build/layout/empas_quad.gds doc/img/empas_quad_layout.png

# The datasheet's plots (doc/img/*.png) from a sign-off run's folder: doc/plots/plots.tcl reads
# RUN/spec/BENCH/CORNER and runs gnuplot on doc/plots/*.gp.
.PHONY: plots
RUN ?= build/signoff/empas
plots:
	@test -d $(RUN)/spec || { echo "plots: no run in $(RUN): it reads a sign-off run's folder (run make test or signoff run signoff/empas.toml first)" >&2; exit 1; }
	tclsh doc/plots/plots.tcl $(RUN)

clean:
	rm -rf build

# Long records on the real-number model (outside CI, recorded in doc/notes/boost.rst), into
# build/model/: the compensated boost loop (model/boost_tb.sv) over the whole VIN and VOUT range,
# and the model alone (model/transfer_tb.sv), the slope of ISLOPE against VOUT - VIN at 1.4 V.
.PHONY: boost-range model-transfer
BOOST_VIN  := 1.0 1.4 1.8
BOOST_VOUT := 2.0 2.3 2.6 2.9 3.3
boost-range:
	@mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s boost_tb -o build/model/boost_range.vvp \
	  rtl/empas_seq.sv model/empas_model.sv model/boost_tb.sv
	@echo "VIN_V VOUT_V duty IL_min_before_A p2_before_pct p2_after_pct p2_pct" > build/model/boost_range.txt
	@for vi in $(BOOST_VIN); do for vo in $(BOOST_VOUT); do \
	  awk "BEGIN { exit !($$vo > $$vi + 0.2) }" || continue; \
	  log=build/model/boost_range_$${vi}_$${vo}.log; \
	  vvp -n build/model/boost_range.vvp +vin=$$vi +vout=$$vo > $$log 2>&1 || { cat $$log; exit 1; }; \
	  awk -v vi=$$vi -v vo=$$vo '/^before the step/ { i0 = $$10; p0 = $$23 } \
	    /^after the step/ { p1 = $$23 } /^p2_pct = / { p = $$3 } \
	    END { if (p == "") exit 1; printf "%s %s %.3f %s %s %s %s\n", vi, vo, 1 - vi / vo, i0, p0, p1, p }' \
	    $$log >> build/model/boost_range.txt || { cat $$log; exit 1; }; \
	done; done
	@cat build/model/boost_range.txt
model-transfer:
	@mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s transfer_tb -o build/model/transfer.vvp \
	  model/empas_model.sv model/transfer_tb.sv
	vvp -n build/model/transfer.vvp > build/model/transfer.txt
	@cat build/model/transfer.txt
