SHELL := /bin/bash

CONFIG  := signoff/distamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := sparam noise wake pd precharge lines power_on model

CELL_KIT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  = $(CELL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS    = $(CELL_KIT)/spice/sky130_fd_sc_hd.spice

SEQ := build/seq
SEQ_ROUTE := build/seq_route
ROUTED := $(SEQ_ROUTE)/results/sky130hd/distamp_seq/base
SEQ_PORTS := clk,pd,gain_lo,lp,bias_en,cas_pre,cas_en,steer_en,lp_en,ready
SEQ_FLOW := rtl/distamp_seq.sv $(wildcard flow/*.tcl) flow/config.mk flow/distamp_seq.sdc
PACKAGES := build/packages.stamp
LAYOUT := build/layout
MODEL := build/model
PYTHON_EXE ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all seq seq-route seq-png seq-sim seq-flow model packages layout layout-png layout-caps layout-check tap-check tt test check crossings crossings-release results plots datasheet compression modes touchstone model-table eye sweep clean kit
.DELETE_ON_ERROR:

all: seq layout model

# the decks simulate the routed block, so seq is the routed GDS and its netlist on the kit's cells
seq: seq-route

seq-route: $(SEQ)/distamp_seq.gds $(SEQ)/distamp_seq.spice

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -r "$(LIBERTY)" || { echo "missing Liberty $(LIBERTY)" >&2; exit 1; }
	@test -r "$(CELLS)" || { echo "missing cell SPICE $(CELLS)" >&2; exit 1; }

# one run of the stock flow in a folder of its own, because the seq_flow bench empties build/flow
$(ROUTED)/6_final.gds $(ROUTED)/6_final.v &: $(SEQ_FLOW) | kit
	mkdir -p $(SEQ)
	tclsh flow/run.tcl $(SEQ_ROUTE) > $(SEQ)/route.log 2>&1 || { tail -n 20 $(SEQ)/route.log; exit 1; }
	cat $(SEQ)/route.log

$(SEQ)/distamp_seq.gds: $(ROUTED)/6_final.gds layout/seq_gds.py
	$(PYTHON_EXE) layout/seq_gds.py $< $@ $(SEQ_PORTS),vdd,vss

$(SEQ)/distamp_seq.spice: $(ROUTED)/6_final.v tools/verilog_to_spice.tcl | kit
	tclsh tools/verilog_to_spice.tcl $< $(CELLS) $(LIBERTY) $@ $(SEQ_PORTS)

seq-png: $(SEQ)/distamp_seq.gds layout/png.py
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/png.py $< doc/plots/distamp_seq_layout.png 600 600

# the sequencer's bench and reset test in Icarus, and its run through the stock OpenROAD flow
seq-sim:
	tclsh tests/seq/run.tcl

seq-flow:
	tclsh flow/run.tcl

model: $(MODEL)/distamp_cell.osdi

$(MODEL)/distamp_cell.osdi: model/distamp_cell.va
	mkdir -p $(MODEL)
	openvaf $< -o $@ > $(MODEL)/openvaf.log 2>&1 || { cat $(MODEL)/openvaf.log; exit 1; }
	test -s $@

# the core's own extraction with resistance, which its sign-off simulates, from a copy of the kit's tech
# file with no diffusion resistance, contacts or sheet, because the device models carry both in rdsw
KIT_TECH = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
EXTRACT := $(LAYOUT)/extract
EXTRACT_TECH := $(EXTRACT)/sky130A.tech

layout: $(LAYOUT)/distamp_core.gds $(LAYOUT)/cascode_bias.gds $(LAYOUT)/termination.gds $(LAYOUT)/decoupling.gds $(EXTRACT)/distamp_core.spice

$(LAYOUT)/distamp_core.gds: layout/distamp_core.tcl layout/draw.tcl | kit
	mkdir -p $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/distamp_core.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1 || { tail -n 20 $(LAYOUT)/magic.log; exit 1; }
	test -s $@

# the leaf blocks beside the core, one script and log each
$(LAYOUT)/%.gds: layout/%.tcl layout/draw.tcl | kit
	mkdir -p $(LAYOUT)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(LAYOUT)/$*.log 2>&1 || { tail -n 20 $(LAYOUT)/$*.log; exit 1; }
	test -s $@

$(EXTRACT_TECH): $(KIT_TECH) | kit
	mkdir -p $(@D)
	awk '/^extract/ {inside = 1} \
		inside && /^end/ {inside = 0} \
		inside && $$1 == "contact" && $$2 ~ /^(ndc|ndic|pdc|pdic|mvndc|mvpdc),/ && NF == 3 {sub(/[0-9]+[ \t]*$$/, "0"); contacts++} \
		inside && $$1 == "resist" && $$2 ~ /^\((\*ndiff|\*pdiff|\*mvndiff|\*mvpdiff),/ && NF == 3 {sub(/[0-9]+[ \t]*$$/, "0"); sheets++} \
		{print} \
		END {if (contacts != 18 || sheets != 12) {print "expected 18 diffusion-contact and 12 diffusion-sheet lines, changed " contacts " and " sheets > "/dev/stderr"; exit 1}}' $< > $@

$(EXTRACT)/distamp_core.spice: $(LAYOUT)/distamp_core.gds $(EXTRACT_TECH) layout/core_extract.tcl
	EXTRACT_TECH=$(EXTRACT_TECH) EXTRACT_GDS=$(LAYOUT)/distamp_core.gds EXTRACT_DIR=$(EXTRACT) \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/core_extract.tcl < /dev/null > $(EXTRACT)/magic.log 2>&1 \
		|| { tail -n 20 $(EXTRACT)/magic.log; exit 1; }
	grep '^core_extract:' $(EXTRACT)/magic.log
	test -s $@

layout-png: $(LAYOUT)/distamp_core.gds $(LAYOUT)/cascode_bias.gds $(LAYOUT)/termination.gds $(LAYOUT)/decoupling.gds layout/png.py
	mkdir -p doc/plots
	$(PYTHON_EXE) layout/png.py $< doc/plots/distamp_core_layout.png
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/cascode_bias.gds doc/plots/cascode_bias_layout.png 2000 200
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/termination.gds doc/plots/termination_layout.png 2000 400
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/decoupling.gds doc/plots/decoupling_layout.png 800 1000

# the amplifier's extraction, capacitance only: the core's own configuration extracts resistance too,
# which splits every tap into many nodes
layout-caps: $(LAYOUT)/distamp_core.gds
	signoff extract signoff/distamp.toml distamp_core
	tclsh layout/tap_caps.tcl build/extracted/distamp_core.spice

# every p-tap ring must reach a vss pin on metal, which LVS cannot see because it joins the taps
# through the substrate
layout-check: $(LAYOUT)/distamp_core.gds layout/tap_check.py
	$(PYTHON_EXE) layout/tap_check.py $(LAYOUT)/distamp_core.gds
	signoff run signoff/distamp_core.toml

# every p-tap of every drawn block on metal to vss, or over deep n-well to a port of its own
DRAWN_GDS := $(LAYOUT)/distamp_core.gds $(LAYOUT)/cascode_bias.gds $(LAYOUT)/termination.gds $(LAYOUT)/decoupling.gds $(SEQ)/distamp_seq.gds

tap-check: layout seq layout/tap_check.py
	@status=0; for gds in $(DRAWN_GDS); do \
		echo "== tap check of $$gds"; \
		$(PYTHON_EXE) layout/tap_check.py $$gds || status=1; \
	done; exit $$status

# pip writes below HOME, which a bare machine may leave unset or read-only
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	@python3 -m pip --version >/dev/null 2>&1 || { echo "python3 has no pip" >&2; exit 1; }
	@mkdir -p build
	@home="$${HOME:-}"; spare=; \
	if [ -z "$$home" ] || [ ! -d "$$home" ] || [ ! -w "$$home" ]; then spare=$$(mktemp -d); home=$$spare; fi; \
	status=0; \
	HOME="$$home" python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt || status=$$?; \
	if [ -n "$$spare" ]; then rm -rf "$$spare"; fi; \
	exit $$status
	@touch $@

# the benches run side by side, longest first, one folder and log each, and the logs are printed in
# the order of BENCHES once all have ended
TT_JOBS ?= $(shell nproc 2>/dev/null || echo 2)
TT_ORDER := power_on model $(filter-out power_on model,$(BENCHES))

tt: all $(PACKAGES)
	@rm -rf build/tt
	@mkdir -p build/tt
	@printf '%s\n' $(TT_ORDER) | xargs -P $(TT_JOBS) -I BENCH sh -c \
		'signoff sim $(CONFIG) BENCH --corner tt --samples 0 --out build/tt/BENCH > build/tt/BENCH.log 2>&1; echo $$? > build/tt/BENCH.status'
	@status=0; \
	for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		cat build/tt/$$bench.log; \
		if [ "$$(cat build/tt/$$bench.status 2>/dev/null)" != 0 ]; then echo "$$bench failed at tt" >&2; status=1; fi; \
	done; \
	exit $$status

test: $(PACKAGES)
	python3 -m pytest tests

# every configuration in signoff/, each judged by its own last line
check: all $(PACKAGES)
	@mkdir -p build/check
	@pytest_status=0; python3 -m pytest tests || pytest_status=1; \
	tap_status=0; $(MAKE) --no-print-directory tap-check || tap_status=1; \
	signoff_status=0; \
	for config in $(CONFIGS); do \
		log=build/check/$$(basename $$config .toml).log; \
		echo "== signoff run $$config"; \
		signoff run $$config 2>&1 | tee $$log; \
		verdict=$$(grep -v '^[[:space:]]*$$' $$log | tail -n 1); \
		echo "== verdict of $$config: $$verdict"; \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "signoff did not pass $$config" >&2; signoff_status=1 ;; \
		esac; \
	done; \
	echo "== signoff/pending"; \
	if [ -r signoff/pending ]; then cat signoff/pending; else echo "(none)"; fi; \
	if [ $$pytest_status -ne 0 ]; then echo "pytest failed" >&2; fi; \
	if [ $$tap_status -ne 0 ]; then echo "the tap check failed" >&2; fi; \
	exit $$(( pytest_status | tap_status | signoff_status ))

# never run by CI; copies the project into build/crossings/CASE for the off-design cases,
# then sweeps pd's release phase, and takes well over an hour
crossings: all $(PACKAGES)
	tclsh crossings/cases.tcl
	tclsh crossings/release_sweep.tcl

# these read the last whole signoff run, so run `make check` first
RUN := build/signoff/distamp

results:
	tclsh tools/results.tcl $(RUN)/spec/table.md $(RUN)/report.json $(RUN)/netlists/distamp_core.spice README.md signoff/distamp.limits.toml signoff/distamp.toml

plots: $(PACKAGES)
	mkdir -p doc/plots
	python3 meas/plots.py sparam $(RUN)/spec/sparam/tt doc/plots/sparam_tt.png
	python3 meas/plots.py sparam $(RUN)/spec/sparam/ss_hot doc/plots/sparam_ss_hot.png
	python3 meas/plots.py lines $(RUN)/spec/lines/tt doc/plots/lines_tt.png
	python3 meas/plots.py corners $(RUN)/spec/sparam doc/plots/sparam_corners.png
	python3 meas/plots.py delay $(RUN)/spec/sparam doc/plots/delay_corners.png
	python3 meas/plots.py noise $(RUN)/spec/noise/tt doc/plots/noise_tt.png
	python3 meas/plots.py wake $(RUN)/spec/wake/tt doc/plots/wake_tt.png

datasheet: plots
	tclsh tools/datasheet.tcl run $(RUN) doc/datasheet.rst signoff/distamp.limits.toml signoff/distamp.toml

# the modes of the datasheet's tables and the pin settings that select each
MODES := high low lp
MODE_high := --at gain_lo=0 --at lp=0
MODE_low := --at gain_lo=1 --at lp=0
MODE_lp := --at gain_lo=0 --at lp=1
MODE_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
MODE_JOBS ?= $(shell nproc 2>/dev/null || echo 2)

# never run by CI; the compression point at the five corners in each mode, one core for each run
compression: all
	set -e; $(foreach mode,$(MODES),signoff sim records/compression.toml compression --corner $(MODE_CORNERS) \
		--samples 0 -j $(MODE_JOBS) $(MODE_$(mode)) --out build/compression/$(mode);)
	tclsh tools/datasheet.tcl compression build/compression doc/datasheet.rst

# never run by CI; the datasheet's table for each mode at the five corners, after make compression
modes: all $(PACKAGES)
	set -e; $(foreach mode,$(MODES),signoff sim $(CONFIG) sparam noise wake --corner $(MODE_CORNERS) \
		--samples 0 -j $(MODE_JOBS) $(MODE_$(mode)) --out build/modes/$(mode);)
	tclsh tools/datasheet.tcl modes build/modes build/compression doc/datasheet.rst

touchstone: all $(PACKAGES)
	tclsh tools/touchstone.tcl

# never run by CI; the PRBS7 eye of the model amplifier with each corner's fresh model parameters,
# recorded in doc/eye.rst
EYE_CORNERS := tt ss_hot ss_cold ff_hot ff_cold

eye: all $(PACKAGES)
	@status=0; \
	for corner in $(EYE_CORNERS); do \
		echo "== eye at $$corner"; \
		signoff sim eye/eye.toml eye --corner $$corner --out build/eye/$$corner || status=1; \
		test -s build/eye/$$corner/spec/eye/$$corner/eye_figures.txt || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "the eye did not run at every corner" >&2; exit 1; fi
	mkdir -p doc/plots
	cp build/eye/tt/spec/eye/tt/eye.png doc/plots/eye_tt.png

# never run by CI; the vgb network and end sections over the five corners, recorded in doc/lines.rst
sweep: all $(PACKAGES)
	tclsh sweep/vgb.tcl

# the model bench's parameters at every corner, into the datasheet
MODEL_TABLE ?= doc/datasheet.rst

model-table:
	tclsh tools/model_table.tcl $(RUN) $(MODEL_TABLE)

# the release phase of pd over one clock cycle, run by hand and recorded in doc/crossings.rst
crossings-release: all
	tclsh crossings/release_sweep.tcl

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
