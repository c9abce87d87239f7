Design review table
===================

This table follows the findings of the design review of the architecture (Design review of the architecture, R1 to R7, its Review of the shared-diffusion change, S1 to S5, its Review of the well accounting and the out-of-reach claim, T1 to T4, its Review of the fixed Standby plan, U1 to U4, its Review of the bias DAC plan, V1 to V5, and its Review of the views, comparison and crossings plan, W1 to W5, and its Review of the committed Liberty, CI minutes and sizes plan, X1 to X5) and the cases of the second review of the plan. Each line names the test or run that covers the finding today, or says plainly that its part is not built yet.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Fix in the design
     - Covered by
   * - R1
     - The netlister writes AD, AS, PD and PS of every device from its drawn diffusion.
     - ``tests/test_netlist.py::test_pull_down_source_matches_a_hand_calculation`` measures the left pull-down's source in the written GDS of each boundary variant and compares it with a hand calculation and the netlist, and ``test_shared_storage_node_is_halved_between_its_devices`` the shared drain. The cell deck benches/cell_leakage.sp sets gmin to 1e-15 S and a .nodeset on Q and QB, and its reader fails a cell whose nodes end less than 0.8 VDD apart (``tests/test_cell_leakage.py``). The array's leakage bench does the same for every storage node of the extracted sram_16x16, dummies and edge cells included, and fails on a cell 0.79 VDD apart in ``tests/test_leakage.py``. The Leakage study lists each source's current and the cells and wells apart.
   * - R2
     - The DAC string is at most about 0.9 MOhm and its linearity is judged loaded by the extracted array.
     - The string res_string_5b is 614.9 kOhm at tt and 27 C, and its bench judges its unloaded INL and DNL at every corner of signoff/tiles.toml (doc/dac.rst). The block dac_5b is signed off by drc, lvs and pex, and the bench ``dac`` judges its INL and DNL loaded by the array's p-well current table at every corner and over 40 samples.
   * - R3
     - CI prints the time of each stage.
     - ``.ci/run`` prints each stage's time, and doc/ci-minutes.rst records a run. The pattern bench runs once a bias at its three corners, 1500 steps each (doc/margins.rst).
   * - R4
     - The string enable opens the end opposite the selected end.
     - dac_5b opens the VNEG end at code 0 and the ground end at code 31. ``tests/test_dac.py::test_every_code_selects_its_tap`` reads OUT at 0 V within 1 mV at code 0 and at -0.6 V at code 31 on the extracted block at ff, 125 C, 1.98 V and ss, -40 C, 1.62 V, and ``test_end_code_currents_against_the_schematic_and_a_hand_calculation`` reads under 3 nA at both end codes, where codes 1 to 30 draw about 0.9 uA (doc/dac.rst).
   * - R5
     - One cell a file, children referenced by name, arrays built from row cells, sign-off on per-cell .mag files.
     - ``tests/test_files.py`` fails the check on a 51 KB case, on a case one byte past 50 KB and on two-cell cases, passes a 50 KB one-cell case, and compiles sram_32x32 and passes its GDS, SPICE and Magic files. ``make`` runs the check on build/ and tests/cases, and ``make signoff`` reads build/mag.
   * - R6
     - The write bench checks the state at both ends of its sweep.
     - ``python3 -m eisberg.benches.write`` fails a sweep whose cell does not hold Q above QB at its first point or still does at its last. ``tests/test_margins.py::test_write_flipped_at_the_first_point_fails`` and ``test_write_never_flipped_fails`` give it both sweeps, and ``test_write_margin_at_the_crossing`` a crossing given by hand. The ff, -40 C, 1.98 V corner of the failing case gave 1001.3 mV at VPW 0 V in the run that doc/margins-table.rst names.
   * - R7
     - sram_2x2's top cell labels Q and QB of each of its cells.
     - ``tests/test_array.py::test_sram_2x2_labels_every_storage_node`` reads the labels from the GDS file. The [[fault]] of tests/faults/access_widened.patch in signoff/sram.toml fails spec:read_snm, and signoff's faults check passes it in every run of ``.ci/run``.

