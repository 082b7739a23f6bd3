XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
CONFIG := signoff/aldvern.toml
CORNER ?= tt
INTERVAL ?= 109915ps
JOBS ?= 8

.PHONY: all netlist convert test signoff spread crossings trim tile-layout tile-signoff tile-picture

all: netlist cosim

include mk/logic.mk

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# INTERVAL is given in ps, as 109915ps
convert: netlist cosim tile-layout
	signoff sim $(CONFIG) function --corner $(CORNER) --at interval_ns=$(shell echo $(INTERVAL) | sed 's/ps$$//' | awk '{printf "%.3f", $$1 / 1000}')

# production trim of one corner: writes trim/$(CORNER).words
trim: netlist cosim tile-layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

TCL_TESTS := $(wildcard tests/*/*.test)
# every configuration in signoff/, whole; locked limits files are included by them, and dev- files are scratch
CONFIGS := $(filter-out %.limits.toml signoff/dev-%,$(wildcard signoff/*.toml))

test: netlist cosim tile-layout
	@mkdir -p build
	for test in $(TCL_TESTS); do tclsh $$test > build/tcltest.log 2>&1; cat build/tcltest.log; grep -q 'Failed	0$$' build/tcltest.log || exit 1; done
	$(MAKE) logic-bench logic-reset
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

signoff: netlist cosim tile-layout
	signoff run $(CONFIG) -j $(JOBS)

# untrimmed D against VCTRL at the three corners, 0.90 to 1.60 V, about 10 minutes each
spread: netlist tile-layout
	for corner in tt ss_1v71_m20 ff_1v89_85; do signoff sim $(CONFIG) spread --corner $$corner || exit 1; done

# each block's shortest bench at the crossings of the ranges, once, outside CI
CROSSINGS := ss_1v71_m20_rc_low ss_1v71_85 ff_1v71_85 ff_1v89_m20 ff_1v89_85_rc_high

crossings: netlist tile-layout
	for corner in $(CROSSINGS); do \
		case $$corner in ss*) arrival=arrival_ss;; *) arrival=arrival_ff;; esac; \
		signoff sim signoff/design/crossings.toml $$arrival selector_idle dac --corner $$corner || exit 1; done

# the drawn tile
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

tile-layout: build/layout/tile.gds

build/layout/tile.gds: layout/tile.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tile.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@

# DRC, LVS, extraction, the tile's rows and its planted fault; about 5 minutes with -j 2
tile-signoff: netlist tile-layout
	signoff run signoff/tile.toml -j 2

tile-picture: tile-layout
	$(PYTHON_EXE) layout/plot.py build/layout/tile.gds doc/tile.png
