export TMPDIR ?= /tmp
export TERM ?= dumb

IVERILOG     := iverilog -g2012 -Wall
YOSYS        := yosys
PYTHON       := python3
STDCELL      := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_SOURCES := rtl/sequencer.sv rtl/cds_counter.sv

.PHONY: all logic synth test-logic test-gates test test-measure test-model signoff clean

all: logic synth test-logic

# the project's own tests, then the whole sign-off
test: logic synth layout flow test-measure test-model signoff

test-measure:
	tclsh tests/cds_noise.test.tcl
	tclsh tests/power.test.tcl
	tclsh tests/flow_report.test.tcl

# the model's INL fit and its parameter file
test-model:
	tclsh tests/model.test.tcl

# every configuration. The drawn core and the crossings run beside the column, whose long decks set the
# wall time and leave cores idle, and their reports follow the column's.
# The column runs with twice the machine's cores, because signoff gives each of its four faults a quarter
# of them, and with eight the model's fault would read two corners at a time while six cores stand idle.
COLUMN_CORES ?= $(shell echo $$(( 2 * $$(nproc) )))

signoff: logic synth layout flow
	mkdir -p build
	signoff run signoff/comparator_core.toml -j 2 > build/comparator_core.log 2>&1 & core=$$!; \
	signoff run signoff/crossings.toml -j 2 > build/crossings.log 2>&1 & crossings=$$!; \
	signoff run signoff/column.toml -j $(COLUMN_CORES); status=$$?; \
	wait $$core || status=1; \
	wait $$crossings || status=1; \
	cat build/comparator_core.log build/crossings.log; \
	exit $$status

# design for d_cosim
logic: build/logic/column_logic.vvp

build/logic/column_logic.vvp: rtl/column_logic.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -s column_logic -o $@ $^

# self-checking bench around the column model, on the parameter sets in tests/cases/model
test-logic: build/logic/sequencer_tb.vvp
	vvp -n $< +parameters=tests/cases/model/typical.txt +cases=tests/cases/model

build/logic/sequencer_tb.vvp: tests/logic/sequencer_tb.sv model/column_model.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) -s sequencer_tb -o $@ $^

# same bench on the gate netlist, zero delay
test-gates: build/logic/sequencer_gates_tb.vvp
	vvp -n $< +parameters=tests/cases/model/typical.txt +cases=tests/cases/model

build/logic/sequencer_gates_tb.vvp: tests/logic/sequencer_tb.sv model/column_model.sv build/synth/sequencer.v
	mkdir -p $(@D)
	iverilog -g2012 -gno-specify -s sequencer_tb -o $@ $^ \
	  $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

# gate netlists, and the sequencer and the counter at transistor level
synth: build/synth/sequencer.v build/synth/sequencer.sp build/synth/cds_counter.sp

build/synth/%.json build/synth/%.v: synth/synthesise.tcl $(LOGIC_SOURCES)
	mkdir -p $(@D)
	TOP=$* OUTPUT=build/synth/$* $(YOSYS) -q -l build/synth/$*.log -c synth/synthesise.tcl

build/synth/sequencer.sp build/synth/cds_counter.sp: build/synth/%.sp: build/synth/%.json synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $* $@

clean:
	rm -rf build/logic build/synth build/flow

# the sequencer through the kit's stock OpenROAD flow, its slack at each corner and its power
FLOW_SOURCES := flow/sequencer.tcl flow/config.mk flow/sequencer.sdc flow/post_cts.tcl flow/tracks.tcl \
  flow/fastroute.tcl flow/activity_tb.sv flow/corner.tcl $(LOGIC_SOURCES)

.PHONY: flow

flow: build/flow/sta/power.rpt

build/flow/sta/power.rpt: $(FLOW_SOURCES)
	tclsh flow/sequencer.tcl

# comparator core layout, and its picture for the documents
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-picture

layout: build/layout/comparator_core.gds

build/layout/comparator_core.gds: layout/comparator_core.tcl layout/rhigh_layers.py
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/comparator_core.tcl > build/layout/magic.log 2>&1
	$(LAYOUT_PYTHON) layout/rhigh_layers.py $@

layout-picture: doc/comparator_core_layout.png