Findings of the review of the shared-diffusion change
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - S1
     - sram_16x16's dnwell draws a current from VNW to the substrate that no bias touches, and neither the netlister nor Magic writes well diodes.
     - The leakage bench adds a kit diode for each well junction, sized by ``eisberg.benches.wells`` from the drawn dnwell, p-well and n-well, and lists cells and wells apart.
     - ``tests/test_wells.py`` checks the sizes on a rectangle, an L and a split p-well by hand and on sram_16x16 as built. ``tests/test_leakage_sims.py`` checks the dnwell diode's current at ff and 125 C against 1.57 pA per um2 and 46.6 pA per um within 2%. The leakage bench runs in every ``signoff run signoff/sram.toml`` of ``.ci/run``. benches/dnwell_diode.sp checks the diode against the failing case's 18.7 nA at the earlier size (``ngspice -b benches/dnwell_diode.sp`` on commit edb7d32). dac_5b's dnwell is tied to VSS, and ``tests/test_dac.py`` reads its p-well diode against a hand figure.
   * - S2
     - Tap strips and the array's edge end the sharing, 216 cells both, 72 bit line only and 36 none at pitch 8.
     - Tap strips sit at both ends, outside the dummy rows, and after every P rows but the last. sram_16x16 is built at pitch 16, which the shorter cell allows, so only the dummy rows lose the sharing of their outer edge. A row beside a strip keeps its whole contact, its diffusion ending 0.145 um past the contact's centre inside the strip.
     - ``tests/test_array.py::test_boundary_mix_of_sram_16x16`` (288 cells both, 36 bit line only), ``test_rows_share_every_edge_but_those_at_a_strip``, and the cell runs of each variant with the weighted estimate in doc/leakage-study.rst.
   * - S3
     - A shared bit-line diffusion joins the dummy bit lines of two edge cells, and LVS fails.
     - DBL and DBLB are ports of the edge cell and of the row, and the array compiler gives one net to each pair of rows that share a bit-line edge.
     - ``signoff run signoff/sram.toml`` passes lvs for sram_2x2 and sram_16x16 in every run of ``.ci/run``, and ``tests/test_junctions.py`` extracts sram_4x2 and sram_3x1 through ``signoff extract``, which matches them first.
   * - S4
     - Totals over a block move only 3 to 4% when the sharing is dropped, inside a 5% tolerance.
     - Junction area and edge are compared for every source or drain net and device model, whichever way Magic orients drain and source, within 1%, on blocks with shared bit-line edges, shared VSS edges, rows beside a tap strip and a row between two strips.
     - ``tests/test_junctions.py::test_netlister_matches_magic_per_net`` on sram_4x2 and sram_3x1, and ``test_dropped_sharing_is_caught`` with tests/faults/sharing_dropped.patch, which must fail the comparison.
   * - S5
     - The halved estimate assumed 0.235 um from the pull-down gate to the shared VSS contact, and the QB jumper's met1 space held the gate 0.325 um from it.
     - The supplies moved to vertical met2, so no met1 rail lies beside the jumper. Every gate now starts 0.14 um from the centre of the shared contact, the least that licon.11 allows.
     - ``tests/test_netlist.py::test_pull_down_source_matches_a_hand_calculation`` and the attempt 1 record in doc/leakage-study.rst.

