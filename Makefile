# The machine may set PDK to another kit, so the kit is fixed here
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists test check signoff transfer plots pending clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder, or it can exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

test: netlists
	tclsh tests/all.tcl

# Ten runs at once on eight cores: the sign-off has ten long runs (six transfer, three
# linearity, one power), and with eight at a time the last two start only when the first
# two have finished, which puts two long runs end to end.
SIGNOFF_JOBS ?= 10

# Every configuration runs whole, and the pending list is printed even when one fails
signoff: netlists
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    start=$$(date +%s); signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	    echo "$$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: test signoff

# The transfer bench at typical, then the output interval of every input at both gains
TRANSFER_RUN := build/signoff/time_amplifier.sim.transfer/spec/transfer

transfer: netlists
	signoff sim signoff/time_amplifier.toml transfer --corner tt
	@for gain in 8 4; do \
	    echo; echo "gain $$gain"; \
	    tclsh scripts/transfer_table.tcl $(TRANSFER_RUN)/tt_gain_$$gain/transfer.txt || exit 1; \
	done

# The transfer plot of the datasheet, from a finished sign-off run
plots:
	tclsh scripts/plot_transfer.tcl build/signoff/time_amplifier/spec/transfer doc/transfer.png

clean:
	rm -rf build
