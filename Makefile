CONFIG := signoff/pohsib.toml
BENCHES := enable ramp line loopgain match supply ripple switch
PYTHON := python3

.PHONY: install table pytest signoff check clean $(addprefix bench-,$(BENCHES)) crossings crossing-runs

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# whole circuit at typical, one bench at a time, then one table
table: $(addprefix bench-,$(BENCHES))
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
CROSSING_BENCHES := enable line match supply loopgain
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).rc))

crossings:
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

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: pytest signoff

clean:
	rm -rf build .pytest_cache
