# Kakrel build and checks

include mk/logic.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk

SIGNOFF_CONFIG := signoff/kakrel.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all stimulus test signoff check chip plots datasheet crossings clean

all: logic layout stimulus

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

# datasheet plots from the last sign-off run, and the drawn cells
plots: layout-plots
	python3 doc/plots.py

# result tables of the datasheet from the last sign-off run
datasheet:
	python3 doc/datasheet.py
