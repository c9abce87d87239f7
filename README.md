# eisberg-tiles

eisberg-tiles builds a 6T SRAM array on SKY130 whose NMOS body sits in an isolated p-well over deep n-well, so that you can reverse-bias it in standby, and the 5-bit resistor-string DAC that sets that bias. A Python library draws every cell from primitives into one placement model. The GDS writer and the SPICE netlister read only that model, one cell a file.

Read doc/datasheet.rst first. It gives the pins and footprints of sram_16x16 and dac_5b, the standby current against p-well bias at every corner with the DAC counted, the chosen code, the margins and pattern test at that code, the DAC's figures and the time and charge to bias the p-well.

## Set up and run

On a fresh machine of the project's kind, run these two commands from the project's root.

    bash scripts/setup.sh && make
    make test

The first installs the Debian packages that the project uses, iverilog and yosys among them where the machine lacks them, creates the project's Python environment in .venv with the packages of requirements.txt, and builds sram_2x2, sram_8x8, sram_16x16, sram_32x8, the resistor string res_string_5b, the analog tiles and the DAC dac_5b as GDS, Magic views and SPICE under build/, with a LEF of each and a Verilog model of each array and of dac_5b, then checks their files, that every shape lies on the kit's grid, and that the GDS equals what Magic writes back from the views that signoff checks. The second runs the tests with pytest. The Makefile runs every Python step from .venv and puts .venv/bin first on PATH, so that the bench scripts that signoff calls find the same Python. Run your own Python commands with .venv/bin/python, or put .venv/bin first on PATH before you call signoff yourself.

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of this repository. `make signoff` runs `signoff run signoff/sram.toml`, which signs off the four arrays and dac_5b by DRC, LVS and extraction, plants the project's faults and runs the hold, read and write margin benches on the extracted sram_2x2, the standby leakage bench, with its well diodes, on the extracted sram_16x16 driven by the extracted dac_5b, the write-and-read pattern bench on the extracted sram_16x16, the wake-up bench, which steps the extracted dac_5b from code 0 to code 31 with the extracted sram_16x16 on its output, and the DAC bench, loaded by the array's p-well current, on the extracted dac_5b. Their bitcells, edge cells and rows have no taps and their tap strips hold no device, so none of them stands alone. They are checked inside each block, whose layout is extracted flat. `make signoff` also runs `signoff run signoff/tiles.toml`, which signs off the resistor string and the analog tiles by DRC, LVS and extraction, each guard ring inside the tile that it guards, decap_mim by the kit's density rules too, and runs the string's linearity bench, the pair's offset bench, the mirrors' ratio benches, the decap's capacitance bench and the PNP diode's Vbe bench. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Blocks

| Block | Contents | Pins |
|---|---|---|
| sram_16x16 | 16 bitcell rows, a dummy ring, a tap strip at the top and the bottom, one dnwell with its n-well ring, and the storage nodes of every cell labelled | WL0..WL15, BL0..BL15, BLB0..BLB15, VDD, VSS, VPW, VNW |
| sram_2x2 | the same compiler at its smallest size, with the storage nodes of every cell labelled | WL0..WL1, BL0..BL1, BLB0..BLB1, VDD, VSS, VPW, VNW |
| sram_8x8, sram_32x8 | the same compiler at two more sizes, at the default tap pitch, with a middle tap strip in sram_32x8 | as above |
| res_string_5b | the DAC's resistor string: 31 units of two res_high_po_0p35 segments, interleaved across two rows with a dummy at each row's ends, in a p+ tap ring | VLO, T1..T30, VHI, VSUB |
| pair_nfet | two nfet_01v8 in ABBA common centroid on one strip, dummies at both ends, inside a p+ ring | D1, D2, G1, G2, S, B |
| mirror_nfet | an nfet_01v8 mirror 1:N, reference and output interleaved, dummies at both ends, inside a p+ ring | IN, OUT, S, B |
| mirror_pfet | a pfet_01v8 mirror 1:N drawn as mirror_nfet, in one n-well inside an n+ ring | IN, OUT, S, B |
| decap_mim | cap_mim_m3_1 units in columns and rows, each top plate on VDD (met4) and each bottom plate on VSS (met3), spaced so that no metal covers more than 59% of the tile | VDD, VSS |
| diode_pnp | pnp_05v5 devices of one of the kit's two drawn emitters in a row, each in its own n-well with an n+ base ring, base and collector on VSS, inside a p+ ring | E, VSS |
| dac_5b | the bias DAC: res_string_5b behind two string enables, a five-level switch tree, a level shifter and an input inverter for each bit, and the enables' decoding gates, every nfet on VNEG in one p-well island over a dnwell tied to VSS | B0..B4, OUT, VDD, VSS, VNEG |

