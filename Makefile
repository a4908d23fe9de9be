PYTHON ?= python3
CONFIG := signoff/davquad.toml

.PHONY: all deps loop test pytest signoff pending plots clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ten reference cycles of the transistor loop at the typical corner; signoff sim exits non-zero
# while the bench's settling and model rows are unmeasured, so make goes on
loop: deps
	-signoff sim $(CONFIG) loop --corner tt

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# datasheet plots from the loop bench of the last signoff run and the last vco run of signoff sim
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py lock build/signoff/davquad/spec/loop/tt "loop bench in signoff run, schematic, tt"
	$(PYTHON) doc/plots.py tuning build/signoff/davquad.sim.vco/spec/vco/tt/command.log "vco bench, schematic, tt"

clean:
	rm -rf build spec
