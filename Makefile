XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/aldvern.toml
CORNER ?= tt
INTERVAL ?= 109915ps
JOBS ?= 8

.PHONY: all netlist convert test signoff spread goal-benches trim

all: netlist cosim

include mk/logic.mk

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# INTERVAL is given in ps, as 109915ps
convert: netlist cosim
	signoff sim $(CONFIG) function --corner $(CORNER) --at interval_ns=$(shell echo $(INTERVAL) | sed 's/ps$$//' | awk '{printf "%.3f", $$1 / 1000}')

# production trim of one corner: writes trim/$(CORNER).words
trim: netlist cosim
	signoff sim $(CONFIG) trim --corner $(CORNER)

TCL_TESTS := $(wildcard tests/*/*.test)

test: netlist cosim
	@mkdir -p build
	for test in $(TCL_TESTS); do tclsh $$test > build/tcltest.log 2>&1; cat build/tcltest.log; grep -q 'Failed	0$$' build/tcltest.log || exit 1; done
	$(MAKE) logic-bench logic-reset
	signoff run $(CONFIG) -j $(JOBS)

signoff: netlist cosim
	signoff run $(CONFIG) -j $(JOBS)

# untrimmed D against VCTRL at the three corners, about 8 minutes each
spread: netlist
	for corner in tt ss_1v71_m20 ff_1v89_85; do signoff sim $(CONFIG) spread --corner $$corner || exit 1; done

# benches that only goals read, which signoff run does not run; prints their figures at each corner
GOAL_BENCHES := selector selector_tau selector_idle selector_late dac dac_kickback

goal-benches: netlist
	for bench in $(GOAL_BENCHES); do for corner in tt ss_1v71_m20 ff_1v89_85; do \
		signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done
