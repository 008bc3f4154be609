# awake-charge: build, simulate and sign off the channel

PYTHON := .venv/bin/python
SIGNOFF := signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSING_CORNERS := ss_cold_caps_low ss_hot_caps_low ff_hot_3v0_caps_low ff_hot_3v0_caps_high ff_cold_caps_high \
	ss_hot_res_high_caps_low ff_hot_3v0_res_high_caps_low ss_hot_res_low_caps_high ff_hot_res_low_caps_high \
	ss_cold_res_high_caps_low ff_cold_res_high_caps_low
# the long start-up first, so that the three lanes end together
CROSSING_BENCHES := startup linearity fast_reset leakage other_sign stability noise function
SAMPLES := 100
MISMATCH_JOBS := 2

OVERLOAD_RUN := $(SIGNOFF) sim signoff/records/records.toml overload --corner tt --samples 0 --out build/records/overload
LINEARITY_RUN := $(SIGNOFF) sim signoff/channel.toml linearity --corner tt --samples 0 --out build/curves/linearity
NOISE_RUN := $(SIGNOFF) sim signoff/channel.toml noise --corner tt --samples 0 --out build/curves/noise
PILEUP_MODEL_RUN := $(SIGNOFF) sim signoff/channel.toml model --corner tt --samples 0 --out build/records/model_tt
PILEUP_PAIR_RUN := $(SIGNOFF) sim signoff/records/records.toml pileup_pair --corner tt --samples 0 \
	--out build/records/pileup_pair
PILEUP_RUN := $(PYTHON) bench/pileup.py --model build/records/model_tt --transistor build/records/pileup_pair \
	--out build/records/pileup
SUPPLIES_BENCHES := supplies_fall supplies_missing supplies_startup supplies_step

.PHONY: all venv main model test pytest signoff pending crossings mismatch sweep budget datasheet overload supplies curves pileup layout layout_png logic nodeset input_drop clean

all: main

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the main job: the channel's pulse and linearity at the typical corner
main: venv layout
	$(SIGNOFF) sim signoff/channel.toml function --corner tt
	$(SIGNOFF) sim signoff/channel.toml linearity --corner tt --samples 0

pytest: venv
	$(PYTHON) -m pytest -q tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

# the Verilog-A model, which the model bench loads
model: build/model/channel.osdi

build/model/channel.osdi: model/channel.va
	mkdir -p build/model
	openvaf model/channel.va -o $@

signoff: venv layout model
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

# each bench at each crossing corner, three at a time, outside CI
crossings: venv layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done | \
		xargs -P 3 -L 1 sh -c '$(SIGNOFF) sim signoff/crossings/crossings.toml $$0 --corner $$1 --samples 0 -j 1 \
			--out build/crossings/$${0}_$$1 > build/crossings/$${0}_$$1.log 2>&1; echo "$$0 at $$1: signoff sim exit $$?"'
	$(PYTHON) bench/crossings.py summary build/crossings --corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES)

# fixed-seed mismatch samples of linearity and leakage at tt, outside CI
# signoff sim exits 1 when a row is missed, so the summary judges whether every sample ran.
mismatch: venv layout
	rm -rf build/mismatch
	mkdir -p build/mismatch
	for bench in linearity leakage; do \
		$(SIGNOFF) sim signoff/channel.toml $$bench --corner tt --samples $(SAMPLES) -j $(MISMATCH_JOBS) \
			--out build/mismatch/$$bench > build/mismatch/$$bench.log 2>&1; \
		echo "$$bench: signoff sim exit $$?"; \
	done
	$(PYTHON) bench/mismatch.py summary build/mismatch --samples $(SAMPLES)

# recovery from two to eight times full scale at tt, outside CI
overload: venv layout
	rm -rf build/records/overload
	$(OVERLOAD_RUN)

# supplies out of order at tt, outside CI: vdd falling under vdd_input, each of them missing, a start-up
# behind a 5 ms filter of vdd_input and a 50 mV step of vdd behind a 0.5 ms one; two runs at a time
supplies: venv layout
	rm -rf build/records/supplies
	$(SIGNOFF) sim signoff/records/records.toml $(SUPPLIES_BENCHES) --corner tt --samples 0 -j 2 --out build/records/supplies

# the datasheet's transistor curves at tt, from fresh linearity and noise runs and the last make overload;
# the PNGs are committed
curves: venv layout
	rm -rf build/curves
	$(LINEARITY_RUN)
	$(NOISE_RUN)
	$(PYTHON) doc/curves.py pulses build/curves/linearity doc/pulses_tt.png --command "$(LINEARITY_RUN)"
	$(PYTHON) doc/curves.py noise build/curves/noise doc/noise_tt.png --command "$(NOISE_RUN)"
	$(PYTHON) doc/curves.py enc_shaping build/curves/noise doc/enc_shaping_tt.png --command "$(NOISE_RUN)"
	$(PYTHON) doc/curves.py overload build/records/overload doc/overload_tt.png --command "$(OVERLOAD_RUN)"

