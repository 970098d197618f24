# Digshade build, benches and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp

PYTHON ?= python3
BUILD := build
CELLS := ddta dac6 adac3 bias cmp rstseq
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
FSM_VVP := $(BUILD)/rtl/digshade_cal
CONFIG := signoff/digshade.toml

.PHONY: all netlists schematics rtl layout section rules plot cal sim test unit signoff review crossings clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem; give it one inside the build so an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(BUILD)/home/.xschem
	HOME=$(abspath $(BUILD)/home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(BUILD)/xschem) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

# bias, dac6, adac3, cmp and rstseq are typed out from their design netlists in xschem/src
GENERATED := bias dac6 adac3 cmp rstseq
PORTS_bias := ibias=in,ib1=out,ib2=out,ib3=out,ib4=out,idac=out,ia1=out,ia2=out,irst=out,vdd=io,vss=io
PORTS_dac6 := d0=in,d1=in,d2=in,d3=in,d4=in,d5=in,rnd=in,iref=in,iset1=out,iset2=out,vdd=io,vss=io
PORTS_adac3 := c0=in,c1=in,c2=in,iref=in,iout=out,vdd=io,vss=io
PORTS_cmp := clk=in,bp=in,q=out,vdd=io,vss=io
PORTS_rstseq := rst=in,irst=in,rst_q=out,vdd=io,vss=io
schematics:
	$(foreach cell,$(GENERATED),$(PYTHON) xschem/gen_sch.py xschem/src/$(cell).cir xschem/$(cell).sch '$(PORTS_$(cell))' &&) true

# the drawn ddta: Magic writes its GDS, and LVS compares it with the schematic less the estimated
# wire loads (the ideal capacitors), which only stand in for the layout in schematic simulation
LAYOUT := $(BUILD)/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(LAYOUT)/ddta.gds $(LAYOUT)/ddta.spice

$(LAYOUT)/ddta.gds: layout/ddta.tcl
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && $(MAGIC) $(abspath layout/ddta.tcl) < /dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; tail -20 $(LAYOUT)/magic.log; exit 1; }

$(LAYOUT)/ddta.spice: $(BUILD)/xschem/ddta.spice
	@mkdir -p $(LAYOUT)
	grep -v '^C' $< > $@

# one section alone while drawing, with the nets that leave it as ports: make section SECTION=migd
SECTION ?= dda
section: $(BUILD)/xschem/ddta.spice
	@mkdir -p $(LAYOUT)/section
	rm -f $(LAYOUT)/section/ddta_$(SECTION).gds
	cd $(LAYOUT)/section && DDTA_SECTION=$(SECTION) $(MAGIC) $(abspath layout/ddta.tcl) < /dev/null \
	  > magic_$(SECTION).log 2>&1 || { tail -20 magic_$(SECTION).log; exit 1; }
	$(PYTHON) layout/sections.py $< $(SECTION) $(LAYOUT)/section/ddta_$(SECTION).spice
	signoff run layout/section.toml -D section=$(SECTION) --only drc,lvs

rules: $(LAYOUT)/ddta.gds
	$(PYTHON) layout/rules.py $<

plot: $(LAYOUT)/ddta.gds
	$(PYTHON) layout/plot.py $< doc/ddta_layout.png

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
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) cal --corner tt --samples 0 --out $(BUILD)/cal > $(BUILD)/cal.log
	@grep '^cal tt:' $(BUILD)/cal.log | tr ',' '\n' | grep -E 'f0_khz|f0_err_pct|code_final|done_us|idd_ua'

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending"
	@cat signoff/pending
	signoff run signoff/ddta.toml; drawn=$$?; signoff run $(CONFIG); whole=$$?; test $$drawn -eq 0 -a $$whole -eq 0

test: all unit rules signoff

clean:
	rm -rf $(BUILD)

# Runs that cover the design review's cases, too long for CI; each prints its figures into
# build/review/NAME.log, and doc/design_review.rst records what they gave.
REVIEW := build/review
review: all
	@mkdir -p $(REVIEW)
	-signoff sim $(CONFIG) cal --corner tt --samples 0 --at tone_vpp=40m --out $(REVIEW)/dr1_tone_doubled > $(REVIEW)/dr1_tone_doubled.log
	rm -rf $(REVIEW)/dr2_copy && mkdir -p $(REVIEW)/dr2_copy
	git ls-files | tar -cf - -T - | tar -xf - -C $(REVIEW)/dr2_copy
	-cd $(REVIEW)/dr2_copy && patch -p1 < tests/cases/dr2_ta2_offset.patch && $(MAKE) all \
	  && signoff sim $(CONFIG) cal --corner tt --samples 0 --out build/dr2 > ../dr2_ta2_offset.log
	@grep -H -E '^(cal|filter) ' $(REVIEW)/*.log

# Each block's shortest bench once at every crossing in bench/crossings.toml, and the cal runs at
# pin codes away from default; too long for CI. Each run prints into build/crossings/NAME.log, a
# failed run included, and doc/design_review.rst records what they gave.
CROSS := build/crossings
CROSS_CORNERS := slow_cold_fast_passives slow_hot fast_hot_0v9 fast_hot_slow_passives fast_cold
CROSS_BENCHES := ta_gm dda_loop filter startup dac_dnl
CROSS_JOBS ?= 6
crossings: all
	@mkdir -p $(CROSS)
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSS_JOBS) -L 1 sh -c 'signoff sim bench/crossings.toml $$0 --corner $$1 --samples 0 -j 1 \
	    --out $(CROSS)/$$0_$$1 > $(CROSS)/$$0_$$1.log 2>&1 || echo "$$0 $$1: run failed" >> $(CROSS)/$$0_$$1.log'
	-signoff sim $(CONFIG) cal --corner fast_hot --samples 0 -j 1 --at a2_code=7 --out $(CROSS)/cal_a2_code7 > $(CROSS)/cal_a2_code7.log 2>&1
	-signoff sim $(CONFIG) cal --corner slow_cold --samples 0 -j 1 --at a1_code=7 --out $(CROSS)/cal_a1_code7 > $(CROSS)/cal_a1_code7.log 2>&1
	@grep -H -E '^[a-z_]+ [a-z0-9_]+:|run failed|Error|error' $(CROSS)/*.log || true
