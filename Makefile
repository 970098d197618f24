# Digshade build, benches and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

PYTHON ?= python3
BUILD := build
CELLS := ddta dac6 adac3 bias cmp
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
FSM_VVP := $(BUILD)/rtl/digshade_cal
CONFIG := signoff/digshade.toml

.PHONY: all netlists rtl cal sim test unit signoff review clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem; give it one inside the build so an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

rtl: $(FSM_VVP)

$(FSM_VVP): rtl/digshade_cal.sv rtl/digshade_cal_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s digshade_cal_cosim -o $@ $^

# one bench at one corner while designing: make sim BENCH=filter CORNER=tt
BENCH ?= cal
CORNER ?= tt
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cal: all
	@signoff sim $(CONFIG) cal --corner tt | tee $(BUILD)/cal_tt.log
	@grep -E 'f0_khz|f0_err_pct|code|done_us|idd_ua' $(BUILD)/signoff/digshade.sim.cal/spec/cal/tt/run.log $(BUILD)/cal_tt.log | sed 's/^[^:]*://' | sort -u

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run $(CONFIG)

test: all unit signoff

clean:
	rm -rf $(BUILD)

# Runs that cover the design review's cases, too long for CI; each prints its figures into
# build/review/NAME.log, and doc/design_review.rst records what they gave.
REVIEW := build/review
review: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) cal --corner tt --samples 0 --at tone_vpp=80m --out $(REVIEW)/dr1_tone_doubled > $(REVIEW)/dr1_tone_doubled.log
	rm -rf $(REVIEW)/dr2_copy && mkdir -p $(REVIEW)/dr2_copy
	git ls-files | tar -cf - -T - | tar -xf - -C $(REVIEW)/dr2_copy
	cd $(REVIEW)/dr2_copy && patch -p1 < tests/cases/dr2_ta2_offset.patch && $(MAKE) all \
	  && signoff sim $(CONFIG) cal --corner tt --samples 0 --out build/dr2 > ../dr2_ta2_offset.log
	signoff sim $(CONFIG) filter --corner fast_hot --at a2_code=7 --out $(REVIEW)/r2_a2_code7 > $(REVIEW)/r2_a2_code7.log
	signoff sim $(CONFIG) cal --corner slow_cold --samples 0 --at a1_code=7 --out $(REVIEW)/r2_a1_code7 > $(REVIEW)/r2_a1_code7.log
	@grep -H -E '^(cal|filter) ' $(REVIEW)/*.log
