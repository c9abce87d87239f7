CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit 01101a2, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make, rsync, patch and python3-venv, the project's .venv with requirements.txt, and a look for magic, ngspice, signoff and the kit
     - 17
   * - build
     - sram_2x2 and sram_16x16 as GDS, SPICE and Magic views, and the file, grid and same-layout checks
     - 3
   * - test
     - pytest, 178 tests, among them sram_32x32 with its Magic views, the three margin benches on the schematic beside their second simulations, three builds and extractions of small blocks for the junction comparison, sram_2x2 under the off-grid edge fault, and the leakage bench on the extracted and the schematic sram_16x16 (about 145 s of the stage)
     - 227
   * - signoff
     - ``signoff run signoff/sram.toml``: the lock, DRC, LVS and extraction of sram_2x2 and sram_16x16, the hold, read and write benches at 19 corners and three biases with 80 mismatch runs of the read bench, the area bench, the leakage bench on sram_16x16 at three corners (spec 561 s in all), and the widened-access and off-grid edge faults (187 s)
     - 749
   * - all
     - the whole of ``.ci/run``
     - 996

The limit is 60 minutes on two cores, and this run took 16.6 minutes. The run on commit f2b4bd9, before the leakage bench, took 653 s: setup 9, build 3, test 45 and signoff 596. The read deck of a run on commit 3dfe55c at tt, 27 C and 1.8 V with VPW at 0 V, rerun alone on one core with signoff's start-up file, took 3.1 s. Without its two sweeps of 401 points it took 0.5 s, so the sweeps take most of the time of the margin benches. One run of the leakage bench spends about 80 s expanding sram_16x16 before its first operating point. The pattern and DAC benches are not built yet.

Setup on a system Python
------------------------

The README's two commands were run on a clean clone of commit d4f1f14 with an empty HOME and PATH set to /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin only, so that ``python3`` was the Debian system Python 3.13.5, which refuses ``pip install`` outside a virtual environment (PEP 668). ``bash scripts/setup.sh && make`` created .venv with that Python, installed requirements.txt into it and built both blocks in 10 s. ``make test`` then passed 135 tests in 40 s. Under the conditions of the table above, ``.ci/run`` on another clean clone of d4f1f14, whose python3 came from the Python version manager, passed in 565 s: setup 8, build 2, test 42 and signoff 513.

