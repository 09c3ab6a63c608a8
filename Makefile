# Thelva: 19.2 GHz integer-N PLL on IHP SG13G2.
#   make loop   the whole transistor loop at typ; writes doc/plots/lock_typ.png
#   make test   the project's tests (pytest), then signoff run signoff/thelva.toml
#   make vco    the VCO bench at typ; writes doc/plots/vco_bands_typ.png
#   make -j3 crossings   each block's shortest bench at the corner crossings, runs/crossings/
PYTHON ?= python3
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= typ
PYDEPS = numpy scipy control matplotlib pytest cocotb

.PHONY: deps loop vco crossings test pytest signoff clean FORCE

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

# CORNER CROSSINGS
# Every run is recorded with its exit status, so a block that fails at a crossing leaves its log
# and the other runs go on. The vco bench runs one ngspice at a time, so -jN bounds the total.
CROSSINGS = slow_cold fast_hot slow_bcs fast_wcs
CROSS_DECKS = rbuf ckdiv_fade nov dspd cmp_fit gm_sweep lpf divchain tspc bias
CROSS_DIR = runs/crossings
CROSS_RUNS = $(foreach x,$(CROSSINGS),$(foreach d,vco $(CROSS_DECKS),$(CROSS_DIR)/$(x)/$(d).txt))

crossings: deps $(CROSS_RUNS)
	@grep -H "^exit = " $(CROSS_RUNS)

$(CROSS_DIR)/%/vco.txt: FORCE | deps
	rm -rf $(CROSS_DIR)/$*/vco && mkdir -p $(CROSS_DIR)/$*
	THELVA_JOBS=1 $(PYTHON) benches/run.py vco --corner $* --dir $(CROSS_DIR)/$*/vco \
		> $@ 2> $(CROSS_DIR)/$*/vco.err; echo "exit = $$?" >> $@

$(CROSS_DIR)/%.txt: FORCE | deps
	rm -rf $(CROSS_DIR)/$* && mkdir -p $(dir $@)
	$(PYTHON) benches/run.py deck benches/$(notdir $*).sp --corner $(patsubst %/,%,$(dir $*)) \
		--dir $(CROSS_DIR)/$* > $@ 2> $(CROSS_DIR)/$*.err; echo "exit = $$?" >> $@

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	signoff run signoff/thelva.toml

test: pytest signoff

clean:
	rm -rf runs build
