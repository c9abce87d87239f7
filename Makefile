# eisberg-tiles: build, sign off and test the array blocks
BUILD := build

# Run every Python step, signoff's bench scripts among them, from the project's environment
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all cell-choice cell-choice-runs cell-choice-doc crossings crossings-runs crossings-doc arrays tiles dacs views committed-views pin-table lib lib-runs lib-files lib-check signoff-views decks pictures ring-table wakeup-compare leakage-compare vpw-currents dac-table pattern-compare cells check-files check-grid check-layout check-dummies check-taps check-dnwell check-rings signoff test datasheet margins mc cell-leakage leakage factors clean

# Name the commit that a generated document's figures come from, and any local change to the design
COMMIT = $(shell $(PYTHON) -m eisberg.reports.runs)
MC_SAMPLES := 1000

BLOCKS := sram_2x2 sram_8x8 sram_16x16 sram_32x8
STRINGS := res_string_5b
TILES := $(STRINGS) pair_nfet mirror_nfet mirror_pfet decap_mim diode_pnp
DACS := dac_5b

all: arrays tiles dacs views decks check-files check-grid check-layout check-dummies check-taps check-dnwell check-rings

# Compile each array with its own tap pitch, then write the Magic views
arrays:
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 2 --mag --labels 2x2
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 16 --mag --labels 16x16
	$(PYTHON) -m eisberg.cli --out $(BUILD) --mag --labels 8x8 32x8

# Draw the DAC's resistor string and the analog tiles at their default sizes
tiles:
	$(PYTHON) -m eisberg.compile.strings --out $(BUILD) --mag --bits 5
	$(foreach tile,pair_nfet mirror_nfet mirror_pfet decap_mim diode_pnp,$(PYTHON) -m eisberg.compile.tiles --out $(BUILD) --mag $(tile) &&) true

# Compile the bias DAC around its string
dacs:
	$(PYTHON) -m eisberg.compile.dac --out $(BUILD) --mag --bits 5

# Write each block's and tile's LEF, and the Verilog of the arrays and the DAC, from the placement model
VIEW_CELLS := $(BLOCKS) $(DACS) $(TILES)
views: arrays tiles dacs
	$(PYTHON) -m eisberg.views.build --out $(BUILD) $(VIEW_CELLS)

# Copy the views that make writes to views/, where they are committed
committed-views: views
	mkdir -p views/lef views/verilog
	cp $(foreach cell,$(VIEW_CELLS),$(BUILD)/lef/$(cell).lef) views/lef/
	cp $(foreach cell,$(BLOCKS) $(DACS),$(BUILD)/verilog/$(cell).v) views/verilog/

# Write each macro's pin table in doc/pin-table.rst from the committed LEF files
pin-table:
	$(PYTHON) -m eisberg.views.pins --out doc/pin-table.rst $(foreach cell,$(VIEW_CELLS),views/lef/$(cell).lef)

# Write the leakage and wake-up decks, which hold the built sram_16x16 and dac_5b, the pattern deck,
# and the short pattern decks of sram_8x8 and sram_32x8 that stand in for their logic in signoff/views.toml,
# which signoff reads from build/benches
decks: arrays dacs
	$(PYTHON) -m eisberg.benches.leakage_dac deck --out $(BUILD)/benches/leakage.sp
	$(PYTHON) -m eisberg.benches.wakeup deck --out $(BUILD)/benches/wakeup.sp
	$(PYTHON) -m eisberg.benches.pattern deck --out $(BUILD)/benches/pattern.sp
	$(foreach array,sram_8x8 sram_32x8,$(PYTHON) -m eisberg.benches.pattern deck --array $(array) --short \
		--out $(BUILD)/benches/pattern_$(subst sram_,,$(array)).sp &&) true

# Draw the DAC's layout for doc/dac.rst
pictures: dacs
	$(PYTHON) -m eisberg.reports.picture $(BUILD)/gds dac_5b --out doc/dac-5b.png

# Write the bitcell's netlist for each kind of boundary
cells:
	$(PYTHON) -c "from eisberg import netlist; from eisberg.primitives.bitcell import BOUNDARIES, bitcell; \
		[netlist.write(bitcell(boundary=boundary)[0], '$(BUILD)/cells') for boundary in BOUNDARIES]"

