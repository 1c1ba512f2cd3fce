# The machine may set PDK to another kit, so the kit is fixed here
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test check signoff first_look transfer tolerance crossings mismatch plots pending clean layout core_netlist layout_check layout_png core_caps model_transfer model_crossings model_yield

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder, or it can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# The drawn core is matched against its SPICE levels and leaf cells, without the wire
# estimates, which the layout replaces
CORE_SPICE := spice/vernier_core.spice spice/vernier_stage.spice \
    $(addprefix build/xschem/,input_buffer.spice delay_buffer.spice line_buffer.spice unit_load.spice mutex.spice)

core_netlist: build/core/vernier_core.spice

build/core/vernier_core.spice: $(CORE_SPICE)
	@mkdir -p build/core
	grep -hv '^cw_' $^ >$@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/vernier_core.gds core_netlist

build/layout/vernier_core.gds: layout/vernier_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/vernier_core.tcl \
	    </dev/null >magic.log 2>&1
	@test -s $@ || { echo "no layout, see build/layout/magic.log"; exit 1; }

# DRC and LVS of one stage alone, then of the whole core
layout_check: layout
	signoff run layout/vernier_stage.toml --only drc,lvs
	signoff run signoff/vernier_core.toml --only drc,lvs

# Pictures of the core and of one stage for the design notes
layout_png: build/layout/vernier_core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/vernier_core.png -rd width=2000
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=doc/vernier_stage.png -rd width=360 -rd cell=stage

# Extracted wiring of every line node, its stop-line twin and its coupling to the arbiters,
# against their budgets
core_caps: layout
	signoff extract signoff/vernier_core.toml vernier_core
	tclsh scripts/core_caps.tcl build/extracted/vernier_core.spice

test: netlists
	tclsh tests/all.tcl

# One run a core. The sign-off, not the configuration, sets the order in which runs start, and
# in CI the single power run started last.
SIGNOFF_JOBS ?= 8

# Every configuration runs whole, all of them at once, because the drawn core's short run
# would otherwise wait for the time amplifier's. Each prints when all are done, and the pending
# list is printed even when one fails.
signoff: netlists layout
	@mkdir -p build/signoff; status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    log=build/signoff/$$(basename $$config .toml).log; \
	    ( start=$$(date +%s); signoff run -j $(SIGNOFF_JOBS) $$config >$$log 2>&1; code=$$?; \
	      echo "$$config: $$(( $$(date +%s) - start )) s" >>$$log; exit $$code ) & \
	    pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff

# First look: the model bench at typical (block simulations of the extracted core and the gain
# line, the model's sweep and its comparison with six transistor events), then the model's
# transfer figures at both ranges
FIRST_LOOK_RUN := build/signoff/first_look/spec/model/tt

first_look: netlists layout
	signoff sim signoff/time_amplifier.toml model --corner tt --out build/signoff/first_look
	tclsh scripts/model_transfer.tcl $(FIRST_LOOK_RUN)

# The transfer bench at typical, then the output interval of every input at both gains
TRANSFER_RUN := build/signoff/time_amplifier.sim.transfer/spec/transfer

transfer: netlists layout
	signoff sim signoff/time_amplifier.toml transfer --corner tt
	@for gain in 8 4; do \
	    echo; echo "gain $$gain"; \
	    tclsh scripts/transfer_table.tcl $$(ls -d $(TRANSFER_RUN)/tt_gain_$$gain* | head -n 1)/transfer.txt || exit 1; \
	done

# Simulator settings against a forced 0.25 ps step, at the three corners: the first series
# with its reference, then the tighter trapezoidal settings
tolerance: netlists
	signoff sim benches/tolerance.toml tolerance -j 3 --out build/signoff/tolerance_first
	signoff sim benches/tolerance.toml tolerance -j 3 --at reference=0 --at series=1 \
	    --out build/signoff/tolerance_second

# The block benches once at each crossed corner, outside CI, then the gain of each corner
CROSSINGS_BENCHES ?= stage gain_stage mutex branch

