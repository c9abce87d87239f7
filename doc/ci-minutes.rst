CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit edab9db, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make, rsync, patch and python3-venv, the project's .venv with requirements.txt, and a look for magic, ngspice, signoff and the kit
     - 16
   * - build
     - sram_2x2, sram_8x8, sram_16x16, sram_32x8 and res_string_5b as GDS, SPICE and Magic views, and the file, grid, same-layout, dummy, tap and dnwell checks
     - 6
   * - test
     - pytest, 229 tests, among them sram_32x32 with its Magic views, the three margin benches beside their second simulations, the leakage bench on the extracted and the schematic sram_16x16, builds and extractions of small blocks for the junction comparison, the extracted string against a hand calculation, and builds under the off-grid edge, dropped-strip, removed-dnwell and missing-dummies faults
     - 183
   * - signoff sram
     - ``signoff run signoff/sram.toml``: the lock, DRC, LVS and extraction of the four arrays, the hold, read and write benches at 19 corners and three biases with 80 mismatch runs of the read bench, the area bench and the leakage bench on sram_16x16 at three corners (spec 599 s in all), and four faults (171 s)
     - 770
   * - signoff tiles
     - ``signoff run signoff/tiles.toml``: the lock, DRC, LVS and extraction of res_string_5b, its linearity bench at three corners with 80 mismatch runs, its goals and the missing-dummies fault
     - 14
   * - all
     - the whole of ``.ci/run``
     - 989

The limit is 60 minutes on two cores, and this run took 16.5 minutes. Earlier runs under the same conditions took 653 s on commit f2b4bd9, before the leakage bench, 996 s on commit 01101a2, with it, and 968 s on commit 39337d3, with the kept cell. The read deck of a run on commit 3dfe55c at tt, 27 C and 1.8 V with VPW at 0 V, rerun alone on one core with signoff's start-up file, took 3.1 s. Without its two sweeps of 401 points it took 0.5 s, so the sweeps take most of the time of the margin benches. One run of the leakage bench spends about 80 s expanding sram_16x16 before its first operating point. The pattern and DAC benches are not built yet.

Setup on a system Python
------------------------

The README's two commands were run on a clean clone of commit d4f1f14 with an empty HOME and PATH set to /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin only, so that ``python3`` was the Debian system Python 3.13.5, which refuses ``pip install`` outside a virtual environment (PEP 668). ``bash scripts/setup.sh && make`` created .venv with that Python, installed requirements.txt into it and built both blocks in 10 s. ``make test`` then passed 135 tests in 40 s. Under the conditions of the table above, ``.ci/run`` on another clean clone of d4f1f14, whose python3 came from the Python version manager, passed in 565 s: setup 8, build 2, test 42 and signoff 513.

The same was repeated on a clean clone of commit edab9db, whose requirements.txt also holds matplotlib. ``bash scripts/setup.sh && make`` took 19 s with the Debian system Python 3.13.5, and ``make test`` passed 229 tests in 181 s.
