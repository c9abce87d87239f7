Bitcell margins
===============

The design
----------

The bitcell's binding rows are its hold and read static noise margins and its write margin, each held at every corner of the specification and at VPW of 0, -0.3 and -0.6 V. Three benches measure them on the extracted sram_2x2, in cell row 0, column 0, whose storage nodes the block labels. A fourth bench reports the bitcell's drawn footprint.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Method
     - Figure
   * - hold
     - benches/hold.sp
     - WL0 and WL1 at 0 V, bit lines at VDD. A DC sweep forces Q while QB is read, then forces QB while Q is read.
     - hold.snm_mv
   * - read
     - benches/read.sp
     - As hold, with WL0 at VDD.
     - read.snm_mv
   * - write
     - benches/write.sp
     - The cell starts with Q at VDD. BL0 is at 0 V and BLB0 at VDD while WL0 is swept from 0 V to VDD.
     - write.margin_mv
   * - area
     - ``python3 -m eisberg.benches.area``
     - The pitch at which sram_2x2 places its rows and sram_activerow2 its bitcells, in the generated GDS files, once the extracted block's labelled bits are found.
     - area.bitcell_um2

Each deck forces a storage node through a 1 mOhm resistor from a source that sweeps 0 to VDD in 400 steps, and opens that resistor to 1 TOhm with ``alter`` before it forces the other node. One deck run therefore holds one mismatch sample for both halves of the cell.

Normal operation
----------------

``make signoff`` runs every bench at every corner and bias on the extracted sram_2x2, and 40 mismatch samples of the read bench at tt, 27 C and 1.8 V for the row read_snm_mc. While you work on the cell, run one bench at one corner on the schematic:

.. code-block:: sh

   signoff sim signoff/sram.toml read --corner tt_27_1v80 --schematic

``make margins`` runs the spec checks and writes the tables below into doc/margins-table.rst. ``make mc`` runs the read bench over 1000 fixed-seed mismatch samples at tt, 27 C and 1.8 V and writes their distribution into doc/read-snm-mc.rst.

How the figures are taken
-------------------------

The read and hold post script, ``python3 -m eisberg.benches.butterfly BENCH``, reads the two curves of the butterfly from the run's folder. It finds the largest square in each lobe by Seevinck's rotated-axis form. Along each line Q - QB = c the square's side is the difference in Q between the two curves, and the lobe's square is the largest such difference. The margin is the square of the smaller lobe. A curve that does not fall throughout, a table with a missing column or an unreadable number, and curves that do not cross all fail the run.

The write post script, ``python3 -m eisberg.benches.write``, takes the first word-line voltage at which Q falls below QB, interpolated between the two sweep points around it, and prints VDD less that voltage. A sweep whose cell does not hold Q above QB at WL = 0, or still does at WL = VDD, fails the run (Design review table, finding R6). The sweep has 1000 steps, so the figure resolves about 2 mV.

Results
-------

The tables come from the generated doc/margins-table.rst, which names its run. Every row is met at every corner and bias. The least hold SNM and read SNM lie at ff, 125 C and 1.62 V with VPW at 0 V, and the least write margin at ss, -40 C and 1.62 V with VPW at -0.6 V. A reverse p-well bias raises both SNMs and lowers the write margin.

.. include:: margins-table.rst
   :start-line: 4

The bitcell takes 6.50 um by 1.12 um, 7.28 um2, at the default sizes, against the specification's stretch row of 4.0 um2. At the starting sizes it took 5.1296 um2, and 9.7554 um2 before neighbouring rows shared their contacts. The area bench prints this figure at every corner, and signoff reports the stretch row as missed without gating on it. The bench reads the placement pitch and not the cell's bounding box, because the shapes around a shared contact reach past the cell's frame.

Mismatch
--------

The row read_snm_mc holds the read SNM of 40 fixed-seed samples at tt, 27 C and 1.8 V, at VPW 0 V and -0.6 V. On the kept cell their least was 285.8 mV, in sample 10 at VPW 0 V, in the run that doc/margins-table.rst names.

