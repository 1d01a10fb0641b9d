PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

.PHONY: install test pytest layout layout-plot sim gmid clean

install:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

test: pytest layout
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

pytest: install
	$(PYTHON) -m pytest -q tests

sim: install
	@for bench in sparams drive startup; do \
		signoff sim signoff/horizon_quad.toml $$bench --corner $(CORNER) || exit 1; \
	done

layout:
	$(PYTHON) layout/hq_unit.py

layout-plot: layout
	$(PYTHON_EXE) doc/plots/hq_unit_layout.py

gmid: install
	$(PYTHON) design/gmid.py

clean:
	rm -rf build
