# phomap make targets

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
T ?= 70

.PHONY: tables typ retention check test levels core periphery model datasheet retention-direct offset-contributors

tables:
	$(PYTHON) -m phomap.tables --out build/tables

levels:
	$(PYTHON) spice/levels.py

typ:
	signoff sim signoff/phomap.toml typ --corner tt

CORNERS := tt ss ff fs sf

retention:
	@for corner in $(CORNERS); do \
	  echo "retention at $$corner, $(T) C:"; \
	  signoff sim signoff/phomap.toml retention --corner $$corner --at temp=$(T) | grep -E 'hold_us|dv_mv|retention' || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check:
	@command -v ngspice >/dev/null || { echo "check: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "check: signoff is not on PATH"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/phomap_core.py
	$(PYTHON) layout/periphery.py
	$(PYTHON) -m phomap.kit_rules
	@# run the configurations side by side, the macro's first, each into its own log
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, log in build/check/$$name.log"; \
	  ( echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; signoff run $$config; \
	    echo $$? > build/check/$$name.status ) > build/check/$$name.log 2>&1 & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/check/$$name.log; \
	  [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

core:
	@test -n "$(PYTHON_EXE)" || { echo "core: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON) layout/phomap_core.py
	$(PYTHON_EXE) layout/phomap_core.py --png doc/layout.png
	$(PYTHON) -m phomap.kit_rules build/layout/phomap_core.gds build/layout/sa_dummy.gds
	signoff run signoff/phomap_core.toml

PERIPHERY := rwl_driver wwl_driver write_driver

periphery:
	@test -n "$(PYTHON_EXE)" || { echo "periphery: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON) layout/periphery.py
	$(PYTHON_EXE) layout/periphery.py --png doc/periphery.png
	$(PYTHON) -m phomap.kit_rules $(PERIPHERY:%=build/layout/%.gds)
	@for leaf in $(PERIPHERY); do signoff run signoff/$$leaf.toml || exit 1; done

model:
	$(PYTHON) -m phomap.model table --run build/signoff/phomap

LATENCY ?= two clock cycles, from the rising edge that accepts the request to the one that registers rd_data and raises rd_valid

datasheet:
	$(PYTHON) -m phomap.datasheet --run build/signoff/phomap --core-run build/signoff/phomap_core --out doc $(if $(LATENCY),--latency "$(LATENCY)")

retention-direct:
	$(PYTHON) -m phomap.retention_direct --out build/retention_direct

offset-contributors:
	$(PYTHON) -m phomap.offset_contributors --out build/offset_contributors
