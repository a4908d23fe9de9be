PYTHON ?= python3
CONFIG := signoff/davquad.toml

.PHONY: all deps loop test pytest signoff pending clean

all: loop

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ten reference cycles of the transistor loop at the typical corner
loop: deps
	signoff sim $(CONFIG) loop --corner tt

test: deps pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
