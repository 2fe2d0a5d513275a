PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)

RUN := build/signoff/hazel_column/spec
RESULTS_RUN := signoff run --release on both configurations
CODES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

.PHONY: all netlist lvs-netlist core blocks layout-plots probed-loads injection-levels supply-sweep test unit demo model signoff headroom sweep plots results rules arrays opamps clean

all: netlist lvs-netlist core blocks

netlist: $(NETLISTS)

# xschem in batch wants a .xschem folder in HOME, so it gets a home of its own
# inside build/, and a memory undo buffer when several netlists start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/home/.xschem
	HOME=$(abspath build/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\*\*\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt line"; cat $@.log; exit 1; }

# LVS views: the same netlists without the kit's cparasitic wire estimates,
# which LVS refuses as ideal elements; the simulated netlists keep them
CORE_LEAVES := ota_a1 ota_a2 sum_reset alpha_array gain_array

build/lvs/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/cparasitic/d' -e '/^\.end$$/d' $< > $@

build/lvs/core.spice: $(addprefix build/lvs/,$(addsuffix .spice,$(CORE_LEAVES))) spice/composite.spice spice/core.spice
	cat $(filter build/lvs/%,$^) > $@
	sed -e '/^\.include/d' -e '/cparasitic/d' spice/composite.spice spice/core.spice >> $@

BLOCKS := pixel4t column_load biasbank clockgen cds_switch

lvs-netlist: build/lvs/core.spice $(addprefix build/lvs/,$(addsuffix .spice,$(BLOCKS)))

# the two capacitor arrays alone, as build/gds/gain_array.gds and alpha_array.gds
arrays:
	CELLS="gain_array alpha_array" $(MAGIC) layout/draw.tcl < /dev/null

# op-amps A1 and A2 and the SUM reset cell, as build/gds/ota_a1.gds, ota_a2.gds and sum_reset.gds
opamps:
	CELLS="sum_reset ota_a2 ota_a1" $(MAGIC) layout/draw.tcl < /dev/null

# the drawn core, build/gds/core.gds, and the channel's other leaf blocks,
# build/gds/BLOCK.gds, from the kit's device generators
CORE_SCRIPTS := $(addprefix layout/,draw.tcl paint.tcl opamps.tcl arrays.tcl core.tcl)
BLOCK_SCRIPTS := $(addprefix layout/,pixel.tcl bias.tcl switches.tcl clocks.tcl)
BLOCK_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))

build/gds/core.gds $(BLOCK_GDS): build/gds/%.gds: $(CORE_SCRIPTS) $(BLOCK_SCRIPTS)
	@mkdir -p $(@D)
	CELLS=$* $(MAGIC) layout/draw.tcl < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; exit 1; }

core: build/gds/core.gds

blocks: $(BLOCK_GDS)

# loads of the probed copy that stab and noise use, from the extracted core;
# signoff's rebuilt check holds the committed copy equal to this one, and
# `make probed-loads` renews it
build/probed_loads.inc: build/gds/core.gds build/lvs/core.spice layout/probed_loads.tcl
	signoff extract signoff/hazel_core.toml core
	tclsh layout/probed_loads.tcl build/extracted/core.spice > $@

probed-loads: build/probed_loads.inc
	cp $< benches/probed_loads.inc

# layout plots of the core and every block for the datasheet
LAYOUT_PLOTS := $(addprefix doc/,$(addsuffix _layout.png,core $(BLOCKS)))

doc/%_layout.png: build/gds/%.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $< $* $@

layout-plots: $(LAYOUT_PLOTS)

# measurement code
unit:
	tclsh tests/measure.test
	tclsh tests/figures.test
	tclsh tests/kit_rules.test
	tclsh tests/model.test

test: unit netlist lvs-netlist rules build/probed_loads.inc

# the channel at typical: held outputs of both ranges
demo: netlist lvs-netlist core
	signoff sim signoff/hazel_column.toml func --corner tt

