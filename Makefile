# Thelva: 19.2 GHz integer-N PLL on IHP SG13G2.
#   make loop   the whole transistor loop at typ; writes doc/plots/lock_typ.png
#   make test   the project's tests (pytest), then signoff run signoff/thelva.toml
#   make vco    the VCO bench at typ; writes doc/plots/vco_bands_typ.png
PYTHON ?= python3
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= typ
PYDEPS = numpy scipy control matplotlib pytest cocotb

.PHONY: deps loop vco test pytest signoff clean

deps: build/deps.stamp
build/deps.stamp:
	mkdir -p build
	$(PYTHON) -m pip install -q $(PYDEPS)
	touch $@

loop: deps
	rm -rf runs/loop_$(CORNER)
	mkdir -p runs doc/plots
	set -o pipefail; $(PYTHON) benches/run.py loop --corner $(CORNER) --dir runs/loop_$(CORNER) | tee runs/loop_$(CORNER).txt
	$(PYTHON) benches/plots.py lock runs/loop_$(CORNER) doc/plots/lock_$(CORNER).png

vco: deps
	rm -rf runs/vco_$(CORNER)
	mkdir -p runs doc/plots
	set -o pipefail; $(PYTHON) benches/run.py vco --corner $(CORNER) --dir runs/vco_$(CORNER) | tee runs/vco_$(CORNER).txt
	$(PYTHON) benches/plots.py bands runs/vco_$(CORNER) doc/plots/vco_bands_$(CORNER).png

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run signoff/thelva.toml

test: pytest signoff

clean:
	rm -rf runs build
