# EMPAS: make targets. The sign-off command `signoff` (on PATH) is the project's sign-off; these
# targets only call it, the Tcl tests and the bench generators.

SIGNOFF ?= signoff
CONFIG  := signoff/empas.toml
TT_BENCHES := transfer tran servo wake supply
BLOCK_BENCHES := blk_lsclamp blk_ramp blk_quad

.PHONY: all main test unit signoff blocks servo-core crossings clean

# The main job: the whole macro, every block as transistors, at the typical corner; prints the
# table of results of each bench (figures and the rows they meet or miss).
all: main
main: servo-core
	@for b in $(TT_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

# The test command: the measurement tests, then `signoff run` on every configuration in signoff/.
test: unit signoff

unit:
	tclsh tests/all.tcl

# Every configuration runs, whatever the verdict of the one before; the target fails if any did.
signoff: servo-core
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

# benches/servo_core.spice is generated from circuits/empas_core.spice.
servo-core: benches/servo_core.spice
benches/servo_core.spice: circuits/empas_core.spice benches/gen_servo_core.tcl
	tclsh benches/gen_servo_core.tcl

clean:
	rm -rf build
