# eisberg-tiles: build, sign off and test the array blocks
PYTHON ?= python3
BUILD := build

.PHONY: all arrays check-files signoff test clean

all: arrays check-files

# Compile each array with its own tap pitch, then write the Magic views
arrays:
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 2 --mag 2x2
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 8 --mag 16x16

# Check the generated views and the test cases, but for the check's own failing inputs
check-files:
	$(PYTHON) -m eisberg.checks.files $(BUILD)/gds $(BUILD)/mag $(BUILD)/spice tests/cases --skip bad

signoff: all
	signoff run signoff/sram.toml

test:
	$(PYTHON) -m pytest -v -s tests

clean:
	rm -rf $(BUILD)