# Check the generated views and the file check's passing cases
check-files: arrays tiles dacs
	$(PYTHON) -m eisberg.checks.files $(BUILD)/gds $(BUILD)/mag $(BUILD)/spice tests/cases/files

# Check that every block and tile lies on the kit's grid
check-grid: arrays tiles dacs
	$(PYTHON) -m eisberg.checks.grid $(BUILD)/gds $(BLOCKS) $(TILES) $(DACS)

# Check that each block's and tile's GDS equals what Magic writes back from its views
check-layout: arrays tiles dacs
	$(PYTHON) -m eisberg.checks.same_layout --gds $(BUILD)/gds --mag $(BUILD)/mag --out $(BUILD)/same-layout \
		$(BLOCKS) $(TILES) $(DACS)

# Check that no run of rows exceeds its compiled pitch and every diffusion lies near a tap
check-taps: arrays
	$(PYTHON) -m eisberg.checks.taps $(BUILD)/gds --records $(BUILD)/records $(BLOCKS)

# Check that every nfet of the arrays and every thick-oxide nfet of the DACs lies in dnwell, closed by its n-well ring
# Both run, so that a fault in the arrays does not hide one in the DACs
check-dnwell: arrays dacs
	$(PYTHON) -m eisberg.checks.dnwell $(BUILD)/gds $(BLOCKS); arrays=$$?; \
	$(PYTHON) -m eisberg.checks.dnwell $(BUILD)/gds --thick-only $(DACS) && test $$arrays -eq 0

# Check that every row of the string ends in a dummy at both sides, alone and in the DACs
check-dummies: tiles dacs
	$(PYTHON) -m eisberg.checks.dummies $(BUILD)/gds $(STRINGS) $(DACS)

# Check that every guarded tile's ring is one closed loop, and give its li resistance
RINGS := $(STRINGS) pair_nfet mirror_nfet mirror_pfet diode_pnp
check-rings: tiles
	$(PYTHON) -m eisberg.checks.rings $(BUILD)/gds $(RINGS)

# Write the ring table of doc/tiles.rst from the same check
ring-table: tiles
	$(PYTHON) -m eisberg.reports.ring_table $(BUILD)/gds $(RINGS) --run "make ring-table on commit $(COMMIT)" \
		--out doc/ring-table.rst

# Sign off the arrays and the tiles, each run's commit written beside it, since signoff's report names none
signoff: all
	mkdir -p $(BUILD)/signoff
	echo "$(COMMIT)" > $(BUILD)/signoff/sram.commit
	signoff run signoff/sram.toml
	echo "$(COMMIT)" > $(BUILD)/signoff/tiles.commit
	signoff run signoff/tiles.toml

test:
	$(PYTHON) -m pytest -v -s tests

# Compare the wake-up bench of the sign-off run that make signoff leaves with its second simulation
wakeup-compare:
	$(PYTHON) -m eisberg.reports.wakeup_compare $(BUILD)/signoff/sram/spec --out $(BUILD)/wakeup-compare

# Run the sweep bench on the cells of the sign-off's leakage runs at tt and at ff, 125 C, 1.98 V, a
# corner a job, and compare it with the sign-off's leakage deck
LEAKAGE_COMPARE_CORNERS = tt_27_1v80 ff_125_1v98
leakage-compare:
	$(MAKE) -j 2 --output-sync=target $(addprefix leakage-compare-,$(LEAKAGE_COMPARE_CORNERS))

leakage-compare-%:
	$(PYTHON) -m eisberg.reports.leakage_compare $(BUILD)/signoff/sram/spec --corner $* --out $(BUILD)/leakage-compare