``make mc`` runs 1000 samples at the same points. It then runs the read bench at every corner without mismatch, picks the corner of least nominal read SNM with ``python3 -m eisberg.reports.worst_corner``, and runs 200 samples there at VPW 0 V and -0.6 V. That corner is the figure that you read first, because the nominal margin is least there. In a run on the kept cell, ``signoff sim signoff/sram.toml read --samples 0`` at all 19 corners on commit 8b637b7 with local changes gave the least nominal read SNM, 240.8 mV, at ff, 125 C and 1.98 V with VPW at 0 V, as doc/margins-table.rst does. The table below gives each run's least sample, mean and sigma, and the mean less six sigma beside the specification's 120 mV. The local changes of the tt run and of the 19-corner run were to the leakage bench, the dnwell ring's drawing code, the new DAC compiler and their tests, none of which the read bench uses, and the XOR of every array's layers before and after them was empty.

At ff, 125 C and 1.98 V with VPW at 0 V, the least of the 200 samples is 206.7 mV and the mean less six sigma is 179.5 mV, 59.5 mV above the limit. The starting cell gave a sigma of 23.5 mV at tt and VPW 0 V in a 1000-sample run on commit 6662ae3. The kept cell, with its wider pull-down and access devices, gives 8.0 mV there.

.. include:: read-snm-mc.rst
   :start-line: 4

The pattern test
----------------

The bench ``pattern`` of signoff/sram.toml is a transient of the whole extracted sram_16x16, the deck build/benches/pattern.sp, which ``make`` writes from the built netlist with ``python3 -m eisberg.benches.pattern deck``. Its word-line drivers, bit-line write drivers, precharge switches and bit-line loads are bench elements, never part of the block. Every storage node starts from a checkerboard set by .ic. The deck writes the inverse pattern row by row, reads every row, holds the array in standby with the word lines low and the bit lines at VDD for the retention cycles, and reads every row again. signoff runs it once for each p-well bias of the row, 0 V and -0.6 V, because the specification's row lists both, and each run spends about 80 s expanding the array. The deck solves with ngspice's KLU solver. Copies of the six pattern runs of the sign-off run of ``.ci/run`` on commit 1f5e191, with KLU added and nothing else changed, took 163 to 170 s each where the default solver took 283 s at tt_27_1v80, and printed every sense and node voltage within 1e-13 V of the default solver's.

The post script, ``python3 -m eisberg.benches.pattern post``, decides each bit from the bit-line differential BL - BLB at the sense instant. A differential under 100 mV either way counts as a failure and is never guessed, and so does a bit read with the wrong sign. After the writes it reads both nodes of every cell, and a cell whose nodes end less than 0.8 VDD apart counts as a failure too. It prints pattern.failures, pattern.least_differential_mv and pattern.least_separation, the least node separation as a fraction of VDD.

.. list-table:: Timing of the pattern bench, in counts of one fixed step
   :header-rows: 1
   :widths: 22 14 12 52

   * - Quantity
     - Steps
     - Time
     - Reason
   * - Step
     - 1
     - 0.2 ns
     - ngspice takes no longer step, and every edge of the bench's sources lasts one step
   * - Cycle
     - 25
     - 5 ns
     - room for a write or a read at the slowest corner, and a transient of 1500 steps a bias
   * - Idle at the start
     - 2 cycles
     - 10 ns
     - lets the operating point settle before the first write
   * - Write drivers on
     - 0 to 20
     - 4 ns
     - hold the bit lines at the data before, during and after the word-line pulse
   * - Write word line
     - 2 to 15
     - 2.6 ns
     - starts once the bit lines hold the data, and ends before the drivers let go
   * - Precharge in a read
     - 0 to 7
     - 1.4 ns
     - restores both bit lines to VDD through 100 ohm switches
   * - Read word line
     - 8 to 20
     - 2.4 ns
     - rises after the precharge opens
   * - Sense instant
     - 11
     - 0.4 ns after the word line reaches VDD
     - inside the bit line's fall, so that the differential follows the read current
   * - Retention
     - 10 cycles
     - 50 ns
     - the array in standby between the two reads
   * - Bit-line load
     -
     - 100 fF
     - the column's sense amplifier, column switch and write driver. Without it the strong cell swings a bit line fully within one step