crossings: netlists
	@status=0; \
	for bench in $(CROSSINGS_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench >build/crossings.$$bench.log 2>&1 || status=1; \
	    tail -n 1 build/crossings.$$bench.log; \
	done; \
	tclsh scripts/crossings_table.tcl build/signoff/crossings.sim || status=1; exit $$status

# The linearity events over ten fixed mismatch seeds at tt, outside CI.
# Every sample is printed, failures too.
mismatch: netlists layout
	signoff sim benches/mismatch.toml linearity -j $(SIGNOFF_JOBS) --out build/signoff/mismatch

# The offset bench with mismatch in one group of the core at a time (input buffers, launch
# buffers, stage 1 lines, mutex 1), thirty fixed seeds each at tt, outside CI
.PHONY: offset_split
offset_split: netlists layout
	signoff sim benches/offset_split.toml offset_split -j $(SIGNOFF_JOBS) --out build/signoff/offset_split

# Energy of each block per event on the extracted core, at tt, outside CI
.PHONY: energy
energy: netlists layout
	signoff sim benches/energy.toml energy --corner tt --out build/signoff/energy

# Node sets of the rest operating point, which every event deck includes as its starting
# guess. Rerun after a change of the circuit or the drawing, and commit the two files.
.PHONY: nodeset
NODESET_RUN := build/signoff/nodeset/spec/rest/tt

nodeset: netlists layout
	signoff sim benches/nodeset.toml rest --corner tt --out build/signoff/nodeset
	cp $(NODESET_RUN)/rest_amplifier.spice $(NODESET_RUN)/rest_core.spice spice/

# The decision time of mutex 16 near its tie at ss_cold, both ranges, against the decision time
# that the fixed delay allows, outside CI (39 and 57 minutes on one core beside a CI run)
.PHONY: decision
decision: netlists layout
	signoff sim benches/crossings.toml decision --corner ss_cold --out build/signoff/decision

# The model bench at each corner, outside CI, then the model's transfer at 0.05 ps steps of
# input: gain, DNL and INL of its code widths at both ranges. The transfer is read from every
# sweep that ran, even where a run failed on its transistor events. `make model_crossings` does
# the same at the crossed corners of benches/crossings.toml, eight runs at a time.
MODEL_CONFIG := signoff/time_amplifier.toml
MODEL_CORNERS := tt ss_cold ff_hot ff_cold_hv
MODEL_RUNS := model_transfer
MODEL_JOBS := 8

model_transfer: netlists layout
	@mkdir -p build/signoff; status=0; running=0; pids=""; \
	for corner in $(MODEL_CORNERS); do \
	    signoff sim $(MODEL_CONFIG) model --corner $$corner --out build/signoff/$(MODEL_RUNS)_$$corner \
	        >build/signoff/$(MODEL_RUNS)_$$corner.log 2>&1 & pids="$$pids $$!"; running=$$((running + 1)); \
	    if [ $$running -ge $(MODEL_JOBS) ]; then \
	        for pid in $$pids; do wait $$pid || status=1; done; pids=""; running=0; \
	    fi; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(MODEL_CORNERS); do cat build/signoff/$(MODEL_RUNS)_$$corner.log; done; \
	tclsh scripts/model_transfer.tcl $(foreach corner,$(MODEL_CORNERS),build/signoff/$(MODEL_RUNS)_$(corner)/spec/model/$(corner)) \
	    >build/$(MODEL_RUNS).txt || status=1; \
	cat build/$(MODEL_RUNS).txt; exit $$status

CROSSING_CORNERS := tt ss_cold ff_hot ss_hot_hv ff_cold_lv ss_hot_lv sf fs sf_cold fs_cold ff_cold_hv \
    fs_cold_hv fs_hot_hv

model_crossings:
	$(MAKE) model_transfer MODEL_CONFIG=benches/crossings.toml MODEL_CORNERS="$(CROSSING_CORNERS)" \
	    MODEL_RUNS=model_crossings

# The model over mismatch at tt, outside CI: the core's line events for thirty fixed seeds, the
# model with each seed's own stage steps, and the yield of monotonicity and of DNL
model_yield: netlists layout
	@mkdir -p build; status=0; \
	signoff sim benches/model_yield.toml model_lines -j $(SIGNOFF_JOBS) --out build/signoff/model_yield \
	    >build/model_yield.txt 2>&1 || status=1; \
	cat build/model_yield.txt; exit $$status

# The plots of the datasheet from the last whole sign-off run, with the crossed corners when
# CROSSINGS_TABLE names a saved output of scripts/crossings_table.tcl
CROSSINGS_TABLE ?=

plots:
	tclsh scripts/plot_datasheet.tcl build/signoff/time_amplifier/spec doc $(CROSSINGS_TABLE)

clean:
	rm -rf build
