PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
IVERILOG ?= iverilog

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
RTL := rtl/trit_encoder.sv
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUTS := build/layout/comparator.gds build/layout/comparator.spice

.PHONY: all netlist layout rtl test logic-reset signoff signoff-comparator signoff-pastrit ci review drift-mismatch common-mode-mismatch ready-mismatch clean

all: netlist layout rtl

netlist: $(NETLISTS)

# xschem needs a user folder when HOME is empty, and a memory undo buffer when
# several netlisters start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >$@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { cat $@.log; echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic carries on past an error in a batch script, so the script deletes its
# old GDS first and a missing one is the failure
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "Magic wrote no GDS for $*"; exit 1; }

# the netlist that sign-off simulates: Magic's flat extraction with the
# parallel units of the slice array and the pair merged
build/layout/comparator_magic.spice: build/layout/comparator.gds layout/extract.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout/extract.log 2>&1 \
	  || { cat build/layout/extract.log; exit 1; }
	@test -s $@ || { cat build/layout/extract.log; echo "Magic extracted nothing from comparator"; exit 1; }

build/layout/comparator.spice: build/layout/comparator_magic.spice build/netlist/comparator.spice pastrit/merge.py
	$(PYTHON) -m pastrit.merge $< build/netlist/comparator.spice $@

rtl: build/rtl/trit_encoder_replay.vvp

build/rtl/trit_encoder_replay.vvp: sim/trit_encoder_replay.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/trit_encoder_tb.vvp: tests/rtl/trit_encoder_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

build/rtl/trit_encoder_reset_tb.vvp: tests/rtl/trit_encoder_reset_tb.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# reset test in Icarus, for the logic_reset bench
logic-reset: build/rtl/trit_encoder_reset_tb.vvp
	@vvp -n $<

test: all build/rtl/trit_encoder_tb.vvp
	$(PYTHON) -m pytest -q tests

# both configurations at once, so the short one runs beside the long one; they
# share the cores rather than each taking all of them, because runs slowed by
# sharing a core passed the 10-minute cap of a single run
CORES := $(shell nproc)
COMPARATOR_CORES := $(if $(filter 1 2,$(CORES)),1,2)
PASTRIT_CORES := $(shell echo $$(( $(CORES) > $(COMPARATOR_CORES) ? $(CORES) - $(COMPARATOR_CORES) : 1 )))

signoff: all
	$(MAKE) -j2 signoff-comparator signoff-pastrit

signoff-comparator:
	signoff run signoff/comparator.toml -j $(COMPARATOR_CORES)

signoff-pastrit:
	signoff run signoff/pastrit.toml -j $(PASTRIT_CORES)

# the README's test command
ci: test signoff

# design review runs, outside CI; doc/design_review.rst records their results
review: all
	signoff sim review/pastrit_review.toml trim_curve --corner tt --at temp=-40,27,125
	signoff sim review/pastrit_review.toml decision_time --corner ss_cold
	signoff sim review/pastrit_review.toml duty --corner tt
	signoff sim review/pastrit_review.toml previous_symbol --corner ss_cold
	signoff sim review/pastrit_review.toml supply_step_tied --corner tt
	signoff sim review/pastrit_review.toml edge_waveform --corner tt
	signoff sim review/pastrit_review.toml edge_waveform --corner ss_cold
	signoff sim review/pastrit_review.toml warmup --corner tt
	signoff sim review/pastrit_review.toml warmup --corner ss_cold
	signoff sim review/trim_bias_corners.toml startup stability \
	  --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high
	signoff sim review/comparator_corners.toml decide \
	  --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high
	signoff sim review/front_end_corners.toml offset noise \
	  --corner ss_cold_high_supply,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high --samples 0
	signoff sim review/pastrit_review.toml bias_probe --corner tt
	signoff sim review/pastrit_review.toml bias_probe --corner ss_cold
	signoff sim review/pastrit_review.toml supply_slot --corner ss_cold
	signoff sim review/pastrit_review.toml supply_trace --corner ss_cold
	signoff sim review/phase_gen_corners.toml phase_edges --corner tt,ss_cold,ff_hot
	signoff sim review/phase_gen_corners.toml phase_gen_long -j 2 \
	  --corner tt,ss_cold,ff_hot,ss_cold_high_supply,ff_hot_low_supply,ss_cold_rc_low,ff_hot_rc_high
	signoff sim review/trim_bias_corners.toml detector_trip \
	  --corner tt,ss_cold,ff_hot,ss_cold_rc_low,ff_hot_rc_high
	signoff sim review/lowest_supply.toml lowest_supply --corner tt
	signoff sim review/lowest_supply.toml lowest_supply --corner ss_cold
	signoff sim review/lowest_supply.toml lowest_supply_wide --corner ff_hot
	signoff sim review/supply_dip.toml supply_dip --corner tt,ss_cold,ff_hot -j 3

# trimmed drift over mismatch, at the four extremes of temperature and supply,
# and the common-mode shift over mismatch; Figures over mismatch records them
drift-mismatch: all
	signoff sim review/mismatch.toml drift

common-mode-mismatch: all
	signoff sim review/mismatch.toml common_mode

# READY start-up and the supply detector's trip over mismatch at the corners and
# temperatures that the CI rows leave out; Figures over mismatch records them
ready-mismatch: all
	signoff sim review/mismatch.toml ready_start detector_trip

clean:
	rm -rf build
