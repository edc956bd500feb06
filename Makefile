# BUNTING-VREF

CONFIG := signoff/bunting_vref.toml
LAYOUT_CONFIG := signoff/bunting_vref_layout.toml
SIM := signoff sim $(CONFIG)
BLOCKS := vref_startup vref_igen vref_ctat vref_ptat vref_curv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all run layout headroom-schematic test measure-tests script-tests signoff pending crossings mismatch plots clean

all: run

# run the reference at typical
run:
	$(SIM) vref --corner tt
	$(SIM) drift --corner tt
	$(SIM) iq --corner tt

# draw every block, then the top, into build/layout
layout: build/layout/bunting_vref.gds

build/layout/bunting_vref.gds: layout/bunting_vref.tcl $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/gds.tcl
	mkdir -p build/layout
	cd build/layout && rm -f $*.mag $*.gds && CELL=$* $(MAGIC) ../../layout/gds.tcl > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	@! grep "Error" build/layout/$*.log
	test -s $@

# everything CI runs
test: measure-tests script-tests layout signoff headroom-schematic pending

measure-tests:
	bash tests/measure.sh

# the record scripts' own statistics
script-tests:
	python3 -m unittest discover -s tests/py -v

signoff:
	signoff run $(LAYOUT_CONFIG)
	signoff run $(CONFIG)

# stands in for the headroom row, whose VDSAT readings have device names only in the schematic
headroom-schematic:
	$(SIM) headroom --corner ss_cold --schematic --out build/headroom-schematic | tee build/headroom-schematic.log
	grep -q "^row headroom, met on the schematic" build/headroom-schematic.log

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
	$(MAKE) layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bunting_vref.gds doc/layout.png

clean:
	rm -rf build spec
