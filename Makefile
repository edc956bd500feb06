# BUNTING-VREF

CONFIG := signoff/bunting_vref.toml
SIM := signoff sim $(CONFIG)

.PHONY: all run test measure-tests signoff pending plots clean

all: run

# run the reference at typical
run:
	$(SIM) vref --corner tt
	$(SIM) drift --corner tt
	$(SIM) iq --corner tt

# everything CI runs
test: measure-tests signoff pending

measure-tests:
	bash tests/measure.sh

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# datasheet curves; installs matplotlib into a local environment
plots:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib
	$(SIM) drift --corner tt
	build/plotenv/bin/python scripts/plot_drift.py build/signoff/bunting_vref.sim.drift/spec/drift/tt doc/drift_tt.png

clean:
	rm -rf build spec
