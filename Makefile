export TMPDIR ?= /tmp
export TERM ?= dumb

IVERILOG     := iverilog -g2012 -Wall
YOSYS        := yosys
PYTHON       := python3
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_SOURCES := rtl/sequencer.sv rtl/cds_counter.sv

.PHONY: all logic synth test-logic test-gates test test-measure signoff clean

all: logic synth test-logic

# the project's own tests, then the whole sign-off
test: logic synth test-measure signoff

test-measure:
	tclsh tests/cds_noise.test.tcl

signoff: logic synth
	signoff run signoff/column.toml

# design for d_cosim
logic: build/logic/column_logic.vvp

build/logic/column_logic.vvp: rtl/column_logic.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -s column_logic -o $@ $^

# self-checking bench
test-logic: build/logic/sequencer_tb.vvp
	vvp -n $<

build/logic/sequencer_tb.vvp: tests/logic/sequencer_tb.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -s sequencer_tb -o $@ $^

# same bench on the gate netlist, zero delay
test-gates: build/logic/sequencer_gates_tb.vvp
	vvp -n $<

build/logic/sequencer_gates_tb.vvp: tests/logic/sequencer_tb.sv build/synth/sequencer.v
	mkdir -p $(@D)
	iverilog -g2012 -gno-specify -s sequencer_tb -o $@ $^ \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# gate netlists and the counter at transistor level
synth: build/synth/sequencer.v build/synth/cds_counter.sp

build/synth/%.json build/synth/%.v: synth/synthesise.tcl $(LOGIC_SOURCES)
	mkdir -p $(@D)
	TOP=$* OUTPUT=build/synth/$* $(YOSYS) -q -l build/synth/$*.log -c synth/synthesise.tcl

build/synth/cds_counter.sp: build/synth/cds_counter.json synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice cds_counter $@

clean:
	rm -rf build/logic build/synth
