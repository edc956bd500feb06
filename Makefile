# BUNTING-VREF

CONFIG := signoff/bunting_vref.toml
LAYOUT_CONFIG := signoff/bunting_vref_layout.toml
SIM := signoff sim $(CONFIG)
BLOCKS := vref_startup vref_igen vref_ctat vref_ptat vref_curv
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all run layout headroom-schematic test measure-tests script-tests diode-stack model-tb model-tb-tests signoff pending crossings wake startup-mismatch mismatch plots datasheet datasheet-check model clean

all: run

# draw the reference, then run it at typical on the extracted netlist: VREF, drift, supply current, wake.
# Every bench runs and prints its rows, met or missed (the open ones are in signoff/pending); the run
# fails only where a bench printed no row or a row it could not measure.
run: layout
	@mkdir -p build/run; status=0; \
	for b in vref drift iq wake; do \
	  $(SIM) $$b --corner tt --samples 0 --out build/run/$$b 2>&1 | tee build/run/$$b.log; \
	  grep -q '^row ' build/run/$$b.log || { echo "run: $$b printed no row"; status=1; }; \
	  ! grep -q '^row .*not measured' build/run/$$b.log || { echo "run: $$b could not measure a row"; status=1; }; \
	done; exit $$status

# draw every block, then the top, into build/layout
layout: build/layout/bunting_vref.gds

