# Kakrel build and checks

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

SIGNOFF_CONFIG := signoff/kakrel.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup stimulus test signoff check chip plots datasheet crossings records clean

all: setup logic layout merged stimulus

# Python packages of the scripts and tests, and the Debian tools that the flow
# and the planted faults call, installed once for each change of requirements.txt
SETUP_STAMP := build/setup.stamp
setup: $(SETUP_STAMP)

$(SETUP_STAMP): requirements.txt
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	@if ! command -v patch > /dev/null || [ ! -x /usr/bin/time ] || ! /usr/bin/python3 -c "import yaml" 2> /dev/null; then \
		command -v apt-get > /dev/null || { echo "setup: install patch, time and python3-yaml" >&2; exit 1; }; \
		DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
		DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch time python3-yaml > /dev/null; \
	fi
	@mkdir -p $(dir $@)
	touch $@

# The PRBS7 light source is generated and committed, so only its freshness is checked.
stimulus:
	python3 benches/prbs7.py --check

test: all
	python3 -m pytest -q -p no:cacheprovider tests

# every configuration, so that one verdict does not hide another
signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

chip: all
	signoff sim $(SIGNOFF_CONFIG) chip --corner tt

clean:
	rm -rf build spec

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings: all
	python3 crossings/run.py

# overload, supply ripple during data and bench shunt spread, outside CI
records: all
	python3 records/records.py

# datasheet plots from the last sign-off run, and the drawn cells
plots: layout-plots
	python3 doc/plots.py

# result tables of the datasheet from the last sign-off run
datasheet:
	python3 doc/datasheet.py