# Characterise sram_8x8, sram_16x16, sram_32x8 and dac_5b at every corner on the netlists that signoff extract
# writes, outside CI, after make signoff on the same design, and write the committed libraries under
# views/liberty. Each array runs once a process from one of its corners with the others stepped inside the run,
# sram_16x16 once more at tt_125_1v62 alone to hold the stepping to, and the DAC once a corner, every run a
# make job with one ngspice thread. build/lib/seconds.csv takes each run's time.
LIB_JOBS := 6
LIB_ARRAYS = sram_8x8 sram_16x16 sram_32x8
LIB_PROCESSES = ss_m40_1v62 tt_27_1v80 ff_125_1v98
LIB_FRESH = tt_125_1v62
LIB_CORNERS := $(shell $(PYTHON) -c "import tomllib; print(' '.join(corner['name'] for corner in \
	tomllib.load(open('signoff/sram.limits.toml', 'rb'))['corner']))")
LIB_RUNS = $(foreach array,$(LIB_ARRAYS),$(foreach corner,$(LIB_PROCESSES),lib-run-lib_$(array)-$(corner))) \
	lib-run-lib_fresh-$(LIB_FRESH) $(foreach corner,$(LIB_CORNERS),lib-run-lib_dac-$(corner))
lib:
	$(PYTHON) -m eisberg.reports.liberty_commit ready
	signoff extract signoff/sram.toml $(LIB_ARRAYS) dac_5b
	rm -rf $(BUILD)/lib
	mkdir -p $(BUILD)/lib/runs
	$(MAKE) -j $(LIB_JOBS) --output-sync=target lib-runs
	$(MAKE) lib-files

lib-runs: $(LIB_RUNS)

lib-run-%:
	@echo "lib: $* started"
	@start=$$(date +%s); \
	signoff sim --out $(BUILD)/lib/runs/$* signoff/sweep.toml $(word 1,$(subst -, ,$*)) \
		--corner $(word 2,$(subst -, ,$*)) --samples 0 > $(BUILD)/lib/runs/$*.log 2>&1 \
		|| { tail -n 20 $(BUILD)/lib/runs/$*.log; exit 1; }; \
	echo "$*,$$(( $$(date +%s) - start ))" >> $(BUILD)/lib/seconds.csv; \
	echo "lib: $* took $$(( $$(date +%s) - start )) s"

# The libraries from the runs of make lib and the sign-off run of make signoff, whose files are first copied
# to build/lib/inputs, then the comparisons and the Liberty fault's patch
lib-files:
	$(PYTHON) -m eisberg.views.liberty collect --runs $(BUILD)/lib/runs --signoff $(BUILD)/signoff/sram \
		--extracted $(BUILD)/extracted --out $(BUILD)/lib/inputs
	$(PYTHON) -m eisberg.views.liberty write --inputs $(BUILD)/lib/inputs --out views/liberty --commit $(COMMIT)
	$(PYTHON) -m eisberg.reports.liberty_compare --lib views/liberty --inputs $(BUILD)/lib/inputs --fresh $(LIB_FRESH)
	$(PYTHON) -m eisberg.views.liberty fault

# Check the committed libraries against this design and against the sign-off run of make signoff: their commit,
# then the figures that signoff does not simulate again, held to a hand sum or the sign-off run's leakage deck
lib-check:
	signoff extract signoff/sram.toml $(LIB_ARRAYS) dac_5b
	$(PYTHON) -m eisberg.reports.liberty_commit fresh
	$(PYTHON) -m eisberg.views.liberty collect --signoff $(BUILD)/signoff/sram --extracted $(BUILD)/extracted \
		--out $(BUILD)/lib/inputs
	$(PYTHON) -m eisberg.reports.liberty_compare --lib views/liberty --inputs $(BUILD)/lib/inputs

# Sign off the committed Liberty libraries
signoff-views: lib-check
	signoff run signoff/views.toml

# Write doc/datasheet.rst and its plots from the sign-off run of make signoff and the tables of make
# leakage and make mc, which must all be runs of the checked-out design
datasheet:
	$(PYTHON) -m eisberg.reports.datasheet --signoff $(BUILD)/signoff/sram --out doc/datasheet.rst

# Write doc/margins-table.rst from the margin rows of a sign-off run of the spec checks
margins: all
	signoff run signoff/sram.toml --only spec
	$(PYTHON) -m eisberg.reports.margins $(BUILD)/signoff/sram/spec/values.csv \
		--run "signoff run signoff/sram.toml --only spec on commit $(COMMIT)" --out doc/margins-table.rst

