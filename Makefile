PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist test unit demo signoff headroom clean

all: netlist

netlist: $(NETLISTS)

# xschem in batch wants a .xschem folder in HOME, so it gets a home of its own
# inside build/, and a memory undo buffer when several netlists start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; cat $@.log; exit 1; }

# measurement code
unit:
	tclsh tests/measure.test
	tclsh tests/figures.test

test: unit netlist

# the channel at typical: held outputs of both ranges
demo: netlist
	signoff sim signoff/hazel_column.toml func --corner tt

signoff: netlist
	@for config in $(SIGNOFF_CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# pixel and column load over the gain-2 full scale, every corner
headroom: netlist
	signoff sim signoff/blocks.toml pixel_headroom

clean:
	rm -rf build
