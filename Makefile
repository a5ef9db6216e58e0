# runtilesynth build
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
RTL := $(wildcard rtl/*.sv)
CORNER ?= tt

.PHONY: all setup build netlist layout extract rtl rtl-synth flow test pytest signoff loop loop-check loop-ratios loop-nodac power tuning divider-run dev-loop clean

all: build

# PYTHON PACKAGES
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	@mkdir -p $(BUILD)
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

build: setup netlist rtl layout extract

# LEAF NETLISTS
netlist: $(NETLISTS)

# xschem wants a home folder of its own; undo in memory lets several netlists start at once
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(BUILD)/netlist $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/netlist $< > $(BUILD)/netlist/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/layout/cpdac.gds

$(BUILD)/layout/cpdac.gds: layout/cpdac.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cpdac.tcl > $(BUILD)/layout/cpdac.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see $(BUILD)/layout/cpdac.log"; exit 1; }

# EXTRACTION
# Magic's flat extraction holds every drawn unit; the merged copy is what the benches simulate.
extract: $(BUILD)/layout/cpdac_extracted.spice

$(BUILD)/layout/cpdac_extracted.spice: $(BUILD)/layout/cpdac.gds $(BUILD)/netlist/cpdac.spice layout/extract.tcl layout/merge_units.py
	@rm -f $@ $(BUILD)/layout/cpdac_magic.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/layout/extract.log 2>&1 < /dev/null
	@test -s $(BUILD)/layout/cpdac_magic.spice || { echo "magic wrote no extraction, see $(BUILD)/layout/extract.log"; exit 1; }
	python3 layout/merge_units.py $(BUILD)/layout/cpdac_magic.spice $@

# LOGIC
rtl: $(BUILD)/rtl/cancel_path.vvp $(BUILD)/rtl/synth_logic.vvp

$(BUILD)/rtl/%.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s $* -o $@ $(RTL)

# generic synthesis of the logic top, for its cell and flop count
rtl-synth: $(BUILD)/rtl/synth_logic.stat

$(BUILD)/rtl/synth_logic.stat: $(RTL)
	@mkdir -p $(@D)
	yosys -q -l $(BUILD)/rtl/synth_logic.yosys.log \
	  -p "read_slang $(RTL) --top synth_logic; synth -top synth_logic; tee -o $@ stat"

# the logic through the kit's OpenROAD flow, placed and routed, with its figures
flow:
	@mkdir -p $(BUILD)/flow
	python3 flow/run_flow.py --dir $(BUILD)/flow/run | tee $(BUILD)/flow/figures

include tb/Makefile.inc

# TESTS
test: pytest rtl-test

pytest: setup
	python3 -m pytest -q tests

# SIGN-OFF
signoff: build
	signoff run signoff/runtilesynth.toml

# CLOSED LOOP BY HAND
# two-run form: settling run with the ring and divider behavioural, then ten reference cycles on transistors
# tee opens its file before the bench makes the folder, so the folder is made first, and pipefail
# keeps a failing bench from passing as tee
loop: build
	@mkdir -p $(BUILD)/loop
	set -o pipefail; python3 benches/loop.py --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER) | tee $(BUILD)/loop/$(CORNER).figures
	python3 benches/plot_loop.py $(BUILD)/loop/$(CORNER) $(BUILD)/loop/lock_$(CORNER).png \
	  "make loop CORNER=$(CORNER): settling run (ring and divider behavioural) and transistor run, schematic"

# the presets and the transistor run alone, at any ratio of the range, on the drawn pump's extraction
RATIO ?= 19.2
LOOP_RATIOS := 10.25 12.68 15.31 17.63 19.2
LOOP_JOBS ?= 3

loop-check: build
	@mkdir -p $(BUILD)/loop_check
	echo "commit = $$(git describe --always --dirty)" | tee $(BUILD)/loop_check/$(CORNER)_$(RATIO).figures
	set -o pipefail; python3 benches/loop.py --corner $(CORNER) --ratio $(RATIO) --check-only \
	  --dir $(BUILD)/loop_check/$(CORNER)_$(RATIO) | tee -a $(BUILD)/loop_check/$(CORNER)_$(RATIO).figures

# five ratios across the range, LOOP_JOBS at a time, outside CI; a ratio that fails keeps its log and the others run on
loop-ratios: build
	-$(MAKE) -k -j$(LOOP_JOBS) $(LOOP_RATIOS:%=loop-ratio-%)
	python3 benches/loop_ratios.py $(LOOP_RATIOS:%=$(BUILD)/loop_ratios/$(CORNER)_%) > $(BUILD)/loop_ratios/$(CORNER).md
	cat $(BUILD)/loop_ratios/$(CORNER).md

loop-ratio-%:
	@mkdir -p $(BUILD)/loop_ratios
	echo "commit = $$(git describe --always --dirty)" > $(BUILD)/loop_ratios/$(CORNER)_$*.figures
	python3 benches/loop.py --corner $(CORNER) --ratio $* --check-only \
	  --dir $(BUILD)/loop_ratios/$(CORNER)_$* >> $(BUILD)/loop_ratios/$(CORNER)_$*.figures 2>&1

loop-nodac: build
	@mkdir -p $(BUILD)/loop
	set -o pipefail; python3 benches/loop.py --corner $(CORNER) --dir $(BUILD)/loop/$(CORNER)_nodac --no-cancel | tee $(BUILD)/loop/$(CORNER)_nodac.figures

# supply power of each block of the core, locked at 960 MHz
power: build
	@mkdir -p $(BUILD)/power
	set -o pipefail; python3 benches/power.py --corner $(CORNER) --dir $(BUILD)/power/$(CORNER) | tee $(BUILD)/power/$(CORNER).figures

tuning: build
	python3 benches/tuning.py --corner $(CORNER) --dir $(BUILD)/tuning/$(CORNER) --plot $(BUILD)/tuning/tuning_$(CORNER).png

# ngspice start-up file for decks run by hand: the kit's compiled models, one thread
$(BUILD)/spice/.spiceinit:
	@mkdir -p $(@D)
	{ echo "set num_threads=1"; for model in $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $$model"; done; } > $@

# ratio sequence across 15/16 and the pulse widths, at 1.4 GHz, tt
divider-run: build $(BUILD)/spice/.spiceinit
	cd benches && SPICE_USERINIT_DIR=$(abspath $(BUILD)/spice) ngspice -b divider_tb.sp > $(abspath $(BUILD))/divider_tb.log 2>&1
	grep -E '^(clock_ghz|periods_checked|period_errors|first_edge|pulse_width|power_mw)' $(BUILD)/divider_tb.log

# OVERSPEED PATH ON TRANSISTORS BY HAND
# the count run and the precharge run, side by side with make -j 2; ff_cold unless OVERSPEED_CORNER is given;
# the count run needs more than 85 CPU minutes at ff_cold (stopped there unfinished); not part of build or test
OVERSPEED_CORNER ?= ff_cold
.PHONY: overspeed overspeed-count overspeed-precharge
overspeed: overspeed-count overspeed-precharge

overspeed-count overspeed-precharge: overspeed-%: build
	@mkdir -p $(BUILD)/overspeed
	set -o pipefail; python3 benches/overspeed.py --corner $(OVERSPEED_CORNER) --run $* \
	  --dir $(BUILD)/overspeed/$(OVERSPEED_CORNER)_$* | tee $(BUILD)/overspeed/$(OVERSPEED_CORNER)_$*.figures

# CROSSINGS OF THE CORNERS BY HAND
# each block's shortest bench once at every crossing, two ngspice runs at once; not part of build or test
.PHONY: crossings
crossings: build
	set -o pipefail; python3 benches/crossings.py --jobs 2 | tee $(BUILD)/crossings.figures

# KNOWN-ANSWER SWEEP OF THE TRIM BY HAND
# the bit-exact logic copy around the loop model, two workers; fails while any case misses
.PHONY: lms-sweep
lms-sweep:
	@mkdir -p $(BUILD)/lms_sweep
	set -o pipefail; python3 benches/lms_sweep.py --jobs 2 --traces $(BUILD)/lms_sweep/traces | tee $(BUILD)/lms_sweep/sweep.txt

DEV_CANCEL ?= 1
dev-loop: rtl
	@mkdir -p $(BUILD)/dev/cancel$(DEV_CANCEL)
	iverilog -g2012 -s behavioural_loop -Pbehavioural_loop.CANCEL_EN=$(DEV_CANCEL) \
	  -o $(BUILD)/dev/cancel$(DEV_CANCEL)/behavioural_loop benches/dev/behavioural_loop.sv $(RTL)
	cd $(BUILD)/dev/cancel$(DEV_CANCEL) && ngspice -b $(abspath benches/dev/loop_behavioural.sp) > loop_behavioural.log 2>&1
	grep -E '^(f_mean|lock_ppm)' $(BUILD)/dev/cancel$(DEV_CANCEL)/loop_behavioural.log
	python3 benches/dev/pump_residue.py $(BUILD)/dev/cancel$(DEV_CANCEL)/loop_behavioural.dat

clean:
	rm -rf $(BUILD)