# Run the read bench over many fixed-seed mismatch samples at tt and at the corner of least nominal
# read SNM, and the string's and the DAC's linearity over as many, then write their distributions
MC_WORST_SAMPLES := 200
READ_MC = signoff sim signoff/sram.toml read --corner tt_27_1v80 --samples $(MC_SAMPLES)
READ_WORST_MC = signoff sim --out $(BUILD)/signoff/sram.sim.read-worst signoff/sram.toml read --corner $$corner \
	--samples $(MC_WORST_SAMPLES)
STRING_MC = signoff sim signoff/tiles.toml string --corner tt_27_1v80 --samples $(MC_SAMPLES)
DAC_MC = signoff sim --out $(BUILD)/signoff/sram.sim.dac-mc signoff/sram.toml dac --corner tt_27_1v80 --samples $(MC_SAMPLES)
mc: all
	$(READ_MC)
	signoff sim --out $(BUILD)/signoff/sram.sim.read-nominal signoff/sram.toml read --corner $(ALL_CORNERS) --samples 0
	corner=$$($(PYTHON) -m eisberg.reports.worst_corner $(BUILD)/signoff/sram.sim.read-nominal/spec/values.csv read_snm \
		--limits signoff/sram.limits.toml) && $(READ_WORST_MC) && \
	$(PYTHON) -m eisberg.reports.distribution read_snm_mc --limits signoff/sram.limits.toml \
		--title "Read static noise margin over mismatch" \
		--input $(BUILD)/signoff/sram.sim.read/spec/values.csv $(MC_SAMPLES) "$(READ_MC) on commit $(COMMIT)" \
		--input $(BUILD)/signoff/sram.sim.read-worst/spec/values.csv $(MC_WORST_SAMPLES) \
			"$(READ_WORST_MC) on commit $(COMMIT)" \
		--out doc/read-snm-mc.rst
	$(STRING_MC)
	$(foreach figure,inl dnl,$(PYTHON) -m eisberg.reports.distribution string_$(figure)_mc \
		--limits signoff/tiles.toml --worst greatest \
		--title "String $(shell echo $(figure) | tr a-z A-Z) over mismatch" \
		--input $(BUILD)/signoff/tiles.sim.string/spec/values.csv $(MC_SAMPLES) "$(STRING_MC) on commit $(COMMIT)" \
		--out doc/string-$(figure)-mc.rst &&) true
	$(DAC_MC)
	$(foreach figure,inl dnl,$(PYTHON) -m eisberg.reports.distribution dac_$(figure)_mc \
		--limits signoff/sram.limits.toml --worst greatest \
		--title "DAC $(shell echo $(figure) | tr a-z A-Z) over mismatch" \
		--input $(BUILD)/signoff/sram.sim.dac-mc/spec/values.csv $(MC_SAMPLES) "$(DAC_MC) on commit $(COMMIT)" \
		--out doc/dac-$(figure)-mc.rst &&) true

# Run the pattern bench at tt on the extracted array and on its schematic, and compare their least
# read differentials
PATTERN_RUN = signoff sim signoff/sram.toml pattern --corner tt_27_1v80 --at vpw=0
pattern-compare: all
	$(PATTERN_RUN) --out $(BUILD)/signoff/sram.sim.pattern-extracted
	$(PATTERN_RUN) --out $(BUILD)/signoff/sram.sim.pattern-schematic --schematic
	$(PYTHON) -m eisberg.benches.pattern compare \
		$(BUILD)/signoff/sram.sim.pattern-extracted/spec/pattern/tt_27_1v80_vpw_0.0/post.log \
		$(BUILD)/signoff/sram.sim.pattern-schematic/spec/pattern/tt_27_1v80_vpw_0.0/post.log

# Run the DAC bench at every corner and write its table and its plot at ss, 125 C and 1.62 V
DAC_RUN = signoff sim --out $(BUILD)/signoff/sram.sim.dac signoff/sram.toml dac --samples 0
dac-table: all
	$(DAC_RUN)
	$(PYTHON) -m eisberg.reports.dac_table $(BUILD)/signoff/sram.sim.dac/spec --limits signoff/sram.limits.toml \
		--run "$(DAC_RUN) on commit $(COMMIT)" --out doc/dac-table.rst --plot doc/dac-ss125.png