Findings of the review of the well accounting and of the fixed plan
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The analysis held the channel leakage at today's level. One cell with every NMOS three times wider gives 3.10 at 1.62 V and 3.26 at 1.98 V, so the claim that the leakage row is out of reach was false.
     - The claim is withdrawn. Attempt 3 widens the pull-down and access devices by the least factor that meets 2x on the extracted array with wells and DAC counted, 2.5.
     - ``make factors`` on commit 6bc43f8 runs the extracted sram_16x16 at factors 1, 2, 2.5 and 3, and the Leakage study records the decision. With 5 nA for the DAC the kept cell gives 2.13 at 1.62 V and 2.34 at 1.98 V. The array_ratio stretch row prints the kept array's ratio in every ``signoff run signoff/sram.toml``. ``tests/test_dac.py`` reads the DAC's own current at its end codes, 1.64 nA at code 31 at ff, 125 C and 1.62 V (doc/dac.rst), and the leakage bench does not count it yet.
   * - T2
     - A rail above VDD was counted as free, though it comes from a pump as VNEG does.
     - VNW stays at VDD, and any rail outside 0 to VDD counts at its pump's input.
     - The Leakage study, section The design, states the rule. The leakage bench holds VNW at VDD from its own source and counts that source.
   * - T3
     - The p-well diode was sized by the dnwell's outline, about 1 nA, where the 19 p-well islands of sram_16x16 hold 1243.45 um2 and 1023.04 um of edge, 1.53 nA.
     - ``eisberg.benches.wells`` takes the p-well as dnwell outside n-well and sums the perimeter of every island.
     - ``tests/test_wells.py::test_sram_16x16_as_built`` holds the 19 islands of the kept array, 1841.43 um2 and 1015.92 um of edge, and its dnwell to a hand calculation and to the compiler's rectangle. The same test gave 19 islands, 1243.45 um2 and 1023.04 um on commit 01101a2, before attempts 2 and 3. ``tests/test_wells.py`` also checks a rectangle, an L and a p-well split in two by hand.
   * - T4
     - The DAC's own dnwell of 23 um by 13 um draws 3.83 nA at ff and 125 C, four times the DAC's device budget at code 31.
     - Every device on VNEG goes into one compact p-well island, and the DAC bench lists its wells apart.
     - dac_5b's dnwell is tied to VSS, so its junction to the substrate sits at 0 V. Its p-well island of 1324.0 um2 draws 0.938 nA at ff and 125 C, and the test above lists it, the n-wells at VDD and the devices apart, against 0.942 nA by hand. The island spans the string's width, so it is larger than the plan's 23 um by 13 um. The bench ``dac`` judges linearity and leaves the wells to the DAC's operating points of ``tests/test_dac.py``.
   * - U1
     - On a cell with 2.5 times the NMOS width the widened-access fault's 1.26 um leaves 179.8 mV of read SNM, and read SNM is not monotonic in the access width.
     - The fault widens the access device of the kept cell from 1.05 um to 2.10 um, and its patch is written against the landed sizes.
     - ``signoff sim signoff/sram.toml read`` on a copy of commit 822950d's tree with the access at 2.10 um gave a least read SNM of 64.3 mV at ff, 125 C and 1.98 V with VPW at 0 V, 9 of 57 points under 120 mV. At 3.15 um it gave 56.4 mV. signoff's faults check plants the patch in every run of ``.ci/run``, where spec:read_snm must fail.
   * - U2
     - A longer pull-up gained only on an edited netlist. Compiled, the cell grows and the array's ratio falls.
     - The pull-up stays at 0.35 um, and every size lever is judged on the compiled and extracted array.
     - Attempts 2 and 3 of the Leakage study are measured on the extracted sram_16x16 only, by ``make factors`` and ``make leakage``.
   * - U3
     - Each ngspice run of the extracted sram_16x16 spends about 80 s expanding it, so array-loaded benches at every corner and code overrun CI.
     - The leakage bench makes one ngspice run a corner, with every bias in it, and ``make leakage`` writes the p-well current table that will load the DAC.
     - doc/ci-minutes.rst records the CI run with the leakage bench. benches/pwell-load.csv comes from ``make leakage``, and the bench ``dac`` loads the DAC with it at every corner and sample.
   * - U4
     - The string was sized for a nominal load, and at ss and 125 C with high resistors it errs by 0.32 to 0.36 LSB mid-scale.
     - The string is sized from the p-well load measured at ss and 125 C.
     - res_string_5b is sized for the kept array's 23.71 nA at ss and 125 C from benches/pwell-load.csv: at most 0.68 MOhm nominal, drawn at 614.9 kOhm, which errs by 4.38 mV or 0.23 LSB mid-scale there by hand (doc/dac.rst). The string_total row of signoff/tiles.toml binds it at 680 kOhm. The bench ``dac`` gives the loaded INL of the whole DAC at ss, 125 C as 0.212 LSB at 1.62 V and 0.220 LSB at 1.98 V, and its error as 5.18 mV (doc/dac.rst).

