# octophase: tests, sign-off and the main run

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF_PATH := PATH=$(abspath $(VENV))/bin:$$PATH
JOBS ?= $(shell nproc)
CORE_JOBS ?= 2
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: test pytest layout rules signoff ctrl-netlist picture pulse930 plots mismatch-split mismatch-record crossings model-sweep clean

# the test command of CI
test: pytest rules signoff

# Python packages of the measurement code, outside any user's HOME
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# the drawn ring core, built from layout/core.tcl into build/layout
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl \
		< /dev/null > build/layout/core.log 2>&1 || (tail -3 build/layout/core.log; false)
	test -s build/layout/core.gds
	cat build/layout/core.txt

# our own measure of the latch-up tie distance and wide-line spacing
rules: layout $(VENV)/ready
	$(PYTHON) layout/rules.py build/layout/core.gds --check --report build/layout/spacing.txt

# Both configurations run side by side; the extracted core comes from the
# layout built above. The core configuration is short (one bench at four
# corners), so it takes two workers and the long one takes every core:
# the two overlap only for the core's first minutes.
signoff: layout ctrl-netlist $(VENV)/ready
	mkdir -p build
	( $(SIGNOFF_PATH) signoff run -j $(JOBS) signoff/octophase.toml > build/octophase.signoff.log 2>&1; echo $$? > build/octophase.status ) & \
	( $(SIGNOFF_PATH) signoff run -j $(CORE_JOBS) signoff/core.toml > build/core.signoff.log 2>&1; echo $$? > build/core.status ) & \
	wait
	cat build/core.signoff.log build/octophase.signoff.log
	test "$$(cat build/core.status)" = 0 && test "$$(cat build/octophase.status)" = 0

# the order monitor as kit cells (typical Liberty), for the transistor benches
ctrl-netlist: build/ctrl/octophase_ctrl.spice

build/ctrl/octophase_ctrl.spice: rtl/octophase_ctrl.sv flow/ctrl/netlist.tcl flow/ctrl/spice_netlist.py
	mkdir -p build/ctrl
	CTRL_NETLIST_DIR=build/ctrl yosys -q -l build/ctrl/netlist.log -c flow/ctrl/netlist.tcl > /dev/null
	python3 flow/ctrl/spice_netlist.py build/ctrl/octophase_ctrl.json $(STDCELL)/spice/sg13g2_stdcell.spice \
		$(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib --top octophase_ctrl --out $@

# picture of the drawn core for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# the 930 MHz run at tt, with its figures and a plot of the eight pulses in build/
pulse930: layout $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/octophase.toml pulse930 --corner tt --samples 0
	$(PYTHON) meas/plot_pulses.py build/signoff/octophase.sim.pulse930/spec/pulse930/tt/pulses.txt build/pulses_tt.png --vdd 1.2

# Datasheet plots into doc/, from the kvco runs of a whole sign-off run, the
# mismatch record and the model's sweep table. Each is read where its own run
# leaves it, unless named on the command line.
KVCO_RUNS ?= build/signoff/octophase/spec/kvco
MISMATCH_RUNS ?= build/mismatch_record/spec/pulse930
MODEL_SWEEP ?= build/model_sweep.csv

plots: $(VENV)/ready
	$(PYTHON) meas/plot_tuning.py $(KVCO_RUNS) doc/frequency_vs_vctrl.png
	$(PYTHON) meas/plot_mismatch.py $(MISMATCH_RUNS) doc/mismatch_histograms.png
	$(PYTHON) meas/plot_rejection.py $(MODEL_SWEEP) doc/harmonic_rejection.png

# records outside CI, each written to build/ and copied into the documents by hand
mismatch-split: layout $(VENV)/ready
	$(SIGNOFF_PATH) $(PYTHON) verify/mismatch_split.py --samples 4 --jobs 3

mismatch-record: layout $(VENV)/ready
	$(SIGNOFF_PATH) $(PYTHON) verify/mismatch_record.py --samples 200 --jobs $(JOBS) --out build/mismatch_record.md

crossings: layout $(VENV)/ready
	$(SIGNOFF_PATH) $(PYTHON) verify/crossings.py --jobs $(JOBS) --out build/crossings.md

# the model bench at tt, then its model across the tuning range: build/model_sweep.csv and .md
MODEL_PARAMS := build/signoff/octophase.sim.model/spec/model/tt/octophase_params.txt
model-sweep: layout $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/octophase.toml model --corner tt
	$(PYTHON) verify/model_sweep.py $(MODEL_PARAMS) --csv build/model_sweep.csv --table build/model_sweep.md

clean:
	rm -rf build
