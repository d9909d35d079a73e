# bullseyevco build and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python3
HOST_PYTHON := $(shell command -v python3)
CONFIG := signoff/bullseyevco.toml
CONFIGS := $(CONFIG) signoff/crossings.toml signoff/vco_core.toml signoff/vco_bank.toml signoff/vco_var.toml
RTL_BENCHES := band_search_tb band_search_fail_tb band_search_reset_tb
CORNERS := tt ss_cold ff_hot

.PHONY: all calibrate test pytest rtl rtl-test latchup logic logic-synthetic model-sweep flow signoff layout extracted layout-pictures review-runs r1-headroom r3-tank r9-varactor r6-divider corners corners-tuning step-halving r10-timing clean

# run the benches' post steps with the project's own Python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: rtl

# install the Python packages
$(VENV)/ready: requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# compile the band search for d_cosim, with its window-count trace
rtl: build/rtl/band_search.vvp

build/rtl/band_search.vvp: rtl/band_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -DBAND_SEARCH_TRACE -o $@ $<

# main job: the calibration at typical, both ranges
calibrate: rtl extracted $(VENV)/ready
	scripts/calibrate.sh

# every test, ending in the sign-off run
test: pytest rtl-test latchup signoff

pytest: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

rtl-test: $(RTL_BENCHES:%=build/rtl/%.pass)

build/rtl/%.pass: tests/rtl/%.sv tests/rtl/vco_model.sv tests/rtl/search_tasks.svh rtl/band_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -I tests/rtl -o build/rtl/$*.vvp rtl/band_search.sv tests/rtl/vco_model.sv $<
	vvp -n build/rtl/$*.vvp
	touch $@

# the logic bench on the model fitted at the locked corners
logic: rtl extracted $(VENV)/ready
	signoff sim $(CONFIG) logic

# the logic bench alone on the synthetic tables in tests/cases, in seconds
LOGIC_TABLES := tt=tests/cases/synthetic_tt.table ss_cold=tests/cases/synthetic_ss_cold.table ff_hot=tests/cases/synthetic_ff_hot.table

logic-synthetic: $(VENV)/ready
	$(PYTHON) -m bullseyevco.logicbench --folder build/logic $(LOGIC_TABLES:%=--table %)

# take the band search through the kit's OpenROAD flow and print its slacks and route violations
flow:
	python3 flow/run_flow.py --folder build/flow

# draw the core, bank and varactor into build/layout with the kit's PCells.
# The kit's PCell library writes its preprocessed modules into the temporary
# folder under fixed names and deletes them, so each run gets a folder of its
# own, or two builds at once (sign-off's faults) take each other's files.
KLAYOUT = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	klayout -zz $(1); status=$$?; rm -rf $$tmp; exit $$status

layout:
	$(call KLAYOUT,-r layout/draw.py)

# extract the drawn blocks with Magic through signoff, then merge each device's fingers
DRAWN := vco_core vco_bank vco_var

extracted: layout $(VENV)/ready
	for cell in $(DRAWN); do \
	  signoff extract layout/extract.toml $$cell && \
	  $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice -o build/merged/$$cell.spice || exit 1; \
	done

# latch-up spacing of the drawn blocks: each part of N+ Activ outside NWell
# within 20 um of a substrate tie. Sign-off's DRC runs the kit's LU.b, which
# flags a shape only when no part of it comes that close.
latchup: layout
	klayout -zz -rd layouts="$(DRAWN:%=build/layout/%.gds)" -rd limit=20 -r layout/latchup.py

# redraw and save the layout pictures in doc/
layout-pictures:
	$(call KLAYOUT,-rd snapshot_folder=doc -r layout/draw.py)

# every configuration at once, each to its verdict, failing at the end if one failed.
# The small configurations fill the cores that the six calibration runs leave.
signoff: rtl extracted $(VENV)/ready
	scripts/signoff_all.sh $(CONFIGS)

# design-review runs and the crossed corners, outside CI, recorded in doc/runs/
REVIEW := review/review.toml
LOCKED_CORNERS := tt,ss_cold,ff_hot
CROSSINGS := ff_hot_wcs,ss_cold_bcs,ff_hot_low,ss_hot,ff_cold
JOBS ?= 8

review-runs: r1-headroom r3-tank r9-varactor r6-divider

# the model's full sweeps of code, tune voltage and supply at every corner and crossing
model-sweep: extracted $(VENV)/ready
	scripts/record.sh doc/runs/model_sweep.txt -- $(REVIEW) model_sweep --corner $(LOCKED_CORNERS),$(CROSSINGS) -j $(JOBS) --samples 0
	{ echo "# Written by make model-sweep from the model_sweep runs' logs, do not edit."; \
	  echo "# corner supply_v code vtune_v f_mhz swing_vpp"; \
	  for corner in $$(echo $(LOCKED_CORNERS),$(CROSSINGS) | tr , ' '); do \
	    sed -n "s/^model: table /$$corner /p" build/signoff/record_model_sweep/spec/model_sweep/$$corner/command.log; \
	  done; } > doc/runs/model_sweep_table.txt

r1-headroom: $(VENV)/ready
	scripts/record.sh doc/runs/r1_headroom.txt -- $(REVIEW) r1_headroom --corner $(LOCKED_CORNERS),$(CROSSINGS) -j $(JOBS) --samples 0

r3-tank: $(VENV)/ready
	scripts/record.sh doc/runs/r3_tank.txt -- $(REVIEW) r3_tank --corner $(LOCKED_CORNERS),ff_hot_wcs,ss_cold_bcs -j $(JOBS) --samples 0

r9-varactor: $(VENV)/ready
	scripts/record.sh doc/runs/r9_varactor.txt -- $(REVIEW) r9_varactor --corner $(LOCKED_CORNERS) -j $(JOBS) --samples 0

r6-divider: $(VENV)/ready
	scripts/record.sh doc/runs/r6_divider.txt -- $(REVIEW) divider --corner $(LOCKED_CORNERS),$(CROSSINGS) -j $(JOBS) --samples 0

# each block's shortest bench at every crossing of the MOS, passive, supply and temperature corners
corners: rtl $(VENV)/ready
	scripts/record.sh doc/runs/corners.txt -- $(REVIEW) bias_startup startup pushing band divider r1_headroom core_block bank_block r9_varactor --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# the tuning sweep at every crossing, the longest of the review runs
corners-tuning: rtl $(VENV)/ready
	scripts/record.sh doc/runs/corners_tuning.txt -- $(REVIEW) tuning --corner $(CROSSINGS) --samples 0 -j $(JOBS)

# band at tt with the time step halved, beside the benches' own 35 ps
step-halving: $(VENV)/ready
	scripts/record.sh doc/runs/step_halving.txt -- $(REVIEW) band --corner tt --samples 0
	scripts/record.sh doc/runs/step_halving.txt --append -- $(REVIEW) band --corner tt --at time_step=17.5p --samples 0

# one microsecond of the whole circuit, one corner at a time so the times are its own
r10-timing: rtl $(VENV)/ready
	scripts/record.sh doc/runs/r10_timing.txt --timed -- $(REVIEW) r10_timing --corner tt --samples 0
	scripts/record.sh doc/runs/r10_timing.txt --timed --append -- $(REVIEW) r10_timing --corner ss_cold --samples 0

clean:
	rm -rf build
