# GAIVO

SIGNOFF_CONFIG := signoff/gaivo.toml
TYP := tt_27C_1v80
CORNERS := tt_27C_1v80 ss_0C_1v62 ff_70C_1v98
TYP_BENCHES := ac_hi ac_lo noise_hi power_hi
CORNER_BENCHES := ac_hi ac_lo noise_hi power_hi powerdown loop_hi loop_lo loop_settle_hi loop_settle_lo wake wake_cm_step system system_lo startup cm_range cm_range_lo cm_wake
PYTHON ?= python3
LAYOUT_CELLS := gaivo_cmfb gaivo_ota gaivo_bias
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

include rtl/rtl.mk

.PHONY: all deps build test typ wake corners runs crossings wake-phases plots signoff clean layout extract layout-plots seq flow seq-cells model records datasheet

all: build

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

# build everything compiled
build: seq-cosim layout

# drawn cells, from their Magic scripts
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic reads standard input when a script stops early, so it gets /dev/null.
# The GDS is removed first because Magic then exits 0.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null
	test -s $@

# extracted netlists of the drawn cells, then the core's main benches at typical
extract: deps build
	@for cell in $(LAYOUT_CELLS); do \
		echo "== extract $$cell"; \
		signoff extract signoff/$$cell.toml $$cell || exit 1; \
	done
	@for bench in ac_hi noise_hi wake; do \
		echo "== $$bench at $(TYP), extracted core"; \
		signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(TYP) || exit 1; \
	done

# plots of the drawn cells in doc/
layout-plots: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py $(LAYOUT_CELLS)

# measurement and sequencer tests
test: deps build
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# typical corner, both ranges
typ: deps build
	@for bench in $(TYP_BENCHES); do \
		echo "== $$bench at $(TYP)"; \
		signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(TYP) || exit 1; \
	done

# wake-up from power-down
wake: deps build
	signoff sim $(SIGNOFF_CONFIG) wake --corner $(TYP)

# every bench at every corner, and the mismatch run
corners: deps build
	@for corner in $(CORNERS); do \
		for bench in $(CORNER_BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(SIGNOFF_CONFIG) $$bench --corner $$corner; \
		done; \
	done
	signoff sim $(SIGNOFF_CONFIG) cmrr --corner $(TYP) --samples 20

# recorded runs
runs: deps build
	$(PYTHON) runs/record.py range_change
	$(PYTHON) runs/record.py psrr
	$(PYTHON) runs/record.py supply_step_quiet
	$(PYTHON) runs/record.py thd_lo
	$(PYTHON) runs/record.py seq_ripple

# real-number model against the transistors at typical
model: deps build
	signoff sim $(SIGNOFF_CONFIG) model --corner $(TYP)

# model records too long for CI
records: deps build
	$(PYTHON) runs/model_records.py $(SIGNOFF_CONFIG)

# sequencer bench around the model, and its reset test
SEQ_BENCHES := seq_bench seq_reset

seq:
	@mkdir -p build/seq
	@for bench in $(SEQ_BENCHES); do \
		echo "== $$bench"; \
		sh model/run_seq.sh $$bench > build/seq/$$bench.log 2>&1; status=$$?; \
		cat build/seq/$$bench.log; \
		test $$status -eq 0 || exit 1; \
		grep -Eq '^(failures|unknown_outputs) = 0$$' build/seq/$$bench.log || exit 1; \
	done

# stock OpenROAD flow of the sequencer on sky130hd
flow:
	sh flow/run_flow.sh

# wake-up against the tone's phase at typical, outside the sign-off
wake-phases: deps build
	$(PYTHON) runs/wake_phases.py $(WAKE_PHASES_FLAGS)

# sequencer as the kit's cells, from the routed netlist that make flow leaves
seq-cells:
	$(PYTHON) flow/seq_cells.py

# crossing corners, outside the sign-off
crossings: deps build
	$(PYTHON) runs/crossings.py

# band edges over 100 mismatch seeds at each edge's two worst crossings
.PHONY: edge-yield cg-share
edge-yield: deps build
	$(PYTHON) runs/edge_yield.py $(EDGE_YIELD_FLAGS)

# common-gate share of the side current, schematic against extracted core
cg-share: deps build
	$(PYTHON) runs/cg_share.py

# datasheet plots from the whole sign-off run, which make signoff leaves in build/
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# datasheet table and plots from the whole sign-off run
datasheet: plots
	$(PYTHON) doc/characteristics.py

# the whole sign-off
signoff: deps build
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
