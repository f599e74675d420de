# Kakrel build and checks

include mk/logic.mk

SIGNOFF_CONFIG := signoff/kakrel.toml

.PHONY: all stimulus test signoff check chip plots clean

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

# datasheet plots from the last sign-off run
plots:
	python3 doc/plots.py
