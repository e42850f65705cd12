PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tdc.toml
TIN ?= 3.6n

.PHONY: all build convert pytest signoff test lock pending clean

all: build

build: benches/common/edges_stimulus.spice

benches/common/edges_stimulus.spice: benches/edges_stimulus.py tdc/edges.py tdc/stimulus.py
	$(PYTHON) benches/edges_stimulus.py

# whole converter at typical on one DC input
convert: build
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at tin=$(TIN)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: pytest signoff

lock:
	$(SIGNOFF) lock

pending:
	@cat signoff/pending

clean:
	rm -rf build