build/layout/bunting_vref.gds: layout/bunting_vref.tcl $(BLOCKS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/lib.tcl layout/gds.tcl
	mkdir -p build/layout
	cd build/layout && rm -f $*.mag $*.gds && CELL=$* $(MAGIC) ../../layout/gds.tcl > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	@! grep "Error" build/layout/$*.log
	test -s $@

# everything CI runs
test: measure-tests script-tests diode-stack model-tb-tests layout signoff datasheet-check headroom-schematic pending

measure-tests:
	bash tests/measure.sh

# the model's self-checking Icarus bench; MODEL_DIR and MODEL_TB_OUT let
# tests/model_tb.sh run it on a copy of the model. Fails if the compile or the
# run fails, or if the run stopped before printing its figures.
MODEL_DIR = model
MODEL_TB_OUT = build/model_tb

model-tb:
	@mkdir -p $(MODEL_TB_OUT)
	@iverilog -g2012 -I $(MODEL_DIR)/params -o $(MODEL_TB_OUT)/model_tb.vvp $(MODEL_DIR)/bunting_vref.sv model/tb/model_tb.sv
	@vvp -n $(MODEL_TB_OUT)/model_tb.vvp > $(MODEL_TB_OUT)/run.log 2>&1; status=$$?; cat $(MODEL_TB_OUT)/run.log; \
	  [ $$status -eq 0 ] || { echo "model-tb: vvp exit status $$status"; exit 1; }; \
	  grep -q '^checks = [0-9][0-9]*$$' $(MODEL_TB_OUT)/run.log && grep -q '^failures = [0-9][0-9]*$$' $(MODEL_TB_OUT)/run.log \
	    || { echo "model-tb: the bench stopped before its figures"; exit 1; }

# the model's parameter files, one a corner, into model/params: the `model` bench's
# fit on the extracted reference at each corner, MODEL_JOBS at a time. A fit counts once the
# bench has printed its figures and written the file; its row on the committed files may
# still miss, because those are the files being replaced.
MODEL_CORNERS := tt ss_cold ff_hot sf fs
MODEL_JOBS ?= 5

model: layout
	mkdir -p build/model model/params
	for c in $(MODEL_CORNERS); do echo $$c; done | \
	  xargs -P $(MODEL_JOBS) -n 1 sh -c 'rm -rf "build/model/$$0"; $(SIM) model --corner "$$0" -j 1 --out "build/model/$$0" > "build/model/$$0.log" 2>&1; \
	    grep -q "^model $$0: err_max_mv=" "build/model/$$0.log" && test -s "build/model/$$0/spec/model/$$0/bunting_vref_$$0.svh" \
	    && cp "build/model/$$0/spec/model/$$0/bunting_vref_$$0.svh" model/params/ && echo "fitted at $$0" \
	    || { tail -20 "build/model/$$0.log"; echo "model: fit at $$0 failed"; exit 1; }'

# planted bugs in a copy of the model that the bench must catch
model-tb-tests:
	bash tests/model_tb.sh

# the record scripts' own statistics
script-tests:
	python3 -m unittest discover -s tests/py -v

# the specification's rule that no branch stacks two diode-connected devices, on every block and the top
diode-stack:
	python3 scripts/diode_stack.py $(BLOCKS:%=design/%.spice) design/bunting_vref.spice

# each configuration's whole run, then the time that each of its benches took, a failed run too
signoff:
	status=0; signoff run $(LAYOUT_CONFIG) || status=$$?; \
	  python3 scripts/bench_times.py build/signoff/bunting_vref_layout || status=1; exit $$status
	status=0; signoff run $(CONFIG) || status=$$?; \
	  python3 scripts/bench_times.py build/signoff/bunting_vref || status=1; exit $$status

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

# the wake benches at five corners on the extracted reference, the long cases too, into doc/wake.md (outside CI)
WAKE_JOBS ?= 4
wake: layout
	python3 scripts/wake.py $(WAKE_JOBS)

# the start-up held 400 us in STARTUP_SAMPLES mismatch samples at fs, 1.95 V, -40 C on the extracted reference,
# into doc/startup-mismatch.md (outside CI); fails if a run printed no row
STARTUP_SAMPLES ?= 5
startup-mismatch: layout
	mkdir -p build
	signoff sim benches/startup_mismatch.toml startup_long --corner fs --at vdd=1.95 --at temp=-40 \
	  --samples $(STARTUP_SAMPLES) -j $(STARTUP_SAMPLES) --out build/startup-mismatch > build/startup-mismatch.log 2>&1; \
	  grep -q '^row startup_mismatch' build/startup-mismatch.log || { tail -20 build/startup-mismatch.log; exit 1; }
	{ echo '# Start-up under mismatch'; echo; \
	  echo 'Generated by `make startup-mismatch` (STARTUP_SAMPLES=$(STARTUP_SAMPLES)); do not edit. The `startup_long` bench on the netlist extracted from the drawn reference, at fs, 1.95 V and -40 C, in fixed-seed mismatch samples 1 to $(STARTUP_SAMPLES): a 10 us supply ramp, then 400 us held. `t_settle_us` is the time until VREF stays within 1% of its final value, `late_kick_v` the highest kick gate drive and `late_vref_max_mv` the highest VREF after 40 us.'; \
	  echo; echo '```'; grep '^row \|^startup_long ' build/startup-mismatch.log; \
	  for d in build/startup-mismatch/spec/startup_long/*/; do echo "$$(basename $$d): $$(grep -h '^late_kick_v\|^late_vref_max_mv\|^t_settle_us' $$d/run.log | tr '\n' ' ')"; done | sort -t_ -k7 -n; \
	  echo '```'; } > doc/startup-mismatch.md

# 300 samples of vref and 100 of drift at tt on the extracted reference, recorded in doc/error-budget.md (outside CI)
mismatch: layout
	python3 scripts/mismatch.py

# datasheet curves at every corner, into doc/*.png; installs matplotlib into a local environment.
# Each bench runs at each corner on one core, PLOT_JOBS at a time (at most 4), on the extracted
# netlist of the drawn reference (the configuration's layout keys, after make layout).
PLOT_CORNERS := tt ss_cold ff_hot sf fs
PLOT_BENCHES := drift psrr startup noise
PLOT_JOBS ?= 4
PLOTS := build/plots
PLOT_PY := build/plotenv/bin/python
# each corner's own temperature names its start-up run folder (the bench runs at -40, 27 and 125 C)
START_TEMP_tt := 27
START_TEMP_ss_cold := -40
START_TEMP_ff_hot := 125
START_TEMP_sf := 27
START_TEMP_fs := 27

plots: layout
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib
	mkdir -p $(PLOTS)
	for b in $(PLOT_BENCHES); do for c in $(PLOT_CORNERS); do echo $$b $$c; done; done | \
	  xargs -P $(PLOT_JOBS) -n 2 sh -c '$(SIM) "$$0" --corner "$$1" -j 1 --out "$(PLOTS)/$$0-$$1" > "$(PLOTS)/$$0-$$1.log" 2>&1 \
	    && echo "ran $$0 at $$1" || { tail -20 "$(PLOTS)/$$0-$$1.log"; echo "plots: $$0 at $$1 failed"; exit 1; }'
	$(PLOT_PY) scripts/plot_vref_temp.py --netlist extracted doc/vref_temp.png \
	  $(foreach c,$(PLOT_CORNERS),--on $(c)=$(PLOTS)/drift-$(c)/spec/drift/$(c)/drift_on.dat --off $(c)=$(PLOTS)/drift-$(c)/spec/drift/$(c)/drift_off.dat)
	$(PLOT_PY) scripts/plot_psrr.py --netlist extracted --model-dir model/params doc/psrr.png \
	  $(foreach c,$(PLOT_CORNERS),$(c)=$(PLOTS)/psrr-$(c)/spec/psrr/$(c)/psrr.dat)
	$(PLOT_PY) scripts/plot_startup.py --netlist extracted doc/startup.png \
	  $(foreach c,$(PLOT_CORNERS),$(c)=$(PLOTS)/startup-$(c)/spec/startup/$(c)_temp_$(START_TEMP_$(c))/startup_ramp.dat)
	$(PLOT_PY) scripts/plot_noise.py --netlist extracted doc/noise.png \
	  $(foreach c,$(PLOT_CORNERS),$(c)=$(PLOTS)/noise-$(c)/spec/noise/$(c)/noise.dat)
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/bunting_vref.gds doc/layout.png

# the datasheet's tables, into doc/datasheet.md, from the files of the last signoff run (make signoff)
DATASHEET ?= doc/datasheet.md
datasheet:
	python3 scripts/datasheet.py --values build/signoff/bunting_vref/spec/values.csv --config $(CONFIG) \
	  --layout-values build/signoff/bunting_vref_layout/spec/values.csv --layout-config $(LAYOUT_CONFIG) \
	  --pending signoff/pending --params-dir model/params --out $(DATASHEET)

# the committed datasheet's tables are those of this run: regenerate them into a copy and compare
datasheet-check:
	mkdir -p build
	cp doc/datasheet.md build/datasheet-check.md
	$(MAKE) -s datasheet DATASHEET=build/datasheet-check.md
	diff -u doc/datasheet.md build/datasheet-check.md

clean:
	rm -rf build spec
