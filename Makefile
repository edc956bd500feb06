# BUNTING-VREF

CONFIG := signoff/bunting_vref.toml
SIM := signoff sim $(CONFIG)

.PHONY: all run test measure-tests script-tests signoff pending crossings mismatch plots clean

all: run

# run the reference at typical
run:
	$(SIM) vref --corner tt
	$(SIM) drift --corner tt
	$(SIM) iq --corner tt

# everything CI runs
test: measure-tests script-tests signoff pending

measure-tests:
	bash tests/measure.sh

# the record scripts' own statistics
script-tests:
	python3 -m unittest discover -s tests/py -v

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# each block's shortest bench at the crossings of the specification's ranges, into doc/crossings.md (outside CI)
crossings:
	python3 scripts/crossings.py

# 300 samples of vref and 100 of drift at tt, recorded in doc/error-budget.md (outside CI)
mismatch:
	python3 scripts/mismatch.py

# datasheet curves; installs matplotlib into a local environment
plots:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib
	$(SIM) drift --corner tt
	build/plotenv/bin/python scripts/plot_drift.py build/signoff/bunting_vref.sim.drift/spec/drift/tt doc/drift_tt.png

clean:
	rm -rf build spec
