LOGIC_RTL := rtl/aldvern_ctrl.sv
COSIM_RTL := rtl/aldvern_ctrl_cosim.sv $(LOGIC_RTL)
COSIM_LIBRARY := build/cosim/aldvern_ctrl_cosim.so
COSIM_ORDER := in_word_0 in_word_1 in_word_2 in_word_3 in_word_4 in_word_5 in_word_6 out_word

.PHONY: cosim logic-bench logic-reset

cosim: $(COSIM_LIBRARY)

# vlnggen exits 0 on every failure and names its output after a .v file only, so the rule checks and renames it.
# The port order check guards the node lists in spice/aldvern_logic.spice.
$(COSIM_LIBRARY): $(COSIM_RTL)
	rm -rf build/cosim/work
	mkdir -p build/cosim/work
	cd build/cosim/work && ngspice vlnggen -- --top-module aldvern_ctrl_cosim $(addprefix ../../../,$(COSIM_RTL)) > vlnggen.log 2>&1
	test -s build/cosim/work/.so || { tail -n 20 build/cosim/work/vlnggen.log; exit 1; }
	test "$$(cat build/cosim/work/_obj_dir/inputs.h build/cosim/work/_obj_dir/outputs.h | grep -o '[a-z_]*word[_0-9]*' | tr '\n' ' ')" = "$(COSIM_ORDER) "
	mv build/cosim/work/.so $@

logic-bench:
	tclsh tests/logic/run_bench.tcl

logic-reset:
	tclsh benches/logic_reset.tcl
