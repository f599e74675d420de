# Calibration logic as a d_cosim library for ngspice

LOGIC_MAKEFILE := $(abspath $(lastword $(MAKEFILE_LIST)))
LOGIC_ROOT := $(abspath $(dir $(LOGIC_MAKEFILE))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal.sv $(LOGIC_ROOT)/rtl/sar_cal_cosim.sv
LOGIC_LIBRARY := $(LOGIC_BUILD)/sar_cal.so

.PHONY: logic
logic: $(LOGIC_LIBRARY)

# vlnggen exits with 0 even when Verilator fails, and it names the library
# after a .v argument only (here it writes ".so"). We lint first so that errors
# stop make, build in an empty folder and take the one library found there.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) $(LOGIC_MAKEFILE)
	verilator --lint-only -Wall --top-module sar_cal_cosim $(LOGIC_SOURCES)
	rm -rf $(LOGIC_BUILD)/vlnggen
	mkdir -p $(LOGIC_BUILD)/vlnggen
	cd $(LOGIC_BUILD)/vlnggen && ngspice vlnggen -- --x-initial-edge --top-module sar_cal_cosim $(LOGIC_SOURCES) > vlnggen.log 2>&1
	set -- $$(find $(LOGIC_BUILD)/vlnggen -maxdepth 1 -name '*.so'); \
	if [ $$# -ne 1 ]; then cat $(LOGIC_BUILD)/vlnggen/vlnggen.log; echo "vlnggen built no library" >&2; exit 1; fi; \
	cp "$$1" $@.tmp && mv $@.tmp $@
