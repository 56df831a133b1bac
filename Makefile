PYTHON ?= python3

.PHONY: all gmid pytest signoff test tone tone-corners clean

all: gmid

gmid:
	$(PYTHON) design/gmid.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/dewal.toml

# CI entry: unit tests, then the whole sign-off
test: gmid pytest signoff

# Low-range single-tone sweep at 4 GHz on transistors, outside CI
tone:
	$(PYTHON) design/tone_sweep.py --corner tt

tone-corners:
	$(PYTHON) design/tone_sweep.py --corner tt --corner ss_cold --corner ss_hot --corner ff_cold

clean:
	rm -rf build