The sequence is 2 idle cycles, 16 writes, 16 reads, 10 retention cycles and 16 reads, 60 cycles or 300 ns. The transient is bounded by that count of steps.

.. list-table:: The pattern bench on the extracted sram_16x16, from ``signoff sim -j 1 --out build/signoff/pat-CORNER-BIAS signoff/sram.toml pattern --corner CORNER --at vpw=BIAS`` on commit 375782d with the pattern bench's files added
   :header-rows: 1

   * - Corner
     - VPW
     - Failures
     - Least differential
     - Least separation
   * - tt_27_1v80
     - 0 V
     - 0
     - 1322.7 mV
     - 1.000 VDD
   * - tt_27_1v80
     - -0.6 V
     - 0
     - 1234.9 mV
     - 1.000 VDD
   * - ss_m40_1v62
     - 0 V
     - 0
     - 1016.1 mV
     - 1.000 VDD
   * - ss_m40_1v62
     - -0.6 V
     - 0
     - 892.8 mV
     - 1.000 VDD
   * - ff_125_1v98
     - 0 V
     - 0
     - 1552.2 mV
     - 1.000 VDD
   * - ff_125_1v98
     - -0.6 V
     - 0
     - 1496.3 mV
     - 1.000 VDD

The least differential lies 793 mV above the threshold, at ss, -40 C and 1.62 V with VPW at -0.6 V, where the reverse bias raises the access and pull-down devices' threshold.

A second simulation holds the bench. ``make pattern-compare`` runs it on the extracted array and on the netlister's schematic at tt, 27 C and 1.8 V with VPW at 0 V, and ``python3 -m eisberg.benches.pattern compare`` requires no failure in either and the extracted least differential within 15% of the schematic's. The schematic lacks the bit lines' wires, so its differential runs a little higher. In the runs of the table and ``signoff sim -j 1 --schematic`` at the same point, the extracted array gave 1322.7 mV and the schematic 1344.4 mV, 0.984 of it. With twice the bit-line load, which halves the read current's effect, the schematic gave 770.5 mV, so 15% catches a factor of 2. A swapped bit line gives every read the wrong sign, which the failure count catches.

Checks of the figures
---------------------

``tests/test_margin_sims.py`` runs each bench on the schematic at tt, 27 C and 1.8 V with VPW at 0 V and compares it with a second simulation built from the netlister's device lines of sram_bitcell. The hold and read SNMs are compared with Seevinck's noise-source flip, in which a DC voltage raises one inverter's input and lowers the other's until the cell flips, in 0.5 mV steps. The write margin is compared with a word-line sweep of a lone cell whose crossing ngspice's own ``.meas`` finds. The test allows 5 mV for the SNMs and 3 mV for the write margin.

.. list-table:: Figures of ``python3 -m pytest -s tests/test_margin_sims.py`` on commit 822950d
   :header-rows: 1

   * - Figure
     - Bench (mV)
     - Second simulation (mV)
   * - hold SNM
     - 646.5
     - 646.5
   * - read SNM
     - 311.8
     - 311.5
   * - write margin
     - 933.6
     - 933.8

The fault tests/faults/access_widened.patch widens the access device from the kept 1.05 um to 2.10 um in the bitcell's sizes. signoff's faults check plants it in a copy of the project, rebuilds the arrays and must see spec:read_snm fail on the read figure. Read SNM is not monotonic in the access width on a cell with wide NMOS devices (Design review table, finding U1), so the width comes from runs of the read bench on copies of the tree of commit 822950d with the fault's sizes, ``signoff sim signoff/sram.toml read``. At 2.10 um the least read SNM was 64.3 mV at ff, 125 C and 1.98 V with VPW at 0 V, 9 of 57 points under 120 mV, and at 3.15 um it was 56.4 mV. The labels on the storage nodes of every cell of sram_2x2 keep the nodes that the bench probes in the top cell, so the fault fails the figure and not a missing node (Design review table, finding R7).