# Run the standby leakage deck on each boundary variant and write its table
VARIANTS = sram_bitcell sram_bitcell_bl sram_bitcell_vss sram_bitcell_none
cell-leakage: cells
	$(PYTHON) -m eisberg.benches.cell_leakage --run-folder $(BUILD)/cell-leakage \
		$(foreach cell,$(VARIANTS),$(BUILD)/cells/$(cell).spice:$(cell)) \
		--run "make cell-leakage on commit $(COMMIT)" --out doc/cell-leakage-table.rst

# Sweep the leakage bench over the p-well bias at every corner, one ngspice run a corner
LEAKAGE_BIASES := 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8 -0.9 -1 -1.1 -1.2
ALL_CORNERS = $(shell $(PYTHON) -c "import tomllib; print(','.join(corner['name'] for corner in \
	tomllib.load(open('signoff/sram.limits.toml', 'rb'))['corner']))")
# signoff sim exits with 1 while a row is unmet, as the leakage rows are; the table then reads every run
leakage: all
	LEAKAGE_BIASES="$(LEAKAGE_BIASES)" signoff sim signoff/sweep.toml leakage --corner $(ALL_CORNERS) || test $$? -eq 1
	$(PYTHON) -m eisberg.reports.leakage_table $(BUILD)/signoff/sweep.sim.leakage/spec/leakage \
		--limits signoff/sram.limits.toml --biases "$(LEAKAGE_BIASES)" \
		--run "make leakage on commit $(COMMIT)" --out doc/leakage-table.rst --plots doc --pwell benches/pwell-load.csv

# Break the array's p-well current at -0.6 V into its nfets' body currents on the schematic, and write its table
CURRENTS_RUN = signoff sim signoff/sweep.toml currents --corner tt_27_1v80,ff_125_1v98 --schematic
vpw-currents: all
	$(CURRENTS_RUN) || test $$? -eq 1
	$(PYTHON) -m eisberg.benches.vpw_currents table $(BUILD)/signoff/sweep.sim.currents/spec \
		--run "$(CURRENTS_RUN) on commit $(COMMIT)" --out doc/vpw-currents-table.rst

# Build and run sram_16x16 at each NMOS width factor, and pick the least that meets the leakage target
factors: all
	$(PYTHON) -m eisberg.reports.factors --jobs 2 --run "make factors on commit $(COMMIT)" --out doc/factor-table.rst

# Compare the small cell of the leakage study's attempt 2 with the kept cell, outside CI. Build sram_2x2 and
# sram_16x16 with attempt 2's sizes, sign them off with drc and lvs, sweep both arrays over the p-well bias at
# every corner, load the DAC bench with each array's p-well table, and run the margin benches of both sram_2x2.
# signoff sim exits with 1 while a row is unmet; the document then reads every run.
SMALL_SIZES := --pd 0.64/0.15 --ax 0.42/0.15 --pu 0.42/0.35
SMALL_TAG := _640_150_420_150_420_350
CHOICE_JOBS := 6
CHOICE_SIM = signoff sim -j $(CHOICE_JOBS) --corner $(ALL_CORNERS) --samples 0
CHOICE_RUN = make cell-choice-runs on commit $(COMMIT)
cell-choice: cell-choice-runs
	$(MAKE) cell-choice-doc

