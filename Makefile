PDK_ROOT ?= /opt/pdk
export PDK_ROOT

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
SEQ := build/seq

# ngspice runs at once in the generators outside CI
JOBS ?= 3

.PHONY: all seq layout pex layout-plot test typical mode-sweep crossings overlap-mismatch model-check clean

all: seq layout pex

seq: $(SEQ)/hinco_seq.vvp $(SEQ)/hinco_seq_gates.v $(SEQ)/hinco_seq_gates.sp

# The kit models carry timing checks that Icarus does not support. Its
# "sorry" notes about them are dropped, and every other message is kept.
$(SEQ)/hinco_seq.vvp: rtl/hinco_seq_cosim.sv rtl/hinco_seq.sv
	mkdir -p $(SEQ)
	iverilog -g2012 -s hinco_seq_cosim -o $@ $^ $(addprefix -l ,$(STDCELL_VERILOG)) 2> $@.log \
		|| { cat $@.log; rm -f $@; exit 1; }
	grep -v "sorry: ifnone with an edge-sensitive path" $@.log >&2 || true

$(SEQ)/hinco_seq_gates.v: flow/hinco_seq_synth.tcl rtl/hinco_seq.sv
	mkdir -p $(SEQ)
	yosys -q -l $(SEQ)/hinco_seq_synth.log -c flow/hinco_seq_synth.tcl

$(SEQ)/hinco_seq_gates.sp: flow/gates_to_spice.py $(SEQ)/hinco_seq_gates.v
	python3 flow/gates_to_spice.py $(SEQ)/hinco_seq_gates.v $@

# the sequencer placed and routed by the kit's OpenROAD flow in build/flow, and its slacks
.PHONY: flow
flow:
	python3 flow/run_flow.py

# every drawn block's GDS from the kit's PCells, one script a block
BLOCKS := $(basename $(notdir $(wildcard layout/hinco_*.py)))
layout: $(patsubst %,build/layout/%.gds,$(BLOCKS))

# the kit's PCell library
KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# The kit's PCell library writes some PCell modules to TMPDIR under fixed names, loads and deletes them, so two
# KLayout runs at once (planted layout faults build in parallel) can delete each other's. Each run gets its own.
# KLayout exits 0 without writing when that library fails to load, so the old GDS is removed first and a run
# that writes none fails.
build/layout/%.gds: layout/%.py layout/drawing.py
	rm -f $@
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_PATH) \
		klayout -zz -r $< -rd out=$@; status=$$?; rm -rf $$scratch; \
		if [ $$status -ne 0 ]; then rm -f $@; exit $$status; fi; \
		test -s $@ || { echo "$@: KLayout wrote no layout (PCell library from $(KLAYOUT_PATH))" >&2; exit 1; }

# hinco_analog places the other four blocks' GDS
build/layout/hinco_analog.gds: $(patsubst %,build/layout/%.gds,hinco_core hinco_header hinco_kick hinco_buffer)

# Magic's extraction of every drawn block, written by signoff from the block's own configuration, and the
# netlist that the circuit's benches simulate, the same with each transistor's fingers merged
pex: $(patsubst %,build/pex/%.spice,$(BLOCKS))

build/extracted/%.spice: build/layout/%.gds signoff/%.toml $(wildcard cells/*.sp)
	signoff extract signoff/$*.toml $*

.SECONDARY: $(patsubst %,build/extracted/%.spice,$(BLOCKS))

build/pex/%.spice: build/extracted/%.spice layout/merge_fingers.py
	python3 layout/merge_fingers.py $< $@

# the drawn blocks' pictures in the design notes
layout-plot: $(patsubst %,doc/%_layout.png,$(BLOCKS))

doc/%_layout.png: build/layout/%.gds doc/make_layout_plot.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r doc/make_layout_plot.py -rd gds=$< -rd out=$@

# sign-off configurations; signoff/hinco_circuit.toml is included by the first three and is none itself
CONFIGS := hinco hinco_crossings hinco_divider hinco_core hinco_buffer hinco_header hinco_kick hinco_analog

# The configurations run at once, so the short ones share the cores with the main one's runs. The main
# one takes every core, and its planted faults leave most of them idle near its end.
CORES_hinco_crossings := 3
CORES_hinco_divider := 2
CORES_hinco_core := 1
CORES_hinco_buffer := 1
CORES_hinco_header := 1
CORES_hinco_kick := 1
CORES_hinco_analog := 1

.PHONY: $(addprefix signoff-,$(CONFIGS))

# the Python packages that the benches' measurements, the model, the generators and the tests import
.PHONY: python-packages
python-packages:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# tests: pytest, then every sign-off configuration whole, then the open items
test: python-packages all
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory --output-sync=target -j $(words $(CONFIGS)) $(addprefix signoff-,$(CONFIGS))
	@echo "open items (signoff/pending):"
	@cat signoff/pending

$(addprefix signoff-,$(CONFIGS)): signoff-%:
	signoff run signoff/$*.toml $(if $(CORES_$*),-j $(CORES_$*))

# the whole macro at typical, from power-down to ready
typical: all
	signoff sim signoff/hinco.toml system --corner typical --samples 0

# k swept around the shipped coupling, outside CI, into the design notes
mode-sweep: python-packages
	python3 doc/make_mode_sweep.py

# each block's shortest bench at the crossings of the specification's ranges, outside CI, into doc/crossings.md
crossings: python-packages all
	python3 doc/make_crossings.py --jobs $(JOBS)

# least code overlap over 32 mismatch samples at slow_cold, outside CI, into the design notes
overlap-mismatch: python-packages all
	python3 doc/make_overlap_mismatch.py --jobs $(JOBS)

# the model's pushing and wake-up against the transistor benches, and its wake-up across the supply, outside CI
model-check: python-packages all
	python3 doc/make_model_check.py --jobs $(JOBS) --commit "$$(git rev-parse --short HEAD)"

clean:
	rm -rf build

# the datasheet's tables and plots from the build folder of a complete make test (ROOT is that project root)
.PHONY: datasheet
datasheet: python-packages
	@test -n "$(ROOT)" -a -n "$(RUN)" || { echo 'usage: make datasheet ROOT=CLONE RUN="the CI run of COMMIT"'; exit 1; }
	python3 doc/make_datasheet_plots.py --root $(ROOT)
	python3 doc/make_datasheet.py --root $(ROOT) --run "$(RUN)"

# the README's bench-time table from a complete make test in ROOT, with one more run of each bench there for its CPU time
.PHONY: bench-times
bench-times: python-packages
	@test -n "$(ROOT)" -a -n "$(RUN)" || { echo 'usage: make bench-times ROOT=CLONE RUN="the CI run of COMMIT"'; exit 1; }
	python3 doc/make_bench_times.py --root $(ROOT) --run "$(RUN)" --jobs $(JOBS)
