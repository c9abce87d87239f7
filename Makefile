# eisberg-tiles: build, sign off and test the array blocks
PYTHON ?= python3
BUILD := build

.PHONY: all arrays check-files signoff test margins mc clean

# Name the commit that a generated document's figures come from
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo ' with local changes')
MC_SAMPLES := 1000

all: arrays check-files

# Compile each array with its own tap pitch, then write the Magic views
arrays:
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 2 --mag 2x2
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 16 --mag 16x16

# Check the generated views and the test cases, but for the check's own failing inputs
check-files:
	$(PYTHON) -m eisberg.checks.files $(BUILD)/gds $(BUILD)/mag $(BUILD)/spice tests/cases --skip bad

signoff: all
	signoff run signoff/sram.toml

test:
	$(PYTHON) -m pytest -v -s tests

# Write doc/margins-table.rst from the margin rows of a sign-off run of the spec checks
margins: all
	signoff run signoff/sram.toml --only spec
	$(PYTHON) -m eisberg.analysis.margins $(BUILD)/signoff/sram/spec/values.csv \
		--run "signoff run signoff/sram.toml --only spec on commit $(COMMIT)" --out doc/margins-table.rst

# Run the read bench over many fixed-seed mismatch samples and write their distribution
mc: all
	signoff sim signoff/sram.toml read --corner tt_27_1v80 --samples $(MC_SAMPLES)
	$(PYTHON) -m eisberg.analysis.distribution $(BUILD)/signoff/sram.sim.read/spec/values.csv read_snm_mc \
		--samples $(MC_SAMPLES) --title "Read static noise margin over mismatch" \
		--run "signoff sim signoff/sram.toml read --corner tt_27_1v80 --samples $(MC_SAMPLES) on commit $(COMMIT)" \
		--out doc/read-snm-mc.rst

clean:
	rm -rf $(BUILD)
