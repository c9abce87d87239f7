CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit e21fc3d, in a fresh clone with an empty HOME and the process held to two cores with ``taskset -c 0,1``, with nothing else running on the machine. All four sign-offs ended in SIGNOFF PASS. CI no longer characterises: it checks the committed Liberty libraries, and the wake-up comparison runs in the background from the end of the sram sign-off, so its minutes fall in the stages around it.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make, rsync, patch and python3-venv, iverilog and yosys where missing, the project's .venv with requirements.txt, and a look for magic, ngspice, signoff, iverilog, vvp, yosys and the kit
     - 23
   * - build
     - the four arrays, res_string_5b, the analog tiles and dac_5b as GDS, SPICE and Magic views, their LEF and Verilog views, the leakage, wake-up and pattern decks, and the file, grid, same-layout, dummy, tap, dnwell and ring checks
     - 20
   * - test
     - pytest, 785 tests, among them the iverilog runs of the Verilog models and the Liberty writer's, commit check's and comparisons' cases
     - 252
   * - signoff sram
     - ``signoff run signoff/sram.toml``: the lock, DRC, LVS, extraction and LEF of the four arrays and dac_5b, the margin benches at 19 corners with 80 mismatch runs of the read bench, the leakage deck with the DAC at three corners, the pattern bench at three corners and two biases, the wake-up bench at two corners, the DAC bench at 19 corners and 40 mismatch samples, the area bench, the rebuilt views and the faults
     - 2111
   * - signoff tiles
     - ``signoff run signoff/tiles.toml``: the lock, DRC with the density rules of decap_mim, LVS, extraction and LEF of the tiles, their benches, their goals, the rebuilt LEF files and two faults; beside it the wake-up comparison
     - 56
   * - lib check
     - ``make lib-check``: the four cells extracted, the libraries' commit held to the design, and eleven comparisons with hand sums and the sign-off run's leakage deck
     - 8
   * - signoff views
     - ``signoff run signoff/views.toml``: the lock, the liberty check of the 19 libraries, the DAC bench at 19 corners and the pattern benches of sram_8x8, sram_16x16 and sram_32x8 at three corners each at the chosen VPW in place of logic and arcs, and the Liberty fault
     - 647
   * - load check
     - the DAC loaded by the extracted array against the DAC loaded by the table, from the sign-off run, at both corners of 125 C
     - 1
   * - wake-up comparison
     - the wait for the background run: one transient of the extracted sram_16x16 under an ideal step and one of dac_5b alone into its lumped load, at ff_125_1v62
     - 0
   * - leakage comparison
     - the sweep bench at 0 V and -0.6 V on the sign-off run's cells at tt_27_1v80 and ff_125_1v98, a corner a core, in the kit's compatibility mode
     - 50
   * - all
     - the whole of ``.ci/run``
     - 3168

The limit is 60 minutes on two cores, and this run took 53 minutes. The sram sign-off still dominates, and within it the leakage deck's operating points, which set every storage node by .nodeset, a cost that has not been cut yet. The views sign-off grew from 322 s to 647 s with the eleven new libraries and the pattern benches of sram_8x8 and sram_32x8. The test stage fell from 531 s to 252 s without the characterisation beside it, and the leakage comparison, whose runs now start in the kit's compatibility mode, from 157 s to 50 s.

The run on commit bb86c7a, which characterised sram_16x16 and dac_5b at eight corners beside the tests, took 3093 s: setup 20, build 13, test 531, sram sign-off 1996, tiles 52, libraries 1, views 322, load check 1, leakage comparison 157. In that run the pattern deck's KLU solver took the sram sign-off from 2694 s in the run on commit 1f5e191 under the same conditions to 1996 s. A run on commit 90ae24f, with the LEF and Verilog views and no Liberty, took 3451 s, with 2811 s of sram sign-off, while other simulations ran on the machine's other cores.

