CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit b9d031c, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make, rsync and patch, pip for pytest and klayout, and a look for magic, ngspice, signoff and the kit
     - 6
   * - build
     - sram_2x2 and sram_16x16 as GDS, SPICE and Magic views, and the file check
     - 2
   * - test
     - pytest, 133 tests, sram_32x32 with its Magic views, one ngspice operating point of sram_2x2, the three margin benches on the schematic beside their second simulations, the cell leakage deck at one point, and three builds and extractions of small blocks for the junction comparison, one under the dropped-sharing fault, among them
     - 64
   * - signoff
     - ``signoff run signoff/sram.toml``: the lock, DRC, LVS and extraction of sram_2x2 and sram_16x16 (21 s), the hold, read, write and area benches at 19 corners and three biases with 80 mismatch runs of the read bench (663 s), and the widened-access fault (133 s)
     - 796
   * - all
     - the whole of ``.ci/run``
     - 868

The limit is 60 minutes on two cores, and this run took 14.5 minutes. The read deck of a run on commit 3dfe55c at tt, 27 C and 1.8 V with VPW at 0 V, rerun alone on one core with signoff's start-up file, took 3.1 s. Without its two sweeps of 401 points it took 0.5 s, so the sweeps take most of the time of the margin benches. The leakage, pattern and DAC benches are not built yet.

Setup on a system Python
------------------------

The README's two commands were run on a clean clone of commit d4f1f14 with an empty HOME and PATH set to /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin only, so that ``python3`` was the Debian system Python 3.13.5, which refuses ``pip install`` outside a virtual environment (PEP 668). ``bash scripts/setup.sh && make`` created .venv with that Python, installed requirements.txt into it and built both blocks in 10 s. ``make test`` then passed 135 tests in 40 s. Under the conditions of the table above, ``.ci/run`` on another clean clone of d4f1f14, whose python3 came from the Python version manager, passed in 565 s: setup 8, build 2, test 42 and signoff 513.

