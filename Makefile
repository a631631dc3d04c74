# Tekmel

CORNER ?= tt
F_REF ?= 62.5e6
PYTHON ?= python3
PYTHON_EXE ?= python3
BLOCKS = bias vic delay_line vic_line combiner pfd cp window outbuf
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup main loop loop-40mhz loop-behavioural tables unit signoff test clean logic lint flow range bias-path model nominal tuning lock-plot noise noise-plot skew mismatch cell-mismatch ripple supply layout layout-plot datasheet wake $(addprefix bench-,$(BLOCKS))

# Run the closed loop at one corner
main: setup loop

loop:
	$(PYTHON) -m tekmel.loop --corner $(CORNER)

# Run the closed loop at the low end of the reference range
loop-40mhz:
	$(PYTHON) -m tekmel.loop --corner $(CORNER) --f-ref 40e6 --out build/loop-40mhz/$(CORNER)

loop-behavioural:
	$(PYTHON) -m tekmel.loop --corner $(CORNER) --behavioural all --out build/loop-behavioural/$(CORNER)

# Run the closed loop with 20 mV of 1 MHz ripple on the supply, at typical alone
ripple:
	$(PYTHON) -m tekmel.ripple_bench --corner tt

# Wake the count path up under the co-simulated control logic, from 0 V and from a loss
wake:
	$(PYTHON) -m tekmel.wake_bench --corner $(CORNER) --f-ref $(F_REF)

# Regenerate the device tables
tables:
	$(PYTHON) tables/make_tables.py --out build/tables

# Run one block bench
$(addprefix bench-,$(BLOCKS)): bench-%:
	$(PYTHON) -m tekmel.bench benches/$*.sp --corner $(CORNER)

# Run the range, pulse-width and bias-path benches at one corner
range:
	$(PYTHON) -m tekmel.range_bench --corner $(CORNER)

.PHONY: range-pulse
range-pulse:
	$(PYTHON) -m tekmel.range_bench --pulses --corner $(CORNER)

bias-path:
	$(PYTHON) -m tekmel.bias_path --corner $(CORNER)

# Estimate the random jitter at one corner, and plot its phase noise by source
noise:
	$(PYTHON) -m tekmel.noise_bench --corner $(CORNER)

# NOISE_RUN names the run for the title, such as "noise bench, tt, commit 95dc957"
NOISE_RUN ?=
noise-plot:
	$(PYTHON) tools/plot_noise.py build/noise/tt/noise_spectra.csv --out doc/img/noise_tt.png --run "$(NOISE_RUN)"

# Step the supply by 20 mV each way under a running line at its lock point
supply:
	$(PYTHON) -m tekmel.supply_bench --corner $(CORNER)

# Run the combiner skew bench at one corner
skew:
	$(PYTHON) -m tekmel.skew_bench --corner $(CORNER)

# Run the mismatch bench once at one corner on the schematics, without mismatch
mismatch:
	$(PYTHON) -m tekmel.mismatch_bench --corner $(CORNER)

# Split one delay cell's delay sigma by device, from the kit's mismatch models
cell-mismatch:
	PYTHONPATH=. $(PYTHON) tools/cell_mismatch.py --corner $(CORNER)

# Draw the combiner, and its picture for the documents
layout:
	$(PYTHON) layout/combiner.py --out build/gds/combiner.gds

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds/combiner.gds doc/img/combiner_layout.png

# Run the model bench at one corner, or remake the typical parameters
model:
	$(PYTHON) -m tekmel.model_bench --corner $(CORNER)

nominal:
	$(PYTHON) -m tekmel.model_bench --corner tt --out build/model/tt --save model/nominal_tt.json

# Redraw the tuning curves and the lock transient
tuning:
	$(PYTHON) tools/plot_tuning.py

# Draw the lock transient of one loop run; LOCK_SOURCE names its bench, corner and commit
LOCK_RUN ?= build/sim-loop-tt/spec/loop/tt
LOCK_SOURCE ?=
lock-plot:
	@test -n "$(LOCK_SOURCE)" || { echo "LOCK_SOURCE must name the run's bench, corner and commit"; exit 1; }
	$(PYTHON) tools/plot_lock.py $(LOCK_RUN) --source "$(LOCK_SOURCE)"

# Write doc/datasheet.md from the last sign-off run, which RUN must name, and the
# README's results table; RECORDS_ONLY=1 takes every figure from that table
RUN ?=
RECORDS_ONLY ?=
datasheet:
	$(PYTHON) tools/datasheet.py $(if $(RECORDS_ONLY),--records-only,--run "$(RUN)")

# Run the logic bench and check the RTL
logic:
	$(PYTHON) -m tekmel.logic_bench

lint:
	verilator --lint-only -Wall rtl/tekmel_ctrl.sv
	yosys -q -p "read_slang rtl/tekmel_ctrl.sv; synth -top tekmel_ctrl; stat"

# Take the logic through the stock OpenROAD flow
flow:
	$(PYTHON) -m tekmel.flow

unit:
	$(PYTHON) -m pytest -v tests

# Sign every configuration off, then show what stays open
signoff: layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "Open rows (signoff/pending):"
	@cat signoff/pending

test: setup unit signoff

setup:
	bash tools/setup.sh

clean:
	rm -rf build
