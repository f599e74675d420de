# Model records, outside CI: each runs the model testbench at every corner into build/model,
# then writes its record to doc/, with its failures.

.PHONY: model-prbs model-yield

model-prbs: layout
	python3 model/prbs.py

model-yield: layout
	python3 model/trim_yield.py