Neighbouring rows are mirrored and share the diffusion and contacts of their bit lines on one edge and of VSS and VDD on the other. In standby you hold VNW at VDD and drive VPW below ground. VDD runs on met2 down the middle of each column and VSS down each column edge, and the tap strips join them on met1 rails. VPW and VNW run as li rails in the tap strips. All four join vertical met2 supplies at both ends of the array.

## Commands

| Command | Result |
|---|---|
| make | the four arrays, res_string_5b, the analog tiles and dac_5b under build/gds, build/mag and build/spice, their LEF and Verilog views under build/lef and build/verilog, each array's record under build/records, and the file, grid, same-layout, dummy, tap, dnwell and ring checks |
| make views | the LEF of every block and tile under build/lef and the Verilog model of each array and of dac_5b under build/verilog, written from the placement model (part of make) |
| make committed-views | the same files copied to views/lef and views/verilog, where they are committed |
| make lib | outside CI, after `make signoff` on the same design and on a tree with no local change outside views/liberty, the characterisation of sram_8x8, sram_16x16, sram_32x8 and dac_5b at all 19 corners on the netlists of `signoff extract` on LIB_JOBS cores (6 unless you set it), then make lib-files |
| make lib-files | the runs' figures and the sign-off run's tables copied to build/lib/inputs, one Liberty library a corner under views/liberty, where they are committed, the comparisons with a fresh run, a hand sum and the sign-off run's leakage deck, and the Liberty fault's patch |
| make lib-check | after `make signoff`, the committed libraries held to the checked-out design and their figures to a hand sum on this extraction and to this sign-off run's leakage deck |
| make signoff-views | make lib-check, then `signoff run signoff/views.toml` on the committed libraries |
| make pin-table | the pin table of every macro in doc/pin-table.rst, from the committed LEF files |
| make pictures | the picture of dac_5b's layout in doc/dac-5b.png |
| make signoff | signoff run on signoff/sram.toml and on signoff/tiles.toml, each run's commit written to build/signoff/sram.commit and build/signoff/tiles.commit |
| make cell-choice | make cell-choice-runs, then make cell-choice-doc |
| make cell-choice-runs | outside CI, sram_2x2 and sram_16x16 built with the small cell of the leakage study's attempt 2 and signed off with drc and lvs by signoff/choice.toml, the p-well sweep of both sram_16x16 at every corner, the DAC bench loaded by each, the margin benches of both sram_2x2, and the small array's sweep on its schematic at ff_125_1v62, on CHOICE_JOBS cores (6 unless you set it) |
| make cell-choice-doc | doc/cell-choice.rst, the table of both cells at every corner that the datasheet includes, with its paragraph on which cell to choose |
| make crossings | make crossings-runs, then make crossings-doc |
| make crossings-runs | outside CI, the p-well sweep of sram_16x16 at the 14 corner crossings of signoff/crossings.toml into build/crossings/pwell-load.csv, then the hold, read and write benches of sram_2x2 and the DAC bench of dac_5b there with their mismatch samples, the leakage deck at the six hot crossings and the string and mirror benches at the six passive ones, on CROSSINGS_JOBS cores (6 unless you set it) |
| make crossings-doc | after make crossings-runs and make signoff on the same design, doc/crossings.rst with every row's worst figure at each crossing beside the worst of the locked corners |
| make test | pytest |
| make margins | the spec checks, and the margin tables in doc/margins-table.rst |
| make mc | the read bench over 1000 fixed-seed mismatch samples at tt and 200 at the corner of least nominal read SNM, the string's linearity bench and the DAC bench over 1000 each, and their distributions in doc/read-snm-mc.rst, doc/string-inl-mc.rst, doc/string-dnl-mc.rst, doc/dac-inl-mc.rst and doc/dac-dnl-mc.rst |
| make pattern-compare | the pattern bench at tt on the extracted sram_16x16 and on its schematic, and the comparison of their least read differentials |
| make dac-table | the DAC bench at every corner, its table in doc/dac-table.rst and its plot at ss, 125 C and 1.62 V in doc/dac-ss125.png |
| make leakage | the leakage bench of signoff/sweep.toml, without the DAC, at every corner from VPW 0 to -1.2 V, its table in doc/leakage-table.rst, its plots in doc/ and the p-well load in benches/pwell-load.csv |
| make leakage-compare | after `make signoff`, the leakage bench of signoff/sweep.toml on the cells of the sign-off's leakage runs at tt_27_1v80 and ff_125_1v98, held within 5% of the sign-off's leakage deck |
| make vpw-currents | the currents bench of signoff/sweep.toml on the schematic of sram_16x16 at tt_27_1v80 and ff_125_1v98, which breaks the current out of VPW at -0.6 V into the nfets' body currents, and its table in doc/vpw-currents-table.rst |
| make datasheet | doc/datasheet.rst and its plots doc/datasheet-m40c.png, doc/datasheet-27c.png and doc/datasheet-125c.png, from the sign-off run that `make signoff` leaves in build/signoff/sram and the tables of make leakage and make mc. It writes nothing unless every source is a run of the same design as the checked-out commit |
| make cell-leakage | the standby leakage deck on the bitcell's four boundary variants at ff and 125 C, and its table in doc/cell-leakage-table.rst |
| .venv/bin/python -m eisberg.cli --pitch P RxC | one array of R rows and C columns, 1 to 32 each, with a tap strip at both ends and after every P rows, and with --labels its storage nodes labelled |
| .venv/bin/python -m eisberg.compile.strings --bits N --length L | the string of 2^N - 1 units, N from 4 to 6, of segments L um long |
| .venv/bin/python -m eisberg.compile.dac --bits N --length L | the DAC dac_Nb around that string, N from 4 to 6 |
| .venv/bin/python -m eisberg.compile.tiles TILE | one analog tile, pair_nfet, mirror_nfet, mirror_pfet, decap_mim or diode_pnp, at the sizes that its options give, or a guard ring alone, guard_ring_p or guard_ring_n, to look at |
| make ring-table | the ring check's table of every guarded tile's ring in doc/ring-table.rst |

