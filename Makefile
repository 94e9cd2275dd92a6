CONFIG := signoff/pohsib.toml
CORE_CONFIG := signoff/pohsib_core.toml
MACRO_CONFIG := signoff/pohsib_macro.toml
BENCHES := enable ramp line loopgain match supply ripple switch model
CORNERS := tt ss_cold ff_hot
PYTHON := python3

.PHONY: install table pytest signoff check clean $(addprefix bench-,$(BENCHES)) crossings crossing-runs \
	layout lef layout-png wiring residual results records datasheet

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# whole circuit at typical, one bench at a time, then one table
table: layout $(addprefix bench-,$(BENCHES))
	@mkdir -p build
	@$(PYTHON) -m pohsib.table $(BENCHES) | tee build/table_tt.md

$(addprefix bench-,$(BENCHES)): bench-%:
	@mkdir -p build/time
	@/usr/bin/time -f "%e %U" -o build/time/$*.txt signoff sim $(CONFIG) $* --corner tt > build/time/$*.log 2>&1 \
		|| { cat build/time/$*.log; exit 1; }
	@tail -n 1 build/time/$*.log

# whole circuit at the crossing corners, four runs at a time, then one table
CROSSING_CONFIG := crossings/pohsib_crossings.toml
CROSSING_CORNERS := ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := enable line match supply loopgain switch trim
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).rc))

crossings: layout
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@git describe --always --dirty > build/crossings/revision.txt
	@$(MAKE) --no-print-directory -j4 crossing-runs
	@$(PYTHON) -m pohsib.crossings --config $(CROSSING_CONFIG) --runs build/crossings \
		--corners $(CROSSING_CORNERS) --benches $(CROSSING_BENCHES) --output build/crossings/table.rst

crossing-runs: $(CROSSING_RUNS)

# a run that misses a row or fails still leaves its exit status, and the table judges it
$(CROSSING_RUNS): build/crossings/%.rc:
	@mkdir -p $(@D)
	@signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --samples 0 \
		--out build/crossings/$* > build/crossings/$*.log 2>&1; echo $$? > $@
	@echo "$* exit $$(cat $@)"

# drawn core; a PCell that fails only prints its traceback, so the log is searched as well
# the kit's PCell library writes a fixed file name in the temporary folder, so every
# project copy (such as a fault's) keeps its own to avoid a clash between parallel runs
KLAYOUT := TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build/layout/tmp
	@$(KLAYOUT) -r layout/pohsib_core.py > build/layout/pohsib_core.log 2>&1 \
		|| { cat build/layout/pohsib_core.log; exit 1; }
	@! grep -q -e "ERROR" -e "Traceback" build/layout/pohsib_core.log || { cat build/layout/pohsib_core.log; exit 1; }
	@tail -n 1 build/layout/pohsib_core.log
	@$(KLAYOUT) -r layout/pohsib.py > build/layout/pohsib.log 2>&1 || { cat build/layout/pohsib.log; exit 1; }
	@! grep -q -e "ERROR" -e "Traceback" build/layout/pohsib.log || { cat build/layout/pohsib.log; exit 1; }
	@tail -n 1 build/layout/pohsib.log

# LEF abstract of the macro from its GDS
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

lef: layout
	@mkdir -p build/lef
	@rm -f build/lef/pohsib.lef
	@$(MAGIC) layout/lef.tcl > build/lef/magic.log 2>&1 || { cat build/lef/magic.log; exit 1; }
	@test -s build/lef/pohsib.lef || { cat build/lef/magic.log; exit 1; }
	@echo "build/lef/pohsib.lef: $$(grep -c '^  PIN ' build/lef/pohsib.lef) pins"

layout-png: layout
	@mkdir -p doc build/layout/tmp
	@$(KLAYOUT) -r layout/pohsib_png.py

# extracted wiring of the heavy lines against their budgets, and what the macro adds to them
wiring: layout
	@signoff extract $(CORE_CONFIG) > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@signoff extract $(MACRO_CONFIG) >> build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }
	@$(PYTHON) -m pohsib.wiring build/extracted/pohsib_core.spice build/extracted/pohsib.spice | tee build/layout/wiring.md

# start-up residual, a device current, so the schematic is simulated
residual:
	@mkdir -p build/residual
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) residual --corner $$corner --schematic > build/residual/$$corner.log 2>&1 \
			|| { cat build/residual/$$corner.log; exit 1; }; \
		grep "^residual $$corner:" build/residual/$$corner.log || exit 1; \
	done

# every row at three corners, on the schematic and on the extracted macro, the switch bench
# for the datasheet, and the compliance bench, which holds no row, at the two extremes
ROW_BENCHES := enable ramp line loopgain match supply ripple model switch trim
COMPLIANCE_CORNERS := ss_cold ff_hot

results: layout
	@rm -rf build/results
	@mkdir -p build/results
	@git describe --always --dirty > build/results/revision.txt
	@for netlist in schematic extracted; do \
		signoff sim $(CONFIG) $(ROW_BENCHES) --out build/results/$$netlist $$([ $$netlist = schematic ] && echo --schematic) \
			> build/results/$$netlist.log 2>&1; \
		test -s build/results/$$netlist/spec/values.csv || { tail -n 20 build/results/$$netlist.log; exit 1; }; \
	done
	@for corner in $(COMPLIANCE_CORNERS); do \
		signoff sim $(CONFIG) compliance --corner $$corner --out build/results/compliance \
			> build/results/compliance_$$corner.log 2>&1 || { tail -n 20 build/results/compliance_$$corner.log; exit 1; }; \
		mkdir -p build/results/extracted/spec/compliance; \
		cp -r build/results/compliance/spec/compliance/$$corner build/results/extracted/spec/compliance/; \
	done
	@$(PYTHON) -m pohsib.results $(CONFIG) build/results/schematic/spec/values.csv build/results/extracted/spec/values.csv \
		| tee build/results/table.md

# the model over the whole operating area, untrimmed and trimmed, and the charge of a
# duty-cycled output, from the model, trim and enable runs on the extracted macro at three corners;
# the trim bench's mismatch samples are left to make results
records: layout
	@rm -rf build/records
	@mkdir -p build/records/enable build/records/trim
	@git describe --always --dirty > build/records/revision.txt
	@for corner in $(CORNERS); do \
		for bench in model enable trim; do \
			out=build/records/$$([ $$bench = model ] && echo $$corner || echo $$bench/$$corner); \
			signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 --out $$out > $$out.log 2>&1 \
				|| { tail -n 20 $$out.log; exit 1; }; \
		done; \
	done
	@$(PYTHON) -m pohsib.records --records build/records --output doc

# datasheet from the results run and the model records
datasheet:
	@$(PYTHON) -m pohsib.datasheet --results build/results --records build/records --output doc

# the view tests read the LEF
pytest: lef
	$(PYTHON) -m pytest -q tests

# the drawn core and the macro first, since the whole circuit simulates the macro's extraction
signoff: layout lef
	signoff run $(CORE_CONFIG)
	signoff run $(MACRO_CONFIG)
	signoff run $(CONFIG)

check: pytest signoff

clean:
	rm -rf build .pytest_cache