A run on commit 5810c49 characterised all 19 corners: the stepped runs of tt, ss and ff and the run at tt_125_1v62 alone, with the DAC at every corner. Its test stage took 620 s beside that characterisation, whose array runs took 922 s for tt, 458 s for ss, 720 s for ff and 115 s for the lone point, sharing the two cores with the tests and then with the sram sign-off. It was stopped after 49 minutes, still in its sram sign-off, with the views sign-off and the comparisons, about 8 minutes in the run above, still to come. The libraries are therefore made outside CI (section Liberty characterisation).

Earlier records: the run on commit 305ab48 took 2710 s with 232 s of tests and 2160 s of sram sign-off, beside a second CI run on other cores. The sram sign-off took 1730 s on commit 74f3b8b, with other jobs on the other cores. Earlier runs took 1944 s on commit 74f3b8b and 2134 s on commit 4fa5efc, with the wake-up comparison, 989 s on commit edab9db, before the DAC, 1096 s on commit d966a6d, with dac_5b signed off, 1302 s on commit 82fdc6d, with the DAC bench, 1922 s on commit 375782d, with the leakage deck that holds the DAC, 2203 s on commit 0b708fc, with the pattern bench, and 2200 s on commit 1edd1fa, with the decap, PNP and pfet mirror tiles. The DAC bench spent 105 s of one core on its 19 corners in ``make dac-table`` on commit dc8934e, about 5 s a run. The leakage deck with the DAC spends about 80 s expanding the array and 30 s on each of its five operating points. The read deck of a run on commit 3dfe55c at tt, 27 C and 1.8 V with VPW at 0 V, rerun alone on one core with signoff's start-up file, took 3.1 s, and 0.5 s without its two sweeps of 401 points.

Liberty characterisation
------------------------

``make lib`` runs outside CI. Each run is one ngspice thread, so its seconds are core-seconds. The committed libraries come from ``make lib`` on commit 2693a52, whose runs start ngspice in the kit's compatibility mode. It ran with LIB_JOBS at 4 on cores that it shared with ``make signoff`` of the same commit, while a CI run held two other cores, so its times run long. Its 29 runs took 3803 core-seconds in 1068 s of wall time. The run on commit 1072b32, without the mode, ran with LIB_JOBS at 6 on a machine of 8 cores with only the end of its ``make signoff`` beside it, and took 2857 core-seconds in 518 s. Every one of the 3458 figures of the 19 libraries is the same to its printed digits in both runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Corners
     - Seconds on 2693a52
     - Seconds on 1072b32
   * - sram_8x8, ss, tt and ff
     - 6, 7 and 6, stepped
     - 50, 64 and 58
     - 31, 36 and 28
   * - sram_16x16, ss, tt and ff
     - 6, 7 and 6, stepped
     - 609, 739 and 685
     - 412, 518 and 504
   * - sram_32x8, ss, tt and ff
     - 6, 7 and 6, stepped
     - 559, 459 and 410
     - 385, 425 and 369
   * - sram_16x16 at tt_125_1v62 alone
     - 1
     - 88
     - 77
   * - dac_5b, one run a corner
     - 19
     - 82 in all
     - 73 in all

Setup on a system Python
------------------------

The README's two commands were run on a clean clone of commit d4f1f14 with an empty HOME and PATH set to /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin only, so that ``python3`` was the Debian system Python 3.13.5, which refuses ``pip install`` outside a virtual environment (PEP 668). ``bash scripts/setup.sh && make`` created .venv with that Python, installed requirements.txt into it and built both blocks in 10 s. ``make test`` then passed 135 tests in 40 s. Under the conditions of the table above, ``.ci/run`` on another clean clone of d4f1f14, whose python3 came from the Python version manager, passed in 565 s: setup 8, build 2, test 42 and signoff 513.

The same was repeated on a clean clone of commit edab9db, whose requirements.txt also holds matplotlib. ``bash scripts/setup.sh && make`` took 19 s with the Debian system Python 3.13.5, and ``make test`` passed 229 tests in 181 s.
