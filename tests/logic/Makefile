# make            the cocotb bench around the model (prints a line per case and failures = N)
# make reset      the Icarus reset test
# make corner FIT=fit.json   one cold start and 64 wakes after 100 us of standby at that fit
ROOT := $(abspath ../..)
RUN ?= $(ROOT)/runs/logic
GM_BITS ?= 6

SIM ?= icarus
TOPLEVEL_LANG = verilog
VERILOG_SOURCES = $(sort $(wildcard $(ROOT)/rtl/*.sv))
COCOTB_TOPLEVEL = thelva_logic
COCOTB_TEST_MODULES = logic_bench
COMPILE_ARGS += -Pthelva_logic.GM_BITS=$(GM_BITS)
SIM_BUILD = $(RUN)/sim_build
COCOTB_RESULTS_FILE = $(RUN)/results.xml
export PYTHONPATH := $(ROOT):$(CURDIR):$(PYTHONPATH)

include $(shell cocotb-config --makefiles)/Makefile.sim

.PHONY: reset
reset: | $(SIM_BUILD)
	iverilog -g2012 -s reset_tb -o $(SIM_BUILD)/reset_tb.vvp reset_tb.sv $(VERILOG_SOURCES)
	vvp -n $(SIM_BUILD)/reset_tb.vvp

.PHONY: corner
corner:
	@test -n "$(FIT)" || (echo "make corner FIT=path/to/fit.json (absolute or from the repository)" >&2; exit 2)
	@$(MAKE) -s sim COCOTB_TEST_MODULES=corner_bench FIT="$(FIT)" RUN="$(RUN)"
