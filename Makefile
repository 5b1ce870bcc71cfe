# Kowgain: column readout IP on IHP SG13G2.
#   make        the main job: signoff run signoff/kowgain.toml, with its table
#   make test   pytest, the RTL lint, and signoff run on every configuration in signoff/
#   make gmid   the gm/ID tables in build/gmid/
# signoff (on PATH) is the project's sign-off: only SIGNOFF PASS is signed off.

PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/kowgain_cal.sv

.PHONY: all signoff test pytest lint rtl gmid venv clean

all: signoff

signoff: rtl
	signoff run signoff/kowgain.toml

$(VPY):
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir --quiet pytest

venv: $(VPY)

# the calibration logic compiled for ngspice's d_cosim (Icarus), read by benches/cal.sp
rtl: build/rtl/kowgain_cal
build/rtl/kowgain_cal: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

lint:
	verilator --lint-only -Wall $(RTL)
	iverilog -g2012 -o /dev/null $(RTL)

gmid:
	$(PYTHON) -m kowgain.gmid --out build/gmid

pytest: $(VPY)
	$(VPY) -m pytest -q tests

test: pytest lint rtl
	@cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

clean:
	rm -rf build
