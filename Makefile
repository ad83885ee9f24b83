VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := vref wake idd psrr loop model
CROSSING_BENCHES := vref wake ramp restart psrr loop idd
PDK_ROOT ?= /opt/pdk
# The kit's PCell library writes each preprocessed module to a fixed name in the temporary
# folder and deletes it once loaded, so two drawings at once (signoff builds its fault
# copies in parallel) take each other's file away: every klayout call gets a folder of its
# own under build/.
KLAYOUT = TMPDIR=$$(mkdir -p build/tmp && mktemp -d -p build/tmp) \
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PYTHONDONTWRITEBYTECODE=1 klayout -zz
LEAVES := ptat_gen ntc_gen sum_out trim_ladder startup pwrdn
GDS := $(LEAVES:%=build/layout/%.gds) build/layout/arete_ref.gds
PLOTS := build/plots
PLOT_CORNERS := tt ss_cold ff_hot
PLOT_BENCHES := vref wake ramp psrr

.PHONY: test pytest layout rules signoff typical noise strings cases plots floorplan crossings venv rtl logic flow trim-tables op-points

test: pytest layout rules signoff

venv: $(VENV)/installed

# every package the project imports, in its own environment, because the system
# python refuses pip
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q tests

# redrawn on every call, so that a patched script is never judged by an older drawing
layout:
	mkdir -p build/layout
	@for leaf in $(LEAVES); do \
		echo "== layout/$$leaf.py"; \
		$(KLAYOUT) -r layout/$$leaf.py -rd output=build/layout/$$leaf.gds || exit 1; \
	done
	$(KLAYOUT) -r layout/arete_ref.py -rd folder=build/layout

rules: venv layout
	$(PYTHON) layout/kit_rules.py $(GDS)

# every configuration at once, each into its own log, so that the cores the faults and the
# small blocks leave idle go to the large runs; the logs follow in order
signoff: venv layout rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -rf build/signoff_logs && mkdir -p build/signoff_logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/signoff_logs/$$name.log 2>&1; \
			echo $$? > build/signoff_logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff_logs/$$name.log; \
		$(PYTHON) -m arete_ref.bench_times build/signoff/$$name || status=1; \
		test "$$(cat build/signoff_logs/$$name.status 2> /dev/null)" = 0 || status=1; \
	done; exit $$status

typical: venv layout
	@for bench in $(TYPICAL); do \
		signoff sim signoff/arete_ref.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	@$(PYTHON) -m arete_ref.typical

crossings: venv layout
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --samples 0 || exit 1; \
	done
	$(PYTHON) crossings/table.py > doc/crossings_table.rst

# .noise of the whole reference at tt beside the hand estimate, outside CI
noise: venv layout
	signoff sim signoff/arete_ref.toml noise --corner tt --samples 0 --at sel=0,1 --out build/noise
	@for sel in 0 1; do echo "== estimate, sel = $$sel"; $(PYTHON) -m arete_ref.noise --sel $$sel || exit 1; done

strings: venv
	$(PYTHON) cells/rhigh_strings.py
	$(PYTHON) cells/trim_mux.py

cases: venv
	cd tests/cases && ../../$(PYTHON) make_cases.py
	$(PYTHON) tests/cases/make_trim_cases.py

# the trim logic elaborated as the logic bench (Icarus 13) and the flow (Yosys) read it
rtl:
	mkdir -p build/rtl
	/usr/local/bin/iverilog -g2012 -o build/rtl/trim_ctrl.vvp rtl/trim_ctrl.sv
	yosys -q -p "read_slang rtl/trim_ctrl.sv; hierarchy -check -top trim_ctrl; proc; check -assert"

logic: venv
	$(PYTHON) -m arete_ref.logic_bench

flow: venv
	$(PYTHON) -m arete_ref.flow_bench

# the transistors' vref per code at tt, both taps, as tables for the logic bench
trim-tables: venv layout
	signoff sim signoff/arete_ref.toml trim_steps --corner tt --samples 0 \
		--out build/trim_tables
	$(PYTHON) tests/cases/transistor_tables.py build/trim_tables/spec/trim_steps

# one bench at one corner a command, each into its own folder, so that no run
# empties another's. signoff sim also fails on a missed row, and the pending margin rows
# miss at some corners, so a failed command stops the plots only when its bench left no
# table; doc/plots.py then fails on any run without its data
plots: venv layout floorplan
	@for corner in $(PLOT_CORNERS); do \
		for bench in $(PLOT_BENCHES); do \
			signoff sim signoff/arete_ref.toml $$bench --corner $$corner --samples 0 \
				--out $(PLOTS)/$$bench.$$corner \
				|| test -s $(PLOTS)/$$bench.$$corner/spec/table.md || exit 1; \
		done; \
	done
	signoff sim signoff/arete_ref.toml noise --corner tt --samples 0 --at sel=0,1 \
		--out $(PLOTS)/noise.tt
	$(PYTHON) doc/plots.py $(PLOTS)

# headroom of the mirrors and their cascodes at every corner, outside CI
op-points: venv
	$(PYTHON) doc/op_points.py

# the macro's floorplan as drawn, framed with its revision
floorplan: venv layout
	mkdir -p $(PLOTS)
	$(KLAYOUT) -r layout/png.py -rd input=build/layout/arete_ref.gds -rd output=$(PLOTS)/arete_ref_layout.png
	$(PYTHON) doc/plots.py $(PLOTS) layout
