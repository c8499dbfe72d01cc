# ==============================================================================
# Makefile    Simulation, review runs and sign-off of katydid-quad
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CHANNEL := $(filter-out %.limits.toml %.cells.toml,$(CONFIGS))

.PHONY: sim bias-plot curves mismatch-plot floor rising-path power model yield test pytest signoff runs review table layout extract pictures clean

# ------------------------------------------------------------------------------
# Channel at typical, figures and output plot
# ------------------------------------------------------------------------------

sim:
	$(SIGNOFF) sim signoff/channel.toml typical --corner tt
	$(PYTHON) -m quad.plot build/signoff/channel.sim.typical/spec/typical/tt doc/typical_outputs.png

# Bias nodes after the supply ramp at ss_cold
bias-plot: extract
	$(PYTHON) -m quad.review review/bias_settling.sp --corner ss_cold
	$(PYTHON) -m quad.plot --bias build/review/bias_settling/ss_cold doc/bias_settling_ss_cold.png

# Divider input against frequency for each code at tt, ss_hot and ff_cold, for the datasheet
curves: extract
	$(PYTHON) -m quad.curves --jobs 3

# Quadrature error of the 40 seeds of the last sign-off run, for the datasheet
mismatch-plot:
	$(PYTHON) -m quad.plot --seeds build/signoff/channel/spec/values.csv doc/quadrature_error_seeds.png

# Latch and output quadrature of the 40 seeds at ss_cold, with each of divider
# and slices held at nominal in turn
floor:
	$(PYTHON) -m quad.floor --run --jobs 2 --variant full --variant slices_nominal --variant divider_nominal

# Stage delays of the rising path and rail levels of the slice nodes, 40 seeds at ss_cold
rising-path:
	$(PYTHON) -m quad.rising_path --run --corner ss_cold --seeds 40 --jobs 2

# Supply power of each block at typical, on the extracted core
power: extract
	$(PYTHON) -m quad.power --corner tt

# Quadrature and division yield from mismatch sensitivities at ss_cold and ss_hot
yield:
	$(PYTHON) -m quad.yield_report --jobs 2

# Model against the transistors at every corner, block runs and one channel run each
MODEL_CORNERS := tt ss_cold ss_hot ff_cold

model: layout
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/channel.toml model --corner $$corner || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff runs

# Device voltage and settling of every sign-off run, held by the project
runs:
	$(PYTHON) -m quad.run_check

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is then
# printed whole, so the cores stay busy while the shorter one ends.
signoff: layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(CHANNEL); do \
	  $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CHANNEL); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Drawn core, GDS from the Magic scripts and pictures for the docs
# ------------------------------------------------------------------------------

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := gm_driver tank_core

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl layout/extblock.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	klayout -zz -r layout/extblock.py -rd gds=$@

# Extracted netlists of the drawn cells, which the review runs then use
extract: layout
	$(SIGNOFF) extract signoff/core.toml $(DRAWN)

pictures: layout
	$(foreach cell,$(DRAWN),klayout -zz -r layout/picture.py -rd gds=build/layout/$(cell).gds -rd png=doc/layout_$(cell).png;)

# ------------------------------------------------------------------------------
# Block-level review runs
# ------------------------------------------------------------------------------

review: extract
	$(PYTHON) -m quad.review --all

# Results table of the last sign-off run, into spec/ and README.md
table:
	$(PYTHON) -m quad.table

clean:
	rm -rf build
