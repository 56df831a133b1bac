PYTHON ?= python3

.PHONY: all gmid model pytest layout rules layout-plot signoff test tone tone-corners tone-corners-schematic \
	two-tone ground-split package-sweep package-kick crossings datasheet-plots clean

# The extracted core of the last whole sign-off run
CORE ?= build/signoff/dewal/netlists/dewal_core.spice
CORNERS = --corner tt --corner ss_cold --corner ss_hot --corner ff_cold

all: gmid layout model

gmid:
	$(PYTHON) design/gmid.py

model:
	mkdir -p build
	openvaf model/dewal_lna.va -o build/dewal_lna.osdi

pytest:
	$(PYTHON) -m pytest -q tests

# The core's GDS is built here and never committed
layout:
	$(PYTHON) layout/dewal_core.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/dewal_core.gds dewal_core

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/dewal_core.gds doc/layout.png

# Both configurations run whole, so one failure does not hide the other
signoff: layout model
	status=0; \
	signoff run signoff/dewal_core.toml || status=1; \
	signoff run signoff/dewal.toml || status=1; \
	exit $$status

# CI entry: unit tests, the layout and its rule figures, then the whole sign-off
test: gmid pytest rules signoff

# Low-range single-tone sweep at 4 GHz and two-tone IIP3 on transistors, outside CI
tone:
	$(PYTHON) design/tone_sweep.py --corner tt --core $(CORE)

tone-corners:
	$(PYTHON) design/tone_sweep.py $(CORNERS) --core $(CORE)

tone-corners-schematic:
	$(PYTHON) design/tone_sweep.py $(CORNERS)

two-tone:
	$(PYTHON) design/two_tone.py --core $(CORE)

# The extracted core in the package with its grounds split, ten cases, outside CI
GROUND_SPLIT_CORNERS ?= --corner ss_hot --corner ff_cold
ground-split:
	$(PYTHON) design/ground_split.py $(GROUND_SPLIT_CORNERS) --core $(CORE)

# Ground lead and Ls mutual sweeps and the kicked transient in the package, on the extracted core
# with at most two ngspice runs at once, outside CI
PACKAGE_CORNER ?= ff_cold ss_hot
package-sweep:
	$(PYTHON) design/package_sweep.py $(addprefix --corner ,$(PACKAGE_CORNER)) --core $(CORE)

package-kick:
	$(PYTHON) design/package_kick.py $(addprefix --corner ,$(PACKAGE_CORNER)) --core $(CORE)

# Short benches at the crossings of the specification's ranges, on the extracted core, outside CI
crossings: layout
	$(PYTHON) design/crossings.py

# Datasheet plots and figure table from the last whole sign-off run, outside CI
DATASHEET_RUN ?= build/signoff/dewal
DATASHEET_OPTIONS ?=
datasheet-plots:
	$(PYTHON) design/datasheet_plots.py $(DATASHEET_RUN) $(DATASHEET_OPTIONS)

clean:
	rm -rf build
