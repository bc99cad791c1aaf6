# secleap: simulation, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test layout model logic check release tables plots crossings trim-sweep im3 im3-transistor tune-tone tune-sweep budget clean

all: deps
	signoff sim signoff/secleap.toml function --corner tt
	signoff sim signoff/secleap.toml trim --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q

layout:
	$(PYTHON) layout/integrator1.py
	$(PYTHON) layout/tuner_analog.py

# the Verilog-A unit, which every model testbench also compiles in its own run folder
model: build/model/ota.osdi

build/model/ota.osdi: model/ota.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the controller's gate netlist, compiled with the kit's cell models for the co-simulated testbenches
# The wrapper comes first, so that its timescale also holds for the netlist, which has none.
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

logic: build/tuner/tuner_cosim.vvp

build/tuner/tuner.v: rtl/tuner.sv rtl/synth.tcl
	mkdir -p $(dir $@)
	TMPDIR=/tmp yosys -q -l build/tuner/synth.log -c rtl/synth.tcl

build/tuner/tuner_cosim.vvp: benches/tuner_cosim.sv build/tuner/tuner.v
	iverilog -g2012 -s tuner_cosim -o $@ $^ $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v 2> build/tuner/compile.log \
		|| { cat build/tuner/compile.log >&2; exit 1; }

check: test layout model logic
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the release bars, under which only an out-of-reach row may stay open
release: test layout model logic
	@for config in $(CONFIGS); do \
		echo "signoff run --release $$config"; \
		signoff run --release $$config || exit 1; \
	done

tables:
	$(PYTHON) tables/sweep.py

# datasheet curves from a fresh trim run at tt, and the drawn cells
plots: deps layout
	signoff sim signoff/secleap.toml trim --corner tt --out build/plots
	$(PYTHON) -m doc.plots build/plots/spec/trim/tt doc/response.png
	$(PYTHON) layout/plot.py
	$(PYTHON) layout/plot.py build/gds/tuner_analog.gds doc/tuner_analog.png

# every block's shortest testbench once at the crossings of the ranges, outside CI
# A failed run must still reach the document, so signoff's exit status is ignored here.
crossings: out ?= build/crossings
crossings: command = signoff sim benches/crossings.toml ota capbank startup function trim --corner ff_hot_low,ss_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --samples 0 -j 2 --out $(out)
crossings:
	mkdir -p $(dir $(out))
	-$(command) > $(out).log 2>&1
	$(PYTHON) -m benches.crossings $(out).log "$(command)" doc/crossings.md

# the model's records and one IM3 point on the transistors, outside CI
# Each run folder is cleared first, so that a corner that fails cannot show an older run's figures.
# A failed run must still reach its document, so signoff's exit status is ignored here.
trim-sweep: out ?= build/records/trim_sweep
trim-sweep: command = signoff sim benches/records.toml trim_sweep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out $(out)
trim-sweep: deps
	rm -rf $(out)
	mkdir -p $(dir $(out))
	-$(command) > $(out).log 2>&1
	$(PYTHON) -m benches.records trim-sweep $(out) "$(command)" "$$(date -u +%F)" doc/trim_sweep.md

im3: out ?= build/records/im3
im3: command = signoff sim benches/records.toml im3 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3 --out $(out)
im3: deps
	rm -rf $(out)
	mkdir -p $(dir $(out))
	-$(command) > $(out).log 2>&1
	$(PYTHON) -m benches.records im3 $(out) "$(command)" "$$(date -u +%F)" doc/im3.md

im3-transistor: out ?= build/records/im3_transistor
im3-transistor: command = signoff sim benches/records.toml im3_transistor --corner tt --samples 0 -j 1 --out $(out)
im3-transistor: deps
	rm -rf $(out)
	mkdir -p $(dir $(out))
	-$(command) > $(out).log 2>&1
	$(PYTHON) -m benches.records im3-transistor $(out) "$(command)" "$$(date -u +%F)" doc/im3.md

# the filter's tone across a requested tuning run, analog cells as transistors and the controller co-simulated, outside CI
tune-tone: out ?= build/records/tune_tone
tune-tone: command = signoff sim benches/records.toml tune_tone --corner tt --samples 0 -j 1 --out $(out)
tune-tone: deps logic
	rm -rf $(out)
	mkdir -p $(dir $(out))
	-$(command) > $(out).log 2>&1
	$(PYTHON) -m benches.tune_tone --record $(out) "$(command)" "$$(date -u +%F)" "$$(git rev-parse --short HEAD)" doc/tune_tone.md

# the master testbench over temperature at the slow and fast processes and both supply ends, outside CI
tune-sweep: out ?= build/records/tune_sweep
tune-sweep: deps layout
	rm -rf $(out)
	mkdir -p $(out)
	$(PYTHON) -m benches.tune_sweep $(out) "$$(git describe --always --dirty)" doc/tune_sweep.md

# the tuning loop's error budget term by term, outside CI
# The master testbench's nominal corners come from the seeds run, so the ends run takes only the other two.
# A failed run must still reach the document, so signoff's exit status is ignored here.
budget: out ?= build/budget
budget: seeds = signoff sim signoff/secleap.toml master --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out $(out)/seeds
budget: ends = signoff sim signoff/secleap.toml master --corner ss_hot,ff_cold --samples 0 -j 2 --out $(out)/ends
budget: corners = signoff sim benches/budget.toml trim_codes master_alone master_slow_edges master_late_swap --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out $(out)/corners
budget: offsets = signoff sim benches/budget.toml master_alone comparator --corner tt,ss_cold,ff_hot --samples 10 -j 2 --out $(out)/offsets
budget: deps layout
	rm -rf $(out)
	mkdir -p $(out)
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > $(out)/seeds.commit
	-$(seeds) > $(out)/seeds.log 2>&1
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > $(out)/ends.commit
	-$(ends) > $(out)/ends.log 2>&1
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > $(out)/corners.commit
	-$(corners) > $(out)/corners.log 2>&1
	echo "$$(git describe --always --dirty) $$(date -u +%F)" > $(out)/offsets.commit
	-$(offsets) > $(out)/offsets.log 2>&1
	$(PYTHON) -m benches.budget $(out) doc/tuning.md seeds "$(seeds)" ends "$(ends)" corners "$(corners)" offsets "$(offsets)"

clean:
	rm -rf build