The compiler refuses a shape outside 1 to 32, a tap pitch of 0, above the row count or so long that a diffusion lies 15 um or more from a tap, a device size under the kit's minimum, a supply outside 1.60 to 1.98 V, a temperature outside -40 to 125 C, an unknown corner and any kit but sky130. It names the input, the value and the range, and writes nothing.

## Package

| Folder or module | Holds |
|---|---|
| eisberg/tech.py, model.py, gds.py, netlist.py | the layers and drawing rules, the placement model, the GDS writer and the SPICE netlister |
| eisberg/spice/ | the ngspice runner and the readers that the benches and reports share |
| eisberg/primitives/ | one module a primitive |
| eisberg/compile/ | the array, string, DAC and tile compilers and the command runner that they share |
| eisberg/views/ | the LEF and Verilog writers, the command that writes them for every cell, the pin table and the checks of the Verilog models |
| eisberg/checks/ | the project's own layout checks |
| eisberg/benches/ | what signoff's benches run: decks written from the built blocks, and their post steps |
| eisberg/reports/ | tables, plots, the datasheet and the comparisons run after the sign-off |
| eisberg/cli.py | the array command |

A module imports only from its own line of this table or the lines above it, and `tests/test_imports.py` fails on an import that points down.

## Views

The committed views are views/lef/CELL.lef, views/verilog/CELL.v and views/liberty/CORNER/eisberg.lib. Each file's first line names its generator. signoff's lef check judges every LEF file that signoff/sram.toml and signoff/tiles.toml name, and its rebuilt check holds each committed LEF and Verilog file equal to what make builds. The project's own tests in tests/test_views.py run the Verilog models in iverilog (the pattern bench's sequence against the transistor-level reads, random words on every array, two word lines, a low VDD, floating bit lines, and the DAC model at every code against the DAC table), hold their ports to the subcircuits' and have yosys read them.

Each Liberty library holds sram_8x8, sram_16x16, sram_32x8 and dac_5b at one of the specification's 19 corners. Characterising them all takes more than CI's 60 minutes on two cores, so `make lib` writes them outside CI from runs of one commit, which each library's header names, and they are committed. CI never characterises. `make lib-check` fails when the libraries' commit is no ancestor of the checked-out one, or when the two differ in more than documents, tests, reports, the pending list and views/liberty. A design change therefore lands with `make lib` run again. `signoff run signoff/views.toml` judges the libraries: OpenSTA and Yosys read them, and their voltage, temperature, pins and area must agree with the LEF and Verilog. No cell has logic that Liberty can state, so the DAC bench's INL and DNL rows and the pattern benches stand in for logic and arcs, the whole pattern test for sram_16x16 and the write and first read of every row for sram_8x8 and sram_32x8. signoff does not simulate the pin capacitances or the leakage again in that case, so those figures are the project's own comparison, not signoff's (`python3 -m eisberg.reports.liberty_compare`). `make lib` holds a stepped corner to a fresh run within 1%. In CI, `make lib-check` holds WL0 and BL0 of every array and B0 of the DAC to a hand sum on CI's own extraction within 30%, and the leakage of sram_16x16 and of the DAC's codes 31 and 16 to the leakage deck of CI's own sign-off run within 5%. The user guide's section for a chip integrator gives each macro's pins, what each library holds and how to drive the bit lines.

See doc/datasheet.rst for the blocks' figures, doc/user-guide.rst for the cells and their layout, doc/margins.rst for the margin benches and their figures, doc/leakage-study.rst for the standby leakage study, doc/dac.rst for the DAC and its resistor string, doc/tiles.rst for the analog tiles, doc/design_review.rst for the project's review table and doc/ci-minutes.rst for the time of each CI stage.
