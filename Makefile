# Kowgain: column readout IP on IHP SG13G2.
#   make        the main job: signoff run signoff/kowgain.toml, with its table
#   make test   pytest, the RTL lint, and signoff run on every configuration in signoff/
#   make gmid   the gm/ID tables in build/gmid/
#   make layout the gain stage drawn: build/gds/gainstage.gds (layout/gainstage.py, gdstk)
#   make layout-png   doc/gainstage_layout.png, generated from that GDS by KLayout
#   make drift  gain drift: calibrate at ss_cold, read at ss_hot (outside CI; doc/drift.md)
#   make crossings  each block's shortest bench at the crossings of the specification's ranges
#               (outside CI; logs in build/crossings/, recorded in doc/crossings.md)
#   make datasheet SPEC=build/signoff/kowgain/spec   doc/datasheet.md and doc/plots/, generated
#               from a signoff run (kowgain/datasheet.py)
#   make logic  the calibration logic's self-checking bench and reset test (tb/run.sh, Icarus)
#   make flow   the calibration logic through the kit's stock OpenROAD flow (flow/run.sh, build/flow/)
#   make flow-png   doc/kowgain_cal_layout.png, generated from the flow's routed GDS by KLayout
#   make model  the chain's real-number model linted (Verilator) and compiled alone (Icarus)
#   make linearity  the full linearity from the model at every corner (outside CI): the model
#               bench at each corner, then 801 points a gain; recorded in doc/model_linearity.md
# signoff (on PATH) is the project's sign-off: only SIGNOFF PASS is signed off.

PYTHON  ?= python3
VENV    := build/venv
VPY     := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/kowgain_cal.sv

.PHONY: all signoff test pytest lint rtl gmid venv clean layout layout-png crossings drift datasheet logic flow flow-png model linearity

all: signoff

signoff: rtl layout
	signoff run signoff/kowgain.toml

$(VPY):
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir --quiet pytest matplotlib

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

# the logic's bench around the models and its reset test (outputs in build/logic/)
logic:
	bash tb/run.sh

# the logic through ORFS (ihp-sg13g2, 2 threads; outputs in build/flow/)
flow:
	bash flow/run.sh

# generated: the committed picture of the routed logic (regenerate after `make flow`)
FLOW_GDS := build/flow/results/ihp-sg13g2/kowgain_cal/base/6_final.gds
flow-png:
	@[ -f $(FLOW_GDS) ] || { echo "flow-png: $(FLOW_GDS) is missing: run make flow" >&2; exit 1; }
	klayout -zz -rd gds=$(FLOW_GDS) -rd png=doc/kowgain_cal_layout.png -r flow/layout_png.py

# the gain stage's layout: gdstk in its own venv, which also sees $(PYTHON_EXE)'s klayout module
# (the kit's PCells); one PCell process at a time, so no parallel make inside this recipe
PYTHON_EXE ?= $(PYTHON)
LVENV   := build/layout-venv
LPY     := $(LVENV)/bin/python
GDS     := build/gds/gainstage.gds

$(LPY):
	$(PYTHON_EXE) -m venv --system-site-packages $(LVENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(LPY) -m pip install --no-cache-dir --quiet gdstk

layout: $(GDS)
$(GDS): layout/gainstage.py | $(LPY)
	$(LPY) layout/gainstage.py $@

# generated: the committed picture of the layout (regenerate after a layout change)
layout-png: $(GDS)
	klayout -zz -rd gds=$(GDS) -rd png=doc/gainstage_layout.png -r layout/gainstage_png.py

# generated: doc/datasheet.md and doc/plots/*.png from a signoff run's spec folder (after `make`
# or `make test`); DATASHEET_FLAGS for --model-from DIR or --bench-dir BENCH=DIR (kowgain/datasheet.py)
SPEC ?= build/signoff/kowgain/spec
datasheet: $(VPY)
	$(VPY) -m kowgain.datasheet $(SPEC) $(DATASHEET_FLAGS)

pytest: $(VPY)
	$(VPY) -m pytest -q tests

test: pytest lint rtl layout
	@cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# crossings: signoff/crossings/kowgain_crossings.toml adds the crossing corners to the project's
# configuration; each run is nominal (--samples 0: the block works or not; mismatch is the locked
# corners' business). A bench's run folder is named by the bench alone, so two runs of one bench never
# overlap: the chain runs in one lane, the other benches in a second. One log a run.
XCONF     := signoff/crossings/kowgain_crossings.toml
X_SHIFT   := sf_cold_3v0 sf_hot_3v6 fs_cold_3v0 fs_hot_3v6
X_WIDE    := ff_hot_3v0 ss_cold_3v6 ss_hot_bcs ff_hot_wcs
X_LANE1   := $(foreach c,$(X_SHIFT) $(X_WIDE),chain.$(c))
X_LANE2   := $(foreach c,$(X_SHIFT),cmp_path.$(c) offset.$(c)) \
             $(foreach c,$(X_WIDE),cmp_path.$(c) stab_gs.$(c) stab_ctia.$(c) startup.$(c) settle.$(c) offset.$(c))
X_ONE      = b=$${r%%.*}; c=$${r\#*.}; signoff sim $(XCONF) $$b --corner $$c --samples 0 > build/crossings/$$r.log 2>&1; \
             grep "^$$b $$c:\|^row " build/crossings/$$r.log
crossings: rtl layout
	mkdir -p build/crossings
	@(for r in $(X_LANE1); do $(X_ONE); done) & \
	 (for r in $(X_LANE2); do $(X_ONE); done); wait

# the chain model (model/kowgain_chain.sv and its blocks), compiled alone; its bench
# (tb/kowgain_chain_tb.sv) runs in the model command bench with each corner's parameters
MODEL_SV := model/gainstage_model.sv model/sfbuf_model.sv model/cds_model.sv model/ctia_model.sv \
            model/kowgain_chain.sv
model: build/model/kowgain_chain.vvp
build/model/kowgain_chain.vvp: $(MODEL_SV)
	mkdir -p build/model
	verilator --lint-only -Wall --top-module kowgain_chain $(MODEL_SV)
	iverilog -g2012 -s kowgain_chain -o $@ $(MODEL_SV)

# full linearity from the model: the model bench at each corner (two lanes, about 4 to 6 min of
# CPU a corner), then the model's transfer with 801 points a gain from each run's parameters
LIN_CORNERS1 := tt ss_cold
LIN_CORNERS2 := ss_hot ff_hot
# (each run's own figures are judged by signoff; the record needs every corner's finished run,
# which kowgain.model linearity checks: a corner without its parameters fails the target)
L_ONE = signoff sim signoff/kowgain.toml model --corner $$c --out build/linearity/$$c > build/linearity/$$c.log 2>&1
linearity: rtl layout
	rm -rf build/linearity
	mkdir -p build/linearity
	@(for c in $(LIN_CORNERS1); do $(L_ONE); done) & \
	 (for c in $(LIN_CORNERS2); do $(L_ONE); done); wait
	$(PYTHON) -m kowgain.model linearity build/linearity doc/model_linearity.md $(LIN_CORNERS1) $(LIN_CORNERS2)

clean:
	rm -rf build

# gain drift (design review R7), outside CI: calibrate at ss_cold, read at ss_hot with the same
# trim; record in doc/drift.md (generated by kowgain/drift.py)
drift: rtl layout
	$(PYTHON) -m kowgain.drift --samples 4 --jobs 2
