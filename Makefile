# octophase: tests, sign-off and the main run

PYTHON ?= python3
CONFIG := signoff/octophase.toml

.PHONY: test pytest signoff pulse930 clean

# the test command of CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the 930 MHz run at tt, with its figures and a plot of the eight pulses
pulse930:
	signoff sim $(CONFIG) pulse930 --corner tt --samples 0
	$(PYTHON) meas/plot_pulses.py build/signoff/octophase.sim.pulse930/spec/pulse930/tt/pulses.txt doc/pulses_tt.png --vdd 1.2

clean:
	rm -rf build
