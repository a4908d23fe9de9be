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

# datasheet plots from the loop and vco benches of the last signoff run; RUN names that run on the plots
RUN ?= signoff run
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py lock build/signoff/davquad/spec/loop/tt "$(RUN), schematic, tt"
	$(PYTHON) doc/plots.py tuning build/signoff/davquad/spec/vco/tt/command.log "$(RUN), schematic, tt"

clean:
	rm -rf build spec
