# ============================================================================
# Makefile                     lladrv slice build and test targets
# ============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

CODES    ?= 0 255 128 37
CORNER   ?= tt_3v3_27c

.PHONY: all build netlists layout layout-png drc lvs pex flow flow-png typ logic test clean

all: netlists

# ---------------------------------------------------------------- netlists
# xschem comments out the top cell's .subckt and .ends, so they are restored
# here and the result can be included by plain ngspice decks too. The
# netlists of the drawn levels above the leaves are built with them.
netlists: $(NETLISTS) build/netlist/channel.spice build/netlist/channel_pair.spice build/netlist/rdac.spice

# The drawn channel is compared with its two leaves and the level above them.
# Its estimated gate-wire capacitors are dropped, since the extracted layout
# carries the real ones.
build/netlist/channel.spice: build/netlist/sampler.spice build/netlist/output_amp.spice spice/channel.spice
	cat $^ | sed '/^cgate_/d' >$@

build/netlist/channel_pair.spice: build/netlist/channel.spice spice/channel_pair.spice
	cat $^ >$@

# The DAC is compared with its string and muxes and the level above them,
# without the level's estimated wire loads.
build/netlist/rdac.spice: build/netlist/rstring.spice build/netlist/mux8.spice spice/rdac.spice
	cat $^ | sed '/^cwire_/d' >$@

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/netlist -N $*.raw.spice $< >build/netlist/$*.log 2>&1
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice >$@
	rm -f build/netlist/$*.raw.spice

clean:
	rm -rf build

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc

# Every block is drawn by its own script in a folder of its own under
# build/layout, and its GDS, LEF and merged extraction sit beside them.
DRAWN   := channel rdac interp_buffer comparator
LAYOUTS := $(DRAWN) channel_pair

layout: $(foreach cell,$(LAYOUTS),build/layout/$(cell).gds build/layout/$(cell)_extracted.spice) \
        $(foreach cell,$(DRAWN),build/layout/$(cell).lef)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@grep -q '^$*: ' build/layout/$*.log || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# The channel's script also draws two channels abutted at the pitch as
# one cell, in the channel's own folder.
build/layout/channel_pair.gds: layout/channel.tcl build/layout/channel.gds
	PAIR=1 magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/channel_pair.log 2>&1
	@grep -q '^channel_pair: ' build/layout/channel_pair.log || { tail -20 build/layout/channel_pair.log; exit 1; }
	@test -s $@

# The flattened extraction merges equal parallel units, and sign-off
# simulates it in place of its own unmerged one. The kit's models scale a
# device's mismatch by its mult and not by the instance's M, so each merged
# instance is given mult equal to M, as the schematic gives it, or it would
# carry the mismatch of a single unit. ext2spice writes the capacitors in a
# different order on every run, so the elements are sorted to give the same
# netlist, and the same simulation, from every build.
build/layout/%_extracted.spice: build/layout/%.gds layout/extract.tcl layout/sort_netlist.py
	CELL=$* FOLDER=$(patsubst %_pair,%,$*) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/$*_extract.log 2>&1
	@grep -q '^extracted: ' build/layout/$*_extract.log || { tail -20 build/layout/$*_extract.log; exit 1; }
	sed -e 's/\b$*_flat\b/$*/' -e 's/ M=\([0-9][0-9]*\)$$/ M=\1 mult=\1/' \
	    build/layout/$(patsubst %_pair,%,$*)/$*_flat.spice >build/layout/$*_named.spice
	@! grep -n ' M=[0-9]' build/layout/$*_named.spice | grep -v ' mult=' || { echo "$@: a merged instance has no mult"; exit 1; }
	python3 layout/sort_netlist.py build/layout/$*_named.spice $@

# The abstract a chip team places: size, pins on their metal, and the
# rest of the metal as obstruction
build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl </dev/null >build/layout/$*_lef.log 2>&1
	@grep -q '^lef: ' build/layout/$*_lef.log || { tail -20 build/layout/$*_lef.log; exit 1; }
	@test -s $@

# The committed pictures of the drawn blocks are made from their layouts by
# KLayout, each at its own width in pixels.
KLAYOUT_LYP := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/sky130A.lyp
PNG_WIDTH_channel       := 300
PNG_WIDTH_rdac          := 400
PNG_WIDTH_interp_buffer := 640
PNG_WIDTH_comparator    := 720