# the real-number model at typical: block runs, the model's gain-8 agreement
# and both ramps (ramp8.txt and ramp2.txt in the run folder)
model: netlist lvs-netlist core
	signoff sim signoff/hazel_column.toml model --corner tt --out build/model

signoff: netlist lvs-netlist core build/probed_loads.inc
	@for config in $(SIGNOFF_CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# LU.b and wide-line spacing on the drawn core, by the project's own script
# (fails while the core's GDS is missing)
rules: build/gds/core.gds $(BLOCK_GDS)
	@for cell in core $(BLOCKS); do \
	  echo "== kit_rules $$cell"; \
	  tclsh layout/kit_rules.tcl build/gds/$$cell.gds $$cell || exit 1; \
	done

# pixel and column load over the gain-2 full scale at ss_cold, where the sink
# has the least room (the row pixel_sink_margin holds it at every corner)
headroom: netlist
	signoff sim signoff/hazel_column.toml pixel_headroom --corner ss_cold

# loop margins and peaking of every alpha code in both ranges at tt; the
# result is recorded in doc/stability_sweep.rst. The rows' limits hold for the
# stated codes only, so signoff sim's verdict on the others is ignored here;
# sweep.tcl fails if any run left no figures.
sweep: netlist
	-signoff sim signoff/hazel_column.toml stab --corner tt --at code8=$(CODES) --out build/sweep/gain8
	-signoff sim signoff/hazel_column.toml stab --corner tt --at code2=$(CODES) --out build/sweep/gain2
	tclsh doc/sweep.tcl build/sweep > doc/stability_sweep.rst

# ADC gate hold step at 17 output levels at tt and both process ends, hot
# and cold; the result is recorded in doc/adc_injection_levels.rst
injection-levels: netlist
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/hazel_column.toml adc_injection_levels --corner $$corner --out build/injection/$$corner || exit 1; \
	done
	tclsh doc/injection_levels.tcl build/injection > doc/adc_injection_levels.rst

# gain-8 output shift against VDD at tt, for the datasheet plot; the result is
# recorded in doc/supply_sweep.txt. Each run steps VDD from 3.0 V to one level.
# The supply bench's own figures hold 3.6 V as the upper level and fail at the
# others, so signoff sim's verdict is ignored here and supply_sweep.tcl reads
# every run's log itself, failing if any level left no figures.
SUPPLY_LEVELS := 3.0,3.1,3.2,3.3,3.4,3.5,3.6
SUPPLY_RUNS := build/supply_sweep
SUPPLY_CORES := 2

supply-sweep: netlist lvs-netlist core
	-signoff sim signoff/hazel_column.toml supply --corner tt --at vhigh=$(SUPPLY_LEVELS) -j $(SUPPLY_CORES) --out $(SUPPLY_RUNS)
	tclsh doc/supply_sweep.tcl $(SUPPLY_RUNS) $(SUPPLY_LEVELS) > $(SUPPLY_RUNS).txt
	cp $(SUPPLY_RUNS).txt doc/supply_sweep.txt

# datasheet plots and the results table, from the last whole sign-off run
plots:
	@command -v gnuplot >/dev/null || { echo "make plots: installing gnuplot-nox"; apt-get install -y -qq gnuplot-nox; }
	step2=$$(sed -n 's/^p2_rise_2 = //p' $(RUN)/settle/tt/run.log); \
	step4=$$(sed -n 's/^p2_rise_4 = //p' $(RUN)/settle/tt/run.log); \
	gnuplot -e "run='$(RUN)'; step2=$$step2; step4=$$step4" doc/plots.gp

results:
	tclsh doc/results.tcl "$(RUN)/values.csv build/signoff/hazel_core/spec/values.csv" \
	  "$(RESULTS_RUN), $$(date +%F)" "signoff/hazel_column.toml signoff/hazel_core.toml" \
	  build/signoff/hazel_column/report.json build/signoff/hazel_core/report.json > doc/results.rst

clean:
	rm -rf build
