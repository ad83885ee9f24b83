PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := vref wake idd psrr loop

.PHONY: test pytest signoff typical strings cases plots

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

typical:
	@for bench in $(TYPICAL); do \
		signoff sim signoff/arete_ref.toml $$bench --corner tt --samples 0 || exit 1; \
	done

strings:
	$(PYTHON) cells/rhigh_strings.py

cases:
	cd tests/cases && $(PYTHON) make_cases.py

plots:
	signoff sim signoff/arete_ref.toml vref --corner tt --samples 0
	signoff sim signoff/arete_ref.toml wake --corner tt --samples 0
	$(PYTHON) doc/plots.py
