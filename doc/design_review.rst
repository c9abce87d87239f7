Design review table
===================

This table follows the findings of the design review of the architecture (Design review of the architecture, R1 to R7) and the cases of the second review of the plan. Each line names the test or run that covers the finding today, or says plainly that its part is not built yet.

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
     - ``tests/test_netlist.py::test_pull_down_junctions_match_the_drawn_diffusion`` measures the left pull-down's source and shared drain in the written GDS and compares them with the netlist within 1%. The leakage bench, its gmin, its .nodeset and its metastable check are not built yet.
   * - R2
     - The DAC string is at most about 0.9 MOhm and its linearity is judged loaded by the extracted array.
     - Not built yet. The DAC does not exist.
   * - R3
     - CI prints the time of each stage.
     - ``.ci/run`` prints each stage's time, and doc/ci-minutes.rst records a run. The pattern bench is not built yet.
   * - R4
     - The string enable opens the end opposite the selected end.
     - Not built yet. The DAC does not exist.
   * - R5
     - One cell a file, children referenced by name, arrays built from row cells, sign-off on per-cell .mag files.
     - ``tests/test_files.py`` fails the check on a 51 KB case, on a case one byte past 50 KB and on two-cell cases, passes a 50 KB one-cell case, and compiles sram_32x32 and passes its GDS, SPICE and Magic files. ``make`` runs the check on build/ and tests/cases, and ``make signoff`` reads build/mag.
   * - R6
     - The write bench checks the state at both ends of its sweep.
     - Not built yet. The write bench does not exist.
   * - R7
     - sram_2x2's top cell labels Q and QB of each of its cells.
     - ``tests/test_array.py::test_sram_2x2_labels_every_storage_node`` reads the labels from the GDS file. The widened-access fault that must fail spec:read_snm is not planted yet.

Cases of the second review
--------------------------

Case 1, interior codes cost the string current. A run of one drawn bitcell at ff, 125 C and 1.62 V (ngspice 45, gmin 1e-15 S, schematic netlist from the placement model, in this session) gave 182 pA in standby at VPW 0 V and 124 pA counted at -0.6 V. The whole sram_16x16 with its ring holds 324 cells, about 59 nA at 0 V. At codes 1 to 30 a string of at most 0.9 MOhm across 0.6 V draws at least 670 nA, so any such code gives a ratio under 0.1, and only codes 0 and 31 can be best. The case holds. The leakage study therefore tries interior biases with VNEG set so that code 31 gives them, where the string draws no current, and an attempt at codes 1 to 30 does not count towards the three. The DAC datasheet will state the cost of codes 1 to 30. The rule stands in the reason of sram:spec:leakage_ratio in signoff/pending until the study exists.

Case 2, the extracted array as the DAC's mismatch load. A run of the extracted sram_16x16 (1,944 transistors) at ff and 125 C on one thread took 51 s to load and solve one operating point, and about 1.5 s for each further point. The 760 mismatch samples of dac_inl_mc and dac_dnl_mc at 32 codes each would take about 20 hours. The case holds. The mismatch rows will load the DAC with a p-well current against voltage table taken from the extracted array at each corner, and the nominal rows keep the full array. The rule stands in the reasons of sram:spec:dac_inl_mc and sram:spec:dac_dnl_mc in signoff/pending until the DAC bench exists.