cell-choice-runs: all
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 2 --mag --labels $(SMALL_SIZES) 2x2
	$(PYTHON) -m eisberg.cli --out $(BUILD) --pitch 16 --mag --labels $(SMALL_SIZES) 16x16
	rm -rf $(BUILD)/choice
	mkdir -p $(BUILD)/choice/decks
	echo "$(COMMIT)" > $(BUILD)/choice/commit
	$(foreach bench,hold read write,sed 's/ sram_2x2$$/ sram_2x2$(SMALL_TAG)/' benches/$(bench).sp > $(BUILD)/choice/decks/$(bench).sp &&) true
	signoff run signoff/choice.toml --only drc,lvs
	LEAKAGE_BIASES="$(LEAKAGE_BIASES)" $(CHOICE_SIM) --out $(BUILD)/choice/sweep signoff/choice.toml sweep sweep_kept
	$(foreach cell,small kept,$(PYTHON) -m eisberg.reports.leakage_table \
		$(BUILD)/choice/sweep/spec/$(if $(filter small,$(cell)),sweep,sweep_kept) --limits signoff/sram.limits.toml \
		--biases "$(LEAKAGE_BIASES)" --run "$(CHOICE_RUN)" --out $(BUILD)/choice/$(cell)-leakage.rst \
		--plots $(BUILD)/choice/plots-$(cell) --pwell $(BUILD)/choice/$(cell)-pwell-load.csv &&) true
	$(CHOICE_SIM) --out $(BUILD)/choice/benches signoff/choice.toml dac dac_kept hold read write || test $$? -eq 1
	$(CHOICE_SIM) --out $(BUILD)/choice/kept-margins signoff/sram.toml hold read write || test $$? -eq 1
	LEAKAGE_BIASES="0 -0.6" signoff sim --out $(BUILD)/choice/schematic --schematic --corner ff_125_1v62 \
		signoff/choice.toml sweep_schematic

# Write doc/cell-choice.rst, which the datasheet includes, from the runs of make cell-choice-runs
cell-choice-doc:
	$(PYTHON) -m eisberg.reports.cell_choice --runs $(BUILD)/choice --signoff $(BUILD)/signoff/choice \
		--gds $(BUILD)/gds --small-tag $(SMALL_TAG) --limits signoff/sram.limits.toml --out doc/cell-choice.rst

# Run each block's shortest bench once at the corner crossings of signoff/crossings.toml, outside CI: first the
# p-well sweep, whose table loads the DAC bench, then the margin benches of sram_2x2 and the DAC bench, with
# their mismatch samples, the leakage deck at the hot crossings and the tiles' benches at the passive ones.
# signoff sim exits with 1 while a row is unmet; the document then reads every run and names each miss.
CROSSINGS_JOBS := 6
CROSSINGS_CORNERS = $(shell $(PYTHON) -m eisberg.reports.crossings corners signoff/crossings.toml $(1))
CROSSINGS_SIM = signoff sim -j $(CROSSINGS_JOBS) signoff/crossings.toml
crossings: crossings-runs
	$(MAKE) crossings-doc

crossings-runs: all
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	echo "$(COMMIT)" > $(BUILD)/crossings/commit
	LEAKAGE_BIASES="$(LEAKAGE_BIASES)" $(CROSSINGS_SIM) --out $(BUILD)/crossings/pwell pwell \
		--corner $(call CROSSINGS_CORNERS,all) --samples 0
	$(PYTHON) -m eisberg.reports.leakage_table $(BUILD)/crossings/pwell/spec/pwell --limits signoff/crossings.toml \
		--corners $(call CROSSINGS_CORNERS,all) --biases "$(LEAKAGE_BIASES)" \
		--run "make crossings-runs on commit $(COMMIT)" --out $(BUILD)/crossings/pwell-table.rst \
		--plots $(BUILD)/crossings/plots --pwell $(BUILD)/crossings/pwell-load.csv
	$(CROSSINGS_SIM) --out $(BUILD)/crossings/blocks hold read write dac --corner $(call CROSSINGS_CORNERS,all) \
		--samples 40 || test $$? -eq 1
	$(CROSSINGS_SIM) --out $(BUILD)/crossings/leakage leakage --corner $(call CROSSINGS_CORNERS,hot) \
		--samples 0 || test $$? -eq 1
	$(CROSSINGS_SIM) --out $(BUILD)/crossings/tiles string mirror mirror_p --corner $(call CROSSINGS_CORNERS,passive) \
		--samples 0 || test $$? -eq 1

# Write doc/crossings.rst from the runs of make crossings-runs and the sign-off run of make signoff
crossings-doc:
	$(PYTHON) -m eisberg.reports.crossings document signoff/crossings.toml --runs $(BUILD)/crossings \
		--signoff $(BUILD)/signoff --out doc/crossings.rst

clean:
	rm -rf $(BUILD)