Findings of the review of the bias DAC plan
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Fix in the design
     - Covered by
   * - V1
     - Enables of at least 8/1 um, and a linearity model of the whole path, read at transistor level, compared with transistor-level outputs at codes 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31 within 0.05 LSB.
     - Both enables of dac_5b are 8/1 um, and lvs compares their sizes in every sign-off run. The bench ``dac`` reads the units, both enables and the tree's path at transistor level at every corner and sample, holds them and the p-well load in the model, and fails where codes 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31 differ from the transistor-level outputs by more than 0.05 LSB (doc/dac.rst). ``tests/test_dac_bench.py`` holds the model to a ladder with enables given by hand.
   * - V2
     - A shifter's pair overpowers its latch, and a transient from the opposite latch state counts stuck bits.
     - ``tests/test_dac.py`` runs one shifter from the opposite state at ss and fs, -40 C, 1.62 V, where it must flip both ways within 50 steps of 1 ns, and expects equal sizes to stay stuck. The pair of 4/1 um stands 38 to 1 over a latch of 0.42/4 um, because 20 to 1 stayed stuck in the same test (the project's finding below). The bench ``dac`` steps the code from 0 to 31, 31 to 0 and 15 to 16 at every corner and sample, and the row dac_switching holds its stuck bits at 0.
   * - V3
     - A device voltage check on dac_5b's devices only, against the kit documentation's ratings.
     - The bench ``dac`` reads every node of dac_5b at each code's loaded operating point and fails a 01v8 device past 1.98 V, a g5v0d10v5 device past 5.5 V and a body junction more than 5.0 V reverse or at all forward, the junction diodes' range in the Diodes section of the SkyWater SKY130 PDK documentation's Device Details. ``tests/test_dac_bench.py`` puts a case just past and just under each rating. The Leakage study states the array's 2.58 V against the same 5.0 V.
   * - V4
     - In a deck where the DAC drives VPW, the array's p-well diode follows OUT through a controlled source and the DAC's has its own source at VNEG.
     - The leakage deck, build/benches/leakage.sp, takes the array's p-well diode's anode from a voltage-controlled source that follows VPW, gives the DAC's p-well diode a source of its own at VNEG's voltage, reads each at its cathode and adds it to the count. It solved at ff and 125 C at both supplies in the sign-off runs that the Leakage study names. ``eisberg.benches.dac_points`` does the same for the DAC alone, and ``tests/test_leakage_dac.py`` holds the count to a hand sum.
   * - V5
     - A unit of 0 ohm is a measured value, reported as a DNL of -1 LSB, and the taps stay labelled in the top cell.
     - dac_5b labels every tap in its top cell. tests/faults/dac_taps_shorted.patch bridges T15 and T16 in the layout only, and signoff's faults check must see lvs of dac_5b fail and, in a second entry, spec:dac_dnl. The model refuses only a missing, garbled, negative or non-finite value, and ``tests/test_dac_bench.py`` and ``tests/test_dac_linearity.py`` give it a unit of 0 ohm, a step of -1 LSB.

Findings of the review of the views, comparison and crossings plan
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Fix in the design
     - Covered by
   * - W1
     - Liberty pin capacitances and leakage are compared with a hand sum and with the sram run's benches, each with a case a factor of 2 off.
     - ``python3 -m eisberg.reports.liberty_compare``, the last step of ``make lib-check`` in ``.ci/run``, reads the committed libraries and holds WL0 and BL0 of sram_8x8, sram_16x16 and sram_32x8 and B0 of dac_5b at tt_27_1v80 to a hand sum of gate, junction and extracted capacitance on CI's own extraction within 30%, and the leakage of sram_16x16 at ff_125_1v98 and tt_27_1v80 and dac_5b's codes 31 and 16 at ff_125_1v98 to the leakage deck of CI's own sign-off run within 5%. ``tests/test_liberty.py`` fails each comparison a factor of 2 off both ways, just past its tolerance in both orders, and on a library written with twice the array's leakage and capacitance.
   * - W2
     - ``make lib`` measures the array's standby current itself at each corner's chosen bias.
     - The benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml solve each extracted array in standby at all 19 corners, at the VPW of the datasheet's chosen code, with the array's well diodes, and fail a cell whose nodes end less than 0.8 VDD apart (``tests/test_liberty.py``). The leakage of sram_16x16 at ff_125_1v98 and tt_27_1v80 is held to the leakage deck as W1 says.
   * - W3
     - One ngspice run a process for ``make lib``, checked against a fresh run at one point within 1%.
     - ``make lib`` runs each extracted array once for each process with that process's other corners' temperature and supply set inside the run, and sram_16x16 once more at tt_125_1v62 alone. Its comparison holds every figure of that point, the counted current, the power and all 48 capacitances, to the fresh run within 1%, and ``test_stepped_against_fresh_just_inside_and_past_one_percent`` tries 0.9% and 1.1% both ways. doc/ci-minutes.rst records the core-minutes of each run.
   * - W4
     - ``make crossings`` sweeps the p-well at the 14 crossing corners first and passes that table to the DAC bench.
     - ``make crossings`` on commit 9ce343b swept the p-well at all 14 crossings into build/crossings/pwell-load.csv and ran the DAC bench there with ``--table`` naming it, 14 nominal runs and 560 mismatch samples, none of which failed. doc/crossings.rst gives every figure of that run, and ``make crossings-runs`` on commit 2312a8c, before the cell choice's commits, gave the same figures to every printed digit. ``tests/test_crossings.py`` fails the document's writer when a crossing has no figure, and fails a restated limit that differs from the locked one.
   * - W5
     - The short compare takes each row at tt_27_1v80 where it has that corner and otherwise at its first own corner.
     - Not built yet. signoff/pending lists the schematic against extracted comparison.
   * - Model
     - The array's Verilog model chooses read or write when a word line rises and holds the choice until the word lines change, because a model that decides from the bit line that it pulls itself releases it at once and never settles.
     - ``tests/test_views.py::test_pattern_reads_match_the_transistor_bench`` runs the pattern bench's sequence on the sram_16x16 model in iverilog and matches all 512 reads of the transistor-level bench at tt_27_1v80, VPW 0 and -0.6 V, kept in tests/cases/pattern from the sign-off run of .ci/run on commit 1f5e191. ``test_random_words_read_back`` reads back random words on all four arrays while the model pulls the lines that it reads.
   * - Views
     - PIN and OBS on li1 to met3 cover every metal that the blocks and tiles draw.
     - signoff's lef check passes every cell of signoff/sram.toml and signoff/tiles.toml in ``make signoff``. decap_mim's VDD is its only met4 net, and its pin holds all of it.
   * - Rings
     - A guard ring holds no device, so it is no tile of its own. One generator draws every ring, and lvs, drc and pex of the tile that it guards sign it off, its tap on the body net of the tile's devices. The ring check covers the opens that lvs cannot see.
     - ``signoff run signoff/tiles.toml`` signs off res_string_5b, pair_nfet, mirror_nfet, diode_pnp (p+ rings) and mirror_pfet (n+ ring) with SIGNOFF PASS on commit eb2eb7d (doc/tiles.rst). ``tests/test_tiles.py::test_string_ring_comes_from_the_one_ring_generator`` holds the string's ring to the generator's shapes, and ``test_ring_opened_fault_is_caught`` opens the generator's rings and requires the ring check to fail all five guarded tiles, as the [[fault]] of signoff/tiles.toml does with ``make check-rings``.

Findings of the review of the committed Liberty, CI minutes and sizes plan
--------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Finding
     - Fix in the design
     - Covered by
   * - X1
     - signoff/views.toml names the committed libraries views/liberty/CORNER/eisberg.lib, and the Liberty fault is a patch to a committed library that CI's own comparison must fail.
     - ``tests/test_liberty.py::test_views_configuration_that_differs_fails`` fails a corner whose lib names build/lib or another corner, or has no lib. The [[fault]] of signoff/views.toml applies tests/faults/lib_corner_swapped.patch, which ``make lib`` writes, giving sram_16x16 in the ff_125_1v98 library its tt_125_1v98 leakage, and requires ``python3 -m eisberg.reports.liberty_compare`` to print "FAIL sram_16x16 at ff_125_1v98" on the leakage deck of CI's own sign-off run, in every run of ``.ci/run``. ``tests/test_liberty_commit.py::test_fault_patch_writes_the_tt_leakage_into_the_ff_library`` applies the writer's patch to a copy with patch -p1.
   * - X2
     - views/liberty and the reports lie outside the design for the libraries' rule, the libraries' commit must be an ancestor of HEAD, and ``make lib`` refuses local changes outside views/liberty and a sign-off run of another design.
     - ``python3 -m eisberg.reports.liberty_commit fresh`` in ``make lib-check`` in ``.ci/run``. ``tests/test_liberty_commit.py`` passes libraries of the same design and of a commit that later changed only a document and a report, and fails libraries of a commit whose bench changed, of a local bench change, of a side branch that is no ancestor, of two commits, of an unknown commit, and a missing or garbled header. ``test_make_lib_refuses_local_changes_and_a_sign_off_run_of_another_design`` covers the refusals of ``python3 -m eisberg.reports.liberty_commit ready``.
   * - X3
     - The storage labels move into the row cells, and the benches probe them by hierarchical name.
     - Not built yet. sram_8x8 and sram_32x8 now carry their storage labels in the top cell as sram_16x16 does, which the characterisation needs, and the file check passes their GDS at 13,968 and 42,078 bytes. sram_32x32 is not built.
   * - X4
     - CI also holds dac_5b's code 16 at ff_125_1v98 to the code 16 that the leakage deck solves, within 5%.
     - ``python3 -m eisberg.reports.liberty_compare`` in ``make lib-check`` in ``.ci/run``. ``tests/test_liberty.py::test_dac_code_16_off_the_leakage_deck`` fails code 16 a factor of 2 off both ways and just past 5% both ways, and ``test_dac_codes_of_the_leakage_deck_by_hand`` holds the counting of codes 16 and 31 to a hand sum.
   * - X5
     - The specification's rows bind sram_16x16 and dac_5b only, and every other size is reported in doc/sizes.rst with its misses.
     - Not built yet.

Cases of the second review
--------------------------

Case 1, interior codes cost the string current. One drawn bitcell, read from the netlister's sram_bitcell.spice of commit c99a727, was run in ngspice 45 at ff, 125 C and 1.62 V with the kit's combined models, gmin 1e-15 S, WL at 0 V, BL, BLB and VNW at VDD and a .nodeset on Q and QB. It drew 182.1 pA counted at VPW 0 V (VDD, VNW, BL and BLB) and 124.1 pA counted at -0.6 V (VPW added). The whole sram_16x16 with its ring holds 324 cells, about 59 nA at 0 V. At codes 1 to 30 a string of at most 0.9 MOhm across 0.6 V draws at least 670 nA, so any such code gives a ratio under 0.1, and only codes 0 and 31 can be best. The case holds. The leakage study therefore tries interior biases with VNEG set so that code 31 gives them, where the string draws no current, and an attempt at codes 1 to 30 does not count towards the three. The DAC datasheet will state the cost of codes 1 to 30. The rule stands in the reason of sram:spec:leakage_ratio in signoff/pending until the study exists.

Case 2, the extracted array as the DAC's mismatch load. The netlist that ``signoff extract signoff/sram.toml sram_16x16`` wrote on commit c99a727 holds 1,944 transistors. In ngspice 45 on one thread (OMP_NUM_THREADS=1), at ff and 125 C with gmin 1e-15 S and no .nodeset, it took 79 s to load and solve one operating point, and a deck of eleven operating points took 99 s, about 2 s for each further point. The 760 mismatch samples of dac_inl_mc and dac_dnl_mc at 32 codes each would take about 30 hours. The case holds. The mismatch rows will load the DAC with a p-well current against voltage table taken from the extracted array at each corner, and the nominal rows keep the full array. The rule stands in the reasons of sram:spec:dac_inl_mc and sram:spec:dac_dnl_mc in signoff/pending until the DAC bench exists.

Findings of the project's own work
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 16 30 24 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - Sub-cells listed alone
     - signoff/sram.toml listed the bitcell, edge cells, rows and tap strips as cells of their own. They have no tap or no device by design, so Magic's nwell.4, LU.2 and LU.3 failed on the tapless cells and lvs refused the tap strips. Fifteen 'tool:' rows stood in signoff/pending for them. They named no fault of signoff, which checks only the cells that a configuration lists, and they could never clear, so no release could be cut.
     - signoff/sram.toml lists only the blocks that stand alone, sram_2x2 and sram_16x16. Their layouts are extracted flat, so every device of every child is compared with its size. The netlister writes an ``.include`` line for each child's file at the top of a cell's SPICE file, so that each file holds one subcircuit and reads on its own. The fifteen rows left signoff/pending.
     - ``signoff run signoff/sram.toml`` in ``.ci/run``, which passed drc, lvs and pex for 2 of 2 cells each in the run on commit 167342a that doc/ci-minutes.rst records. ``tests/test_netlist.py::test_each_file_includes_exactly_its_children`` compares each file's includes with the cells it places, for sram_2x2 and sram_16x16, and ``test_sram_2x2_schematic_reads_on_its_own_in_ngspice`` reads sram_2x2.spice alone in ngspice and holds a written cell.
   * - Shipped GDS not the checked layout
     - signoff checks build/mag, which Magic writes from build/gds on its own 5 nm grid. A mutation probe (seed 20261222) moved the edge cells of every row 1 nm low, and the build, drc, lvs and the netlist, junction and array tests all passed, while build/gds kept the off-grid placement. Magic also derived its own nsdm, psdm and npc, so the implants in build/gds were never the ones checked.
     - The grid check fails any vertex, label or instance origin off the 5 nm grid. scripts/gds2mag.tcl keeps the drawn implants as Magic's mask hints, and the same-layout check compares each block's GDS with the GDS that Magic writes back from its .mag, layer by layer. It found Magic's psdm bridging each p+ tap to the pull-ups of the row beside a strip, 10 nm into the row's nsdm, so each p+ tap now ends an implant space from that psdm. ``make`` runs both checks on every block.
     - ``tests/test_layout_checks.py`` runs the grid check on a vertex and an instance 1 nm off and on the grid, the same-layout check on a shape moved 5 nm in both orders, on identical files and on missing files, and both checks on sram_2x2 built under tests/faults/edge_offgrid.patch, which both must fail. ``make`` in ``.ci/run`` runs both checks on sram_2x2 and sram_16x16.
   * - A 20 to 1 shifter stuck
     - With its pair of 4/1 um over a latch of 0.42/2 um, one shifter stayed stuck at ss, -40 C and 1.62 V in the transient of ``tests/test_dac.py``. The input's rise couples SN through the off pfet's gate to about 2.27 V, above VDD, and the latch nfet that SN drives holds S at about -0.04 V.
     - The latch is 0.42/4 um, 38 to 1 below the pair, and the band pitch grew to 5 um to hold it.
     - ``tests/test_dac.py::test_shifter_flips_both_ways`` at ss and fs, -40 C, 1.62 V, which must flip within 50 steps. doc/dac.rst gives the steps and the sweep of the latch's length.
   * - A transient operating point read as DC
     - The leakage deck at tt, 27 C and 1.8 V, run with reltol 1e-5 and vntol 1e-9, failed every gmin and source step, took ngspice's transient operating point, and read 62 uA out of VPW with every storage node still at its rail, so the storage-node check passed it. In the string bench on commit 3a22baf, 8 of 40 mismatch samples reached their operating point the same way.
     - The runner ``eisberg.spice.ngspice`` fails every run whose output or log holds ngspice's note that the transient operating point started, and the leakage, wake-up and pattern post steps fail such a run of signoff's own. The string bench shunts every node with 1000 TOhm, as the DAC bench does.
     - ``tests/test_ngspice.py`` runs the refusal on a log that holds the note and on one that does not, for the runner and each post step.
   * - Own runs outside the kit's mode
     - ``eisberg.spice.ngspice`` started ngspice with no compatibility mode, while signoff's runs select the kit's mode and print "Compatibility modes selected: hs a". The project's own benches, the characterisation among them, then read the kit's models another way than the sign-off runs that they are held to.
     - The runner writes ``set ngbehavior=hsa`` into the run folder's .spiceinit and fails a run whose output does not print that mode.
     - ``tests/test_ngspice.py`` fails a run that prints another mode, passes one that prints the kit's, and runs a divider in real ngspice in the kit's mode. The libraries of ``make lib`` on commit 2693a52, in the mode, equal those of commit 1072b32, without it, in all 3458 figures to their printed digits (doc/ci-minutes.rst).
   * - Two leakage benches that disagreed at tt
     - At tt, 27 C and 1.8 V with VPW at -0.6 V, the sign-off's leakage deck read 82.08 pA out of VPW and the sweep bench 8.6 pA, and the sweep's column did not follow the bias. The reading followed the element that joined VPW to its source, not the array (the Leakage study, section The current out of VPW at tt).
     - Both benches hold VPW at ground and return every other source to a node at minus the bias, set by a parameter that moves the .nodeset values with it, so that VPW is at 0 V where its current is read. The deck's open switches are 1 POhm.
     - ``make leakage-compare`` in ``.ci/run`` holds the two benches within 5% at tt_27_1v80 and ff_125_1v98 on the sign-off run's own cells, and ``tests/test_leakage_compare.py`` runs the comparison just inside and just past 5% both ways. ``make vpw-currents`` adds up the nfets' body currents on the schematic and requires the bench's reading within 5% of that sum (``tests/test_vpw_currents.py``).
   * - LEF shapes moved twice
     - The LEF writer's first version wrote every shape from the lower left corner of the macro and also wrote that corner's offset as ORIGIN. signoff's lef check then found every pin of the tiles off its net and 333 pieces of the string's metal under no PIN or OBS.
     - Shapes keep the layout's own coordinates, and only ORIGIN moves the placement point.
     - tests/faults/lef_origin_twice.patch brings the fault back, and signoff/sram.toml lists it as a [[fault]] that the lef check must fail, in every run of ``.ci/run``.
   * - KLU only where it was held to the default solver
     - With ngspice's KLU solver, a copy of the leakage deck of the sign-off run on commit 1f5e191 at ff_125_1v98 solved the four points before its reset as the default solver did, but at the bias point after the reset it read 7.9 mA out of VDD with storage nodes up to 1.23 V off.
     - Only the pattern deck and the Liberty characterisation solve with KLU. The leakage and wake-up decks keep the default solver.
     - Copies of all six pattern runs of that sign-off run printed every sense and node voltage within 1e-13 V of the default solver's (doc/margins.rst). The characterisation's operating points are held to the leakage deck within 5% by ``make lib`` (W1).
   * - Inputs of a planted fault
     - signoff copies the project and its build for each [[fault]], but leaves out the contents of its own run folders, build/signoff/*/spec and build/lib/runs among them, and ``needs`` did not bring them back. The Liberty fault's command then failed on the clean copy.
     - ``python3 -m eisberg.views.liberty collect`` copies the sign-off run's leakage outputs and the extracted netlists into build/lib/inputs, and in ``make lib`` also the characterisation's figures and the sign-off run's codes tables. The writer and the comparisons read only that folder, and the Liberty fault names the netlists in ``needs``.
     - The [[fault]] of tests/faults/lib_corner_swapped.patch in signoff/views.toml, in every run of ``.ci/run``.
   * - Liberty corners under no pending row
     - With ``views:liberty:ss_m40_1v62/present`` added to signoff/pending on commit ee78f58, ``signoff run signoff/views.toml --only liberty`` printed "nothing fails under the pending row views:liberty:ss_m40_1v62/present: remove the row", because a corner with no lib is printed as a note and not as a failed item. The eleven corners without a library and sram_8x8 and sram_32x8 then stood in no pending row.
     - A corner of signoff/views.toml with no library, or an array of the specification with none, stands in the row eisberg:view:liberty of signoff/pending, which names it with the reason why the views:liberty key cannot hold it. Every corner and all four cells now have a library, so the row is gone.
     - ``tests/test_liberty.py::test_pending_row_names_every_corner_and_array_with_no_library`` reads signoff/pending against signoff/views.toml and a row against a copy of views.toml with two corners and sram_32x8 left out, and ``test_pending_row_that_misses_or_adds_a_name_fails`` fails a row that leaves out a corner or an array or names one that has a library.
   * - The p-well diode read at its anode
     - The first characterisation deck read the array's p-well diode at the source on its anode, which the kit's series resistance of about 1e-9 ohm leaves at 0 A. At tt_125_1v62 it counted 61.06 nA, where the leakage sweep of ``make leakage`` on commit abdbea6 gives 62.95 nA at -0.6 V, the difference being that diode's 1.9 nA under bias.
     - The deck reads the diode at its cathode, as the leakage bench does, and counts it twice under bias as the datasheet does.
     - A run of the bench lib_array at tt_125_1v62 alone on commit 5810c49 with the fix counted 62.96 nA. ``tests/test_liberty.py::test_stepped_deck_sets_each_point_in_place_and_a_fresh_one_does_not`` requires the cathode's source in the deck.