# the model bench at every sign-off corner, two at a time, outside CI: the 64-step sweep on the
# model and its residuals; the PNG is committed
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot ss_hot_res_high_caps_low
sweep: venv layout model
	rm -rf build/sweep
	mkdir -p build/sweep
	for corner in $(SWEEP_CORNERS); do echo $$corner; done | \
		xargs -P 2 -L 1 sh -c '$(SIGNOFF) sim signoff/channel.toml model --corner $$0 --samples 0 -j 1 \
			--out build/sweep/$$0 > build/sweep/$$0.log 2>&1; echo "model at $$0: signoff sim exit $$?"'
	$(PYTHON) bench/sweep.py plot build/sweep --corners $(SWEEP_CORNERS) --output doc/sweep_residuals.png \
		--label "make sweep: signoff sim signoff/channel.toml model at each corner; model from the extracted core's block simulations"
	$(PYTHON) bench/sweep.py summary build/sweep --corners $(SWEEP_CORNERS)

# the error budget on the model at tt, from a fresh model bench run, outside CI
budget: venv layout model
	rm -rf build/budget
	$(SIGNOFF) sim signoff/channel.toml model --corner tt --samples 0 --out build/budget/model
	$(PYTHON) bench/budget.py build/budget/model/spec/model/tt --temp 27 --vdd 3.3

# the datasheet's generated tables, from a fresh sign-off run of the channel, schematic runs of
# every bench and make sweep; the tables are committed
datasheet: sweep
	$(SIGNOFF) run signoff/channel.toml
	rm -rf build/datasheet
	# signoff sim exits 1 when the schematic misses a row; the table shows each figure as measured
	$(SIGNOFF) sim signoff/channel.toml function linearity leakage noise stability startup model --schematic \
		--samples 0 --out build/datasheet/schematic || echo "signoff sim exit $$?"
	$(PYTHON) doc/datasheet_table.py build/signoff/channel/spec/values.csv build/datasheet/schematic/spec/values.csv \
		--sweep build/sweep --output doc/datasheet_rows.rst --corners-output doc/datasheet_corners.rst

# every bench at tt and ss_cold with vdd_input 0.1 V below vdd, the drop of a filter that several
# channels share, outside CI
INPUT_DROP_BENCHES := function linearity other_sign leakage noise stability startup fast_reset supply
input_drop: venv layout
	rm -rf build/records/input_drop
	$(SIGNOFF) sim signoff/channel.toml $(INPUT_DROP_BENCHES) --corner tt,ss_cold --at vdd_input_drop=0.1 \
		--samples 0 -j 3 --out build/records/input_drop

# pile-up records on the model at tt, with their transistor calibration, outside CI; the PNGs are committed
pileup: venv layout model
	rm -rf build/records/model_tt build/records/pileup_pair build/records/pileup
	$(PILEUP_MODEL_RUN)
	$(PILEUP_PAIR_RUN)
	$(PILEUP_RUN)
	$(PYTHON) doc/pileup_curves.py build/records/pileup/results.json doc/pileup_tt.png doc/rate_tt.png \
		--command "make pileup: $(PILEUP_RUN)"

# the drawn core: build/layout/core.gds from its Magic script
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# the core's layout drawing; the PNG is committed
# The system python3 has the klayout module, the project's virtual environment has not.
layout_png: layout
	python3 doc/core_layout.py build/layout/core.gds doc/core_layout.png

clean:
	rm -rf build spec

# the time-over-threshold counter: its Icarus bench and reset test, and its run through the stock
# OpenROAD flow
logic: venv
	$(SIGNOFF) sim signoff/channel.toml tot_logic --corner tt --out build/logic/tot_logic
	$(SIGNOFF) sim signoff/channel.toml tot_flow --corner tt --out build/logic/tot_flow

# the benches' nodesets, bench/nodeset.spice and bench/nodeset_leaves.spice, from the channel's rest
# point at 3.0 and 3.6 V at tt and with vdd_input 0.1 V low at 3.3 V; run again after a change to a
# circuit, since a node that no longer exists voids every bench
nodeset: venv layout
	rm -rf build/nodeset build/nodeset_dropped
	$(SIGNOFF) sim signoff/records/records.toml rest_point --corner tt --at vdd=3.0,3.6 --samples 0 --out build/nodeset
	$(SIGNOFF) sim signoff/records/records.toml rest_point --corner tt --at vdd_input_drop=0.1 --samples 0 \
		--out build/nodeset_dropped
	$(PYTHON) bench/nodeset.py build/nodeset/spec/rest_point/tt_vdd_3.0/rest_point.txt \
		build/nodeset/spec/rest_point/tt_vdd_3.6/rest_point.txt --supplies 3.0 3.6 \
		--dropped build/nodeset_dropped/spec/rest_point/tt_vdd_input_drop_0.1/rest_point.txt 3.3 0.1