layout-png: $(foreach cell,$(DRAWN),doc/$(cell)_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd lyp=$(KLAYOUT_LYP) -rd png=$@ -rd width=$(PNG_WIDTH_$*)

# The drawn blocks' own configurations, one group of checks at a time
drc lvs pex: layout $(foreach cell,$(LAYOUTS),build/netlist/$(cell).spice)
	for config in $(LAYOUTS); do signoff run signoff/$$config.toml --only $@ || exit 1; done

# ---------------------------------------------------------------- logic
build/slice_ctrl.vvp: rtl/slice_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# The reset test and the bench around the model, as sign-off runs them
logic:
	signoff sim signoff/slice.toml logic --corner tt_3v3_27c --out build/logic

# ---------------------------------------------------------------- flow
# slice_ctrl through OpenROAD-flow-scripts into build/flow. Sign-off runs
# the same script as its flow bench.
FLOW_GDS := build/flow/results/sky130hd/slice_ctrl/base/6_final.gds

flow:
	flow/flow.sh

# The committed picture of the routed logic is made from the flow's GDS.
flow-png: $(FLOW_GDS) layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd lyp=$(KLAYOUT_LYP) -rd png=doc/slice_ctrl_layout.png -rd width=640

$(FLOW_GDS):
	flow/flow.sh

# ---------------------------------------------------------------- sign-off
# Every configuration in signoff/ is run whole; SIGNOFF OPEN exits 0 and
# lists what stands in signoff/pending.
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SWEEP_TESTS     := tests/sweeps/test_sweep.py tests/sweeps/test_drift.py tests/sweeps/test_model_split.py
SCRIPT_TESTS    := $(SWEEP_TESTS) tests/model/test_model_measure.py tests/model/test_model_params.py \
                   tests/datasheet/test_datasheet.py tests/layout/test_sort_netlist.py
FLOW_TESTS      := tests/flow/test_reports.py

build: netlists build/slice_ctrl.vvp layout

test: build
	@status=0; \
	echo "== script tests"; \
	python3 -m unittest $(SCRIPT_TESTS) || status=1; \
	echo "== flow report tests"; \
	python3 -m unittest $(FLOW_TESTS) || status=1; \
	for config in $(SIGNOFF_CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# make typ drives CODES on line 1, then the same codes turned by one
# channel on line 2 and by two on line 3, at CORNER without mismatch.
# Channels 0 and 3 of line 3 then hold the third and second codes, and the
# bench prints first_slot_bus_mv only where the two are equal.
code = $(word $(1),$(CODES))
TYP_AT = $(foreach line,1 2 3,$(foreach ch,0 1 2 3,--at l$(line)c$(ch)=$(call code,$(shell echo $$(( ($(line) + $(ch) - 1) % 4 + 1 ))))))

# Arguments are checked before anything is built or run.
LOCKED_CORNERS := $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name *= *"\(.*\)"/\1/p' signoff/slice.limits.toml)
ifneq ($(filter typ,$(MAKECMDGOALS)),)
TYP_ERROR := $(shell set -- $(CODES); \
    [ $$# -eq 4 ] || echo "CODES must hold exactly four codes, not '$(CODES)'"; \
    for code in "$$@"; do \
        echo "$$code" | grep -qx '[0-9]\{1,3\}' && [ "$$code" -le 255 ] || \
            echo "code '$$code' is not a whole number from 0 to 255"; \
    done)
ifeq ($(filter $(CORNER),$(LOCKED_CORNERS)),)
TYP_ERROR += CORNER must be one of $(LOCKED_CORNERS), not '$(CORNER)'
endif
ifneq ($(strip $(TYP_ERROR)),)
$(error make typ: $(strip $(TYP_ERROR)))
endif
endif

typ: build
	signoff sim signoff/slice.toml slice --corner $(CORNER) --samples 0 $(TYP_AT)

# ---------------------------------------------------------------- sweeps
# These runs stay outside CI. Every bench but the slice runs at every corner
# of the sweep configuration, the slice once at SLICE_CORNER. Each run keeps
# its log in build/, and the tables are rewritten from all logs found there.
SWEEP        := sweeps/corners.toml
MC_SWEEP     := sweeps/mc.toml
BENCHES      ?=
CORNERS      ?=
SLICE_CORNER ?= ss_3v6_m40c
JOBS         ?= 3
SEED         ?=
N            ?= 8
MC_BENCHES   ?= slice sampling

.PHONY: corners mc drift sweep-tests datasheet

corners:
	python3 sweeps/sweep.py corners $(SWEEP) --check --benches "$(BENCHES)" --corners "$(CORNERS)" --slice-corner "$(SLICE_CORNER)" --jobs "$(JOBS)"
	$(MAKE) build
	python3 sweeps/sweep.py corners $(SWEEP) --benches "$(BENCHES)" --corners "$(CORNERS)" --slice-corner "$(SLICE_CORNER)" --jobs "$(JOBS)" --runs build/corners
	python3 sweeps/sweep.py table-corners $(SWEEP) --runs build/corners --out doc/corners_table.rst

mc:
	python3 sweeps/sweep.py mc $(MC_SWEEP) --check --benches "$(MC_BENCHES)" --corners "$(CORNERS)" --seed "$(SEED)" --samples "$(N)" --jobs "$(JOBS)"
	$(MAKE) build
	python3 sweeps/sweep.py mc $(MC_SWEEP) --benches "$(MC_BENCHES)" --corners "$(CORNERS)" --seed "$(SEED)" --samples "$(N)" --jobs "$(JOBS)" --runs build/mc
	python3 sweeps/sweep.py table-mc $(MC_SWEEP) --runs build/mc --out doc/mc_table.rst

# make drift calibrates the slice at -40 C and reads it at 105 C, with the
# trims found cold and with those found hot, on the first mismatch sample of
# SEED. Its logs go to build/drift/SEED and its table to doc/drift.rst.
drift:
	python3 sweeps/drift.py run --check --seed "$(SEED)"
	$(MAKE) build
	python3 sweeps/drift.py run --seed "$(SEED)"

sweep-tests:
	python3 -m unittest $(SWEEP_TESTS)

# ---------------------------------------------------------------- model
# make model runs the model bench at tt_3v3_27c: block runs for the model's
# parameters, the model over every code, and the comparison with the
# transistors. Its parameter file becomes model/params/tt_3v3_27c.txt.
MODEL_OUT := build/model
MODEL_RUN := $(MODEL_OUT)/spec/model/tt_3v3_27c

.PHONY: model model-mc

model: build
	signoff sim signoff/slice.toml model --corner tt_3v3_27c --out $(MODEL_OUT)
	@grep -E '^(inl_lsb|dnl_lsb|agreement_mv|trim_agreement_mv) = ' $(MODEL_RUN)/command.log
	cp $(MODEL_RUN)/model_params.txt model/params/tt_3v3_27c.txt

# make model-mc SEED=7 N=8 runs the model bench on N mismatch samples of
# SEED at tt_3v3_27c, one sample at a time, since each runs two ngspice
# processes, and then the model's INL of each sample with one block's
# mismatch at a time. It stays outside CI, and its result is recorded in
# doc/model.rst.
model-mc: build
	@echo "$(SEED)" | grep -qx '[1-9][0-9]*' || { echo "make model-mc: SEED must be a whole number from 1, not '$(SEED)'"; exit 1; }
	@echo "$(N)" | grep -qx '[1-9][0-9]*' || { echo "make model-mc: N must be a whole number from 1, not '$(N)'"; exit 1; }
	signoff sim sweeps/model_mc.toml model --corner tt_3v3_27c --samples $(N) --seed $(SEED) -j 1 --out build/model_mc
	python3 sweeps/model_split.py build/model_mc/spec/model

# ---------------------------------------------------------------- datasheet
# make datasheet writes doc/datasheet.md and its plots from the last signoff
# run of the slice, which make test leaves in build/signoff/slice, and names
# the commit of the checkout that holds the run. Its plots need matplotlib,
# which goes into a virtual environment under build/.
DATASHEET_RUN ?= build/signoff/slice
PLOT_PYTHON   := build/venv/bin/python

$(PLOT_PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib

datasheet: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/datasheet.py $(DATASHEET_RUN) --commit "$$(git -C $(DATASHEET_RUN) rev-parse --short HEAD)$$(git -C $(DATASHEET_RUN) diff --quiet HEAD -- || echo '-modified')"
