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

.PHONY: all tools deps build test typ wake corners runs crossings wake-phases plots signoff clean layout lvs extract layout-plots seq flow seq-cells model records datasheet

all: build

# Name what is missing before anything starts, because Magic only says that it
# stopped early when the PDK is not there.
tools:
	@missing=""; \
	if [ -z "$(PDK_ROOT)" ]; then missing="$$missing PDK_ROOT (not set)"; \
	elif [ ! -f "$(MAGIC_RC)" ]; then missing="$$missing PDK_ROOT ($(PDK_ROOT) holds no sky130A)"; fi; \
	for tool in ngspice magic signoff; do \
		command -v $$tool > /dev/null || missing="$$missing $$tool"; \
	done; \
	if [ -n "$$missing" ]; then echo "missing:$$missing"; exit 1; fi

# Python packages that the measurements and tests import
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

# build everything compiled
build: seq-cosim layout

# drawn cells, from their Magic scripts
layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

# Magic reads standard input when a script stops early, so it gets /dev/null.
# The GDS is removed first because Magic then exits 0.
build/gds/%.gds: layout/%.tcl | tools
	@mkdir -p build/gds
	@echo "== draw $*, log in build/gds/$*.log"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/gds/$*.log 2>&1; \
	if [ ! -s $@ ]; then tail -n 20 build/gds/$*.log; echo "magic did not write $@"; exit 1; fi

# LVS of every drawn block, before anything simulates the extracted core
lvs: layout
	@mkdir -p build/lvs
	@for cell in $(LAYOUT_CELLS); do \
		echo "== lvs $$cell"; \
		signoff run signoff/$$cell.toml --only lvs --out build/signoff/lvs_$$cell > build/lvs/$$cell.log 2>&1; \
		status=$$?; \
		grep -E '^(PASS|FAIL|ERROR) +lvs|^ +fail ' build/lvs/$$cell.log | cut -c 1-400; \
		if [ $$status -ne 0 ] || ! grep -Eq '^PASS +lvs' build/lvs/$$cell.log; then \
			echo "lvs of $$cell failed: the schematic and the layout differ, so the extracted core would not be the schematic's (log in build/lvs/$$cell.log)"; \
			exit 1; \
		fi; \
	done

# extracted netlists of the drawn cells, then the core's main benches at typical
extract: deps lvs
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

# measurement and sequencer tests, four test files at a time
test: deps build
	@mkdir -p build/tests
	@ls tests/test_*.py | xargs -P 4 -I {} sh -c \
		'name=$$(basename {} .py); \
		if $(PYTHON) -m pytest -q -p no:cacheprovider --basetemp=build/tests/$$name {} > build/tests/$$name.log 2>&1; \
		then echo "passed: {}, $$(tail -n 1 build/tests/$$name.log)"; \
		else echo "FAILED: {}"; cat build/tests/$$name.log; exit 1; fi'

# typical corner, both ranges
typ: deps lvs
	@for bench in $(TYP_BENCHES); do \
		echo "== $$bench at $(TYP)"; \
		signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(TYP) || exit 1; \
	done

# wake-up from power-down
wake: deps lvs
	@sh benches/progress.sh wake sim $(SIGNOFF_CONFIG) wake --corner $(TYP)

# every bench at every corner, and the mismatch run
corners: deps lvs
	@for corner in $(CORNERS); do \
		for bench in $(CORNER_BENCHES); do \
			echo "== $$bench at $$corner"; \
			signoff sim $(SIGNOFF_CONFIG) $$bench --corner $$corner; \
		done; \
	done
	signoff sim $(SIGNOFF_CONFIG) cmrr --corner $(TYP) --samples 20

# recorded runs
runs: deps lvs
	$(PYTHON) runs/record.py range_change
	$(PYTHON) runs/record.py psrr
	$(PYTHON) runs/record.py supply_step_quiet
	$(PYTHON) runs/record.py thd_lo
	$(PYTHON) runs/record.py seq_ripple
	$(PYTHON) runs/record.py thd_hi
	$(PYTHON) runs/record.py noise_lo

# real-number model against the transistors at typical
model: deps lvs
	@sh benches/progress.sh model sim $(SIGNOFF_CONFIG) model --corner $(TYP)

# model records too long for CI
records: deps lvs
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
wake-phases: deps lvs
	$(PYTHON) runs/wake_phases.py $(WAKE_PHASES_FLAGS)

# sequencer as the kit's cells, from the routed netlist that make flow leaves
seq-cells:
	$(PYTHON) flow/seq_cells.py

# crossing corners, outside the sign-off
crossings: deps lvs
	$(PYTHON) runs/crossings.py

# band edges over 100 mismatch seeds at each edge's two worst crossings
.PHONY: edge-yield cg-share
edge-yield: deps lvs
	$(PYTHON) runs/edge_yield.py $(EDGE_YIELD_FLAGS)

# common-gate share of the side current, schematic against extracted core
cg-share: deps lvs
	$(PYTHON) runs/cg_share.py

# datasheet plots from the whole sign-off run, which make signoff leaves in build/
plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py

# datasheet table and plots from the whole sign-off run
datasheet: plots
	$(PYTHON) doc/characteristics.py

# the whole sign-off
signoff: deps lvs
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
