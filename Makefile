# Kerla lane

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export MPLBACKEND := Agg

CONFIG := signoff/kerla.toml
CORNER ?= tt
EXTRACTED := build/extracted/latch_bank_merged.spice

.PHONY: flow setup gds layout layout-plot lane blocks characterisation bench crossed test signoff pending channel plots clean rtl-check pi-vectors deser8 deser-sweep replay mask-pick skew-check cpu-table

# Install the Python packages
setup: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Run the main job: the whole transistor lane at one corner
lane: setup $(EXTRACTED)
	signoff sim $(CONFIG) lane --corner $(CORNER)

# Draw the latch bank with the kit's PCells into build/layout/latch_bank.gds, extract it and
# merge its MOS fingers into the netlist that the benches simulate
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: gds
	signoff extract layout/extract.toml latch_bank
	python3 -m kerla.extraction build/extracted/latch_bank.spice $(EXTRACTED)

# Build the extracted bank before any bench that holds it, and again when its sources change
$(EXTRACTED): layout/latch_bank.py layout/extract.toml circuits/latch_bank.spice kerla/extraction.py | setup
	$(MAKE) --no-print-directory layout

# Draw the GDS alone, as the layout fault's build does, whose slip the extraction would refuse
gds:
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/latch_bank.py

# Plot the drawn latch bank into doc/latch_bank_layout.png
layout-plot: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) klayout -zz -r layout/render.py

# Run the block runs, model and loop at one corner
blocks: setup $(EXTRACTED)
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# Characterise the blocks at the four corners and write characterisation/, which the lane
# bench reads; the blocks bench's open rows fail the runs' verdict, so only missing files stop it
CORNERS := tt,ss_hot,ss_cold,ff_cold
characterisation: setup $(EXTRACTED)
	@status=0; signoff sim $(CONFIG) blocks --corner $(CORNERS) --samples 0 || status=$$?; \
	echo "signoff sim ended with status $$status"
	python3 -m kerla.characterise build/signoff/kerla.sim.blocks/spec/blocks --commit $$(git describe --always --dirty)

# Measure the samplers' skew at one corner again, with the rest of the committed
# characterisation, and print the phase offset of Kerla's loop on that model
SKEW_CORNER ?= tt
skew-check: setup $(EXTRACTED)
	signoff sim $(CONFIG) skew --corner $(SKEW_CORNER) --samples 0

# Print the CPU time of every run of a sign-off run folder, e.g. make cpu-table RUN=build/signoff/kerla
RUN ?= build/signoff/kerla
cpu-table:
	python3 -m kerla.cputable $(RUN)

# Run any one bench at one corner, e.g. make bench BENCH=pi CORNER=ss_hot
bench: setup $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the block benches at the crossed corners, outside sign-off; e.g. make crossed BENCH=pi
# CROSSED=ff_hot_low for one run, or make crossed for every bench at both crossings
CROSSED_CONFIG := crossed/crossed.toml
CROSSED_CORNERS := ss_cold_high ff_hot_low
CROSSED_BENCHES := termination ctle limamp pi latch_bank clkdiv demux4 timing cml2cmos bias deser
crossed: setup $(EXTRACTED)
	python3 crossed/make_config.py
	@status=0; for corner in $(or $(CROSSED),$(CROSSED_CORNERS)); do \
	  for bench in $(or $(BENCH),$(CROSSED_BENCHES)); do \
	    echo "crossed: $$bench at $$corner"; \
	    signoff sim $(CROSSED_CONFIG) $$bench --corner $$corner --samples 0 || status=1; \
	  done; \
	done; exit $$status

# Rewrite deser8's SPICE view from its Verilog, and the deser bench's stream sources
deser8:
	python3 -m kerla.deser8_netlist
	python3 -m kerla.deser_streams

# Sweep the deser bench's stream rate to 2.2 Gb/s at ss_hot, one run at a time (DR8)
deser-sweep:
	python3 -m kerla.deser_sweep --corner ss_hot

# Replay the lane's streams through deser8 and word_1to2 in Icarus
replay:
	python3 tb/logic/replay.py

# Run the tests, then the whole sign-off
# The tests run beside the sign-off, and their log is printed when both have ended
test: setup
	@mkdir -p build; echo "pytest: running beside the sign-off, log in build/pytest.log"; \
	python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	wait $$tests || status=1; cat build/pytest.log; exit $$status

# As many runs as cores, so that each run has a core and its wall time stays near its CPU time
# under signoff's time-outs. signoff picks the order itself (in the CI run of commit a951e08 the
# flow started 26 minutes in). The latch bank's own sign-off runs beside the lane's on two more,
# and every run stays one thread except the flow, which takes four.
JOBS ?= $(shell nproc)
signoff: layout
	@echo "signoff: latch_bank.toml runs beside kerla.toml, log in build/latch_bank_signoff.log"; \
	signoff run signoff/latch_bank.toml -j 2 > build/latch_bank_signoff.log 2>&1 & bank=$$!; \
	status=0; signoff run $(CONFIG) -j $(JOBS) || status=$$?; \
	wait $$bank || status=$$?; cat build/latch_bank_signoff.log; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Pick the detector's reset mask and edge trim from the four committed characterisations, on the
# Python loop, and run the blocks bench's RTL loop with the reset values and the pick
mask-pick: setup
	OPENBLAS_NUM_THREADS=1 python3 -m kerla.maskpick

# Lint and synthesise the logic with Yosys, compile it with Icarus and run its reset testbench
rtl-check:
	python3 rtl/check.py

# Place and route the logic with the kit's stock OpenROAD flow and print its slack and violations
flow: setup
	signoff sim $(CONFIG) flow
	cp build/signoff/kerla.sim.flow/spec/flow/tt/logic_layout.png doc/logic_layout.png

# Regenerate the interpolator line vectors from the RTL decode
pi-vectors:
	python3 -m kerla.pi_vectors

# Regenerate the channel netlist and its loss plot
channel: setup
	python3 channel/fit_channel.py

# Redraw the eye plot from a lane run and the training plot from a logic bench run, both at tt
LANE_RUN := build/signoff/kerla.sim.lane/spec/lane/tt
LOGIC_RUN := build/signoff/kerla.sim.logic/spec/logic/tt
plots: setup $(EXTRACTED)
	signoff sim $(CONFIG) lane --corner tt
	signoff sim $(CONFIG) logic
	cp $(LANE_RUN)/eye_tt.png doc/eye_tt.png
	cp $(LOGIC_RUN)/training_tt.png doc/training_tt.png

clean:
	rm -rf build
