VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := vref wake idd psrr loop
CROSSING_BENCHES := vref wake ramp restart psrr loop idd

.PHONY: test pytest signoff typical strings cases plots crossings venv

test: pytest signoff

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

signoff: venv
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

typical: venv
	@for bench in $(TYPICAL); do \
		signoff sim signoff/arete_ref.toml $$bench --corner tt --samples 0 || exit 1; \
	done

crossings: venv
	@for bench in $(CROSSING_BENCHES); do \
		signoff sim crossings/crossings.toml $$bench --samples 0 || exit 1; \
	done
	$(PYTHON) crossings/table.py > doc/crossings_table.rst

strings: venv
	$(PYTHON) cells/rhigh_strings.py

cases: venv
	cd tests/cases && ../../$(PYTHON) make_cases.py

plots: venv
	signoff sim signoff/arete_ref.toml vref --corner tt --samples 0
	signoff sim signoff/arete_ref.toml wake --corner tt --samples 0
	$(PYTHON) doc/plots.py
