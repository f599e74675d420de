# Kakrel build and checks

include mk/logic.mk
include mk/layout.mk

SIGNOFF_CONFIG := signoff/kakrel.toml

.PHONY: all stimulus test signoff check chip plots crossings clean

all: logic stimulus

# The PRBS7 light source is generated and committed, so only its freshness is checked.
stimulus:
	python3 benches/prbs7.py --check

test: all
	python3 -m pytest -q -p no:cacheprovider tests

signoff: all
	signoff run $(SIGNOFF_CONFIG)

check: test signoff

chip: all
	signoff sim $(SIGNOFF_CONFIG) chip --corner tt

clean:
	rm -rf build spec

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings: all
	python3 crossings/run.py

# datasheet plots from the last sign-off run
plots:
	python3 doc/plots.py
