PYTHON ?= python3
CONFIG := signoff/davquad.toml
CORES := signoff/ccmilfd_core.toml signoff/vco_core.toml

.PHONY: all deps gds loop test pytest signoff pending plots crossings ilfd_sensitivity clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ten reference cycles of the transistor loop, the settling run and the model against it, at the typical corner;
# signoff prints the figures only at the end, so the bench's stage lines are followed from its run folder meanwhile
LOOP_OUT := build/loop
PROGRESS := $(LOOP_OUT)/spec/loop/tt/progress.log
loop: deps gds
	rm -f $(PROGRESS)
	signoff sim $(CONFIG) loop --corner tt --out $(LOOP_OUT) & sim=$$!; \
	tail -n +1 -F --pid=$$sim $(PROGRESS) 2>/dev/null; wait $$sim

# the drawn ccmilfd and vco cores, built from their scripts and never committed, and the netlists that every
# configuration simulates (their extracted keys): Magic's extraction through signoff extract, read from a copy of
# the configuration without those keys, with each core's parallel fingers as one instance (layout/merge_fingers.py),
# which signoff matches against the schematic and Magic's capacitance
DRAWN := ccmilfd_core vco_core
gds: deps
	$(PYTHON) layout/ccmilfd_core.py build/gds/ccmilfd_core.gds
	$(PYTHON) layout/vco_core.py build/gds/vco_core.gds
	mkdir -p build/extract
	sed '/^extracted = /d' $(CONFIG) > build/extract/davquad.toml
	signoff extract build/extract/davquad.toml $(DRAWN) --to build/extracted
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

test: deps gds pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs even when an earlier one fails, and make fails if any does; two jobs at once, because
# the same loop bench took 488 s of cpu alone and 838 s beside three other jobs on eight cores
JOBS ?= 2
signoff: gds
	status=0; for core in $(CORES); do signoff run -j $(JOBS) $$core || status=1; done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; exit $$status

pending:
	@cat signoff/pending

# datasheet plots from the loop, vco and model benches of the last signoff run; RUN names that run on the plots
RUN ?= signoff run
plots: gds
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) layout/plot.py build/gds/ccmilfd_core.gds doc/layout.png
	$(PYTHON) layout/plot.py build/gds/vco_core.gds doc/vco_layout.png
	$(PYTHON) doc/plots.py lock build/signoff/davquad/spec/loop/tt "$(RUN), schematic with the extracted ccmilfd and vco cores, tt"
	$(PYTHON) doc/plots.py tuning build/signoff/davquad/spec/vco/tt/command.log "$(RUN), schematic with the extracted ccmilfd and vco cores, tt"
	$(PYTHON) doc/phase_noise.py build/signoff/davquad/spec/model/ss_hot/phase_noise.csv "$(RUN), schematic with the extracted ccmilfd and vco cores" ss_hot

# every block's shortest bench at the crossings of the supply, temperature and process ranges, outside ci;
# writes doc/crossings.rst, failures included
CROSSING_PROCESSES ?= 2
crossings: deps gds
	$(PYTHON) sweep/crossings.py --processes $(CROSSING_PROCESSES)

# the ccmilfd's input sensitivity against its locking-range equation at tt, and its plot
ilfd_sensitivity: deps gds
	signoff sim sweep/sensitivity.toml sensitivity --corner tt --out build/sensitivity
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/ilfd_sensitivity_plot.py build/sensitivity/spec/sensitivity/tt doc/ilfd_sensitivity.png "make ilfd_sensitivity at tt, schematic with the extracted ccmilfd core"

clean:
	rm -rf build spec
