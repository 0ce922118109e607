# octophase: tests, sign-off and the main run

VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF_PATH := PATH=$(abspath $(VENV))/bin:$$PATH
JOBS ?= $(shell nproc)
CORE_JOBS ?= 2

.PHONY: test pytest layout rules signoff picture pulse930 mismatch-split mismatch-record crossings model-sweep clean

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
signoff: layout $(VENV)/ready
	mkdir -p build
	( $(SIGNOFF_PATH) signoff run -j $(JOBS) signoff/octophase.toml > build/octophase.signoff.log 2>&1; echo $$? > build/octophase.status ) & \
	( $(SIGNOFF_PATH) signoff run -j $(CORE_JOBS) signoff/core.toml > build/core.signoff.log 2>&1; echo $$? > build/core.status ) & \
	wait
	cat build/core.signoff.log build/octophase.signoff.log
	test "$$(cat build/core.status)" = 0 && test "$$(cat build/octophase.status)" = 0

# picture of the drawn core for the documents
picture: layout
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

# the 930 MHz run at tt, with its figures and a plot of the eight pulses in build/
pulse930: layout $(VENV)/ready
	$(SIGNOFF_PATH) signoff sim signoff/octophase.toml pulse930 --corner tt --samples 0
	$(PYTHON) meas/plot_pulses.py build/signoff/octophase.sim.pulse930/spec/pulse930/tt/pulses.txt build/pulses_tt.png --vdd 1.2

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
