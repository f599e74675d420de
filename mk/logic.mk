# Calibration logic as a d_cosim library for ngspice

LOGIC_MAKEFILE := $(abspath $(lastword $(MAKEFILE_LIST)))
LOGIC_ROOT := $(abspath $(dir $(LOGIC_MAKEFILE))/..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic
LOGIC_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal.sv $(LOGIC_ROOT)/rtl/sar_cal_select.sv $(LOGIC_ROOT)/rtl/sar_cal_cosim.sv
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

# Logic benches: sar_cal around a receiver model in Verilator, and the reset test in Icarus
LOGIC_BENCH := $(LOGIC_BUILD)/bench/sar_cal_bench
LOGIC_BENCH_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal.sv $(LOGIC_ROOT)/rtl/sar_cal_select.sv $(LOGIC_ROOT)/verif/sar_cal_bench.cpp
LOGIC_RESET := $(LOGIC_BUILD)/reset/sar_cal_reset.vvp
LOGIC_RESET_SOURCES := $(LOGIC_ROOT)/rtl/sar_cal.sv $(LOGIC_ROOT)/rtl/sar_cal_select.sv $(LOGIC_ROOT)/verif/sar_cal_reset_tb.sv

.PHONY: logic-bench
logic-bench: $(LOGIC_BENCH) $(LOGIC_RESET)
	$(LOGIC_BENCH)
	vvp -n $(LOGIC_RESET)

# Lint stays with the library above. Here the default warnings only, so that a
# planted fault that leaves a signal unused still builds and fails its checks.
$(LOGIC_BENCH): $(LOGIC_BENCH_SOURCES) $(LOGIC_MAKEFILE)
	rm -rf $(LOGIC_BUILD)/bench
	mkdir -p $(LOGIC_BUILD)/bench
	verilator --cc --exe --build -j 2 --x-assign unique --x-initial unique \
		--top-module sar_cal --Mdir $(LOGIC_BUILD)/bench -o sar_cal_bench \
		$(LOGIC_BENCH_SOURCES) > $(LOGIC_BUILD)/bench.log 2>&1 \
		|| { cat $(LOGIC_BUILD)/bench.log >&2; exit 1; }

$(LOGIC_RESET): $(LOGIC_RESET_SOURCES) $(LOGIC_MAKEFILE)
	mkdir -p $(LOGIC_BUILD)/reset
	iverilog -g2012 -Wall -Wno-timescale -s sar_cal_reset_tb -o $@ $(LOGIC_RESET_SOURCES)
