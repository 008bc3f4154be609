# awake-charge: build, simulate and sign off the channel

PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv main test pytest signoff pending plots layout layout_png clean

all: main

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the channel's pulse and linearity at the typical corner
main: venv
	$(SIGNOFF) sim signoff/channel.toml function --corner tt
	$(SIGNOFF) sim signoff/channel.toml linearity --corner tt --samples 0

pytest: venv
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

signoff: venv
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# datasheet curves from a fresh linearity run at tt; the PNG is committed
plots: venv
	$(SIGNOFF) sim signoff/channel.toml linearity --corner tt --samples 0
	$(PYTHON) doc/plots.py build/signoff/channel.sim.linearity/spec/linearity/tt \
		"signoff sim signoff/channel.toml linearity --corner tt, schematic, tt 3.3 V 27 C" doc/linearity_tt.png

# the drawn core: build/layout/core.gds from its Magic script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# the core's layout drawing; the PNG is committed
# The system python3 has the klayout module, the project's virtual environment has not.
layout_png: layout
	python3 doc/core_layout.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build spec
