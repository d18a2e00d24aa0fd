LOGIC_BUILD := build/logic
STDCELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
STDCELL_MODELS := $(STDCELL_VERILOG)/sg13g2_udp.v $(STDCELL_VERILOG)/sg13g2_stdcell.v

# the clock gate's model is the kit's own, whose specify blocks verilator ignores
VERILATOR_CELLS := -Wno-SPECIFYIGN --timescale 1ns/1ps $(abspath logic/stdcell.vlt) $(addprefix -v ,$(STDCELL_MODELS))

.PHONY: sequencer-cosim sequencer-bench sequencer-reset flow flow-figures flow-diff flow-diff-figures

sequencer-cosim: $(LOGIC_BUILD)/sequencer_cosim.so

sequencer-bench: $(LOGIC_BUILD)/bench/Vsequencer
	$<

sequencer-reset: $(LOGIC_BUILD)/reset/tb_sequencer_reset.vvp
	vvp -n $<

# d_cosim library
# vlnggen names the library after its first source ending in .v, and exits 0 when Verilator
# fails, so the wrapper is linked under a .v name, given ahead of the kit's models, and the
# library is checked for.
# Verilator lists the ports in its header by width, then in order, and vlnggen numbers the
# d_cosim nodes from that list, so the order is checked against the one that the decks use.
$(LOGIC_BUILD)/sequencer_cosim.so: logic/sequencer.sv logic/sequencer_cosim.sv logic/stdcell.vlt
	rm -rf $@ $(LOGIC_BUILD)/sequencer_cosim_obj_dir
	mkdir -p $(LOGIC_BUILD)
	ln -sf ../../logic/sequencer_cosim.sv $(LOGIC_BUILD)/sequencer_cosim.v
	cd $(LOGIC_BUILD) && ngspice -- vlnggen --top-module sequencer_cosim sequencer_cosim.v ../../logic/sequencer.sv \
		$(VERILATOR_CELLS) > sequencer_cosim.log 2>&1 && test -f sequencer_cosim.so || { cat sequencer_cosim.log >&2; exit 1; }
	test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_0-9]*\),.*/\1/p' $(LOGIC_BUILD)/sequencer_cosim_obj_dir/outputs.h | paste -sd ' ')" \
		= "bias_en tap_en3 tap_en2 tap_en1 tap_en0" || { rm -f $@; echo "sequencer_cosim.so: unexpected output port order" >&2; exit 1; }

# verilator bench
$(LOGIC_BUILD)/bench/Vsequencer: logic/sequencer.sv logic/tb_sequencer.cpp logic/stdcell.vlt
	mkdir -p $(@D)
	verilator --cc --exe --build -j 1 -Wall --public-flat-rw --top-module sequencer --prefix Vsequencer \
		-CFLAGS -std=c++20 --Mdir $(@D) $(VERILATOR_CELLS) logic/sequencer.sv $(abspath logic/tb_sequencer.cpp) \
		> $(@D).log 2>&1 || { cat $(@D).log >&2; exit 1; }

# icarus reset test
# iverilog says sorry for every edge-sensitive path in the kit's specify blocks, which it ignores
# without -gspecify, so its messages go to a log
$(LOGIC_BUILD)/reset/tb_sequencer_reset.vvp: logic/sequencer.sv logic/tb_sequencer_reset.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^ $(addprefix -l ,$(STDCELL_MODELS)) \
		> $(@D).log 2>&1 || { cat $(@D).log >&2; rm -f $@; exit 1; }

# routed sequencer, its timing, power and the include of its enables' arrivals
FLOW_SOURCES := logic/sequencer.sv $(wildcard logic/flow/*) logic/enable_delays.py

flow: build/flow/enable_delays.spice

build/flow/enable_delays.spice: $(FLOW_SOURCES)
	logic/flow/run.sh

# The flow's own make drc is not run: on a block this small it reports only the chip-level
# density and fill rules, none of the routing's.
flow-figures:
	$(PYTHON) logic/enable_delays.py figures --report build/flow/sta.rpt \
		--route build/flow/logs/ihp-sg13g2/sequencer/base/5_2_route.json

# beitone_diff's routed sequencer, the same flow with the doubled enable load of logic/flow_diff
FLOW_DIFF_SOURCES := $(FLOW_SOURCES) $(wildcard logic/flow_diff/*)

flow-diff: build/flow_diff/enable_delays.spice

build/flow_diff/enable_delays.spice: $(FLOW_DIFF_SOURCES)
	logic/flow/run.sh logic/flow_diff build/flow_diff flow-diff

flow-diff-figures:
	$(PYTHON) logic/enable_delays.py figures --report build/flow_diff/sta.rpt \
		--route build/flow_diff/logs/ihp-sg13g2/sequencer/base/5_2_route.json