doc/comparator_core_layout.png: build/layout/comparator_core.gds layout/plot_layout.py
	$(LAYOUT_PYTHON) layout/plot_layout.py $< $@

# every short bench at the crossings of the specification's ranges, and their table
.PHONY: crossings

crossings:
	signoff run crossings/sweep.toml; status=$$?; \
	tclsh doc/crossings_table.tcl crossings crossings/sweep.toml build/signoff/sweep/spec/values.csv doc/crossings.rst && exit $$status

# whole-column codes at the decks' tolerance against a tight one, and their table
.PHONY: convergence

convergence: logic synth layout
	tclsh doc/convergence_table.tcl prepare build/convergence
	signoff sim signoff/column.toml column -j 4 --out build/convergence/deck > build/convergence/deck.log 2>&1 & deck=$$!; \
	signoff sim build/convergence/tight.toml column -j 4 --out build/convergence/tight > build/convergence/tight.log 2>&1; \
	status=$$?; wait $$deck || status=1; \
	cat build/convergence/deck.log build/convergence/tight.log; \
	test $$status = 0 && tclsh doc/convergence_table.tcl table build/convergence doc/convergence.rst

# the supply-ripple deck with no ripple, the numerical floor beside the supply_ripple row
.PHONY: ripple-zero

ripple-zero: logic synth layout
	signoff sim signoff/column.toml psrr --at ripple_mv=0 -j 4 --out build/ripple_zero

# the trim search on transistors at typical beside the column model's searched code, recorded outside CI
.PHONY: full-search

full-search: logic synth layout
	mkdir -p build/full_search
	signoff sim signoff/column.toml model --corner typ --out build/full_search/model > build/full_search/model.log 2>&1 & model=$$!; \
	signoff sim signoff/column.toml full_search --corner typ --out build/full_search/search; status=$$?; \
	wait $$model || status=1; \
	cat build/full_search/model.log; \
	test $$status = 0 && tclsh runs/full_search.tcl --log build/full_search/search/spec/full_search/typ/run.log \
	  --model build/full_search/model/spec/model/typ/command.log \
	  --command "make full-search" --record runs/full_search_typ.txt

# the runs behind the datasheet's plots, outside CI, and the plots drawn from them
PLOT_PYTHON ?= python3
PLOT_RUNS   := build/plots

.PHONY: plot-runs plots

plot-runs: logic synth layout
	mkdir -p $(PLOT_RUNS)
	signoff sim signoff/column.toml model -j 4 --out $(PLOT_RUNS)/model > $(PLOT_RUNS)/model.log 2>&1 & model=$$!; \
	signoff sim signoff/column.toml psrr --corner typ --out $(PLOT_RUNS)/psrr > $(PLOT_RUNS)/psrr.log 2>&1; status=$$?; \
	signoff sim signoff/column.toml noise --corner typ --out $(PLOT_RUNS)/noise > $(PLOT_RUNS)/noise.log 2>&1 || status=1; \
	wait $$model || status=1; \
	exit $$status

plots:
	$(PLOT_PYTHON) doc/plots/transfer.py --output doc/transfer_curve.png \
	  $(foreach corner,typ slow fast slow_cold,--corner $(corner) $(PLOT_RUNS)/model/spec/model/$(corner)/model_run.log \
	  $(PLOT_RUNS)/model/spec/model/$(corner)/command.log)
	$(PLOT_PYTHON) doc/plots/noise_spectrum.py --spectrum $(PLOT_RUNS)/noise/spec/noise/typ/noise_total.txt \
	  --log $(PLOT_RUNS)/noise/spec/noise/typ/run.log --tcds 4.86e-6 --output doc/noise_spectrum.png
	$(PLOT_PYTHON) doc/plots/supply_ripple.py --log $(PLOT_RUNS)/psrr/spec/psrr/typ/run.log \
	  --limits signoff/column.limits.toml --output doc/supply_ripple_phase.png
	$(PLOT_PYTHON) doc/plots/calibration.py \
	  $(foreach corner,typ slow fast slow_cold,--model $(corner) $(PLOT_RUNS)/model/spec/model/$(corner)/model_run.log) \
	  --transistor runs/full_search_typ.txt --output doc/calibration_search.png
