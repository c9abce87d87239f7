CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit 305ab48, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 2,3``, while a second CI run on commit 6ba7505 held cores 0 and 1. Both sign-offs ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make, rsync, patch and python3-venv, the project's .venv with requirements.txt, and a look for magic, ngspice, signoff and the kit
     - 14
   * - build
     - sram_2x2, sram_8x8, sram_16x16, sram_32x8, res_string_5b, the analog tiles and dac_5b as GDS, SPICE and Magic views, the leakage, wake-up and pattern decks, and the file, grid, same-layout, dummy, tap, dnwell and ring checks
     - 11
   * - test
     - pytest, 586 tests, among them the DAC's builds at 4, 5 and 6 bits, its level shifter's transients and its operating points at every code on the extracted dac_5b, sram_32x32 with its Magic views, the margin benches beside their second simulations, the leakage bench on the extracted and the schematic sram_16x16, the decap, PNP and pfet mirror benches against their hand figures, and builds under the planted faults and the import order under its two planted imports
     - 232
   * - signoff sram
     - ``signoff run signoff/sram.toml``: the lock, DRC, LVS and extraction of the four arrays and dac_5b, the margin benches at 19 corners with 80 mismatch runs of the read bench, the leakage deck with the DAC at three corners, the pattern bench at three corners and two biases, the wake-up bench at two corners, the DAC bench at 19 corners and 40 mismatch samples, the area bench, and the faults
     - 2160
   * - signoff tiles
     - ``signoff run signoff/tiles.toml``: the lock, DRC with the density rules of decap_mim, LVS and extraction of res_string_5b, pair_nfet, mirror_nfet, mirror_pfet, decap_mim and diode_pnp, their benches at three corners with 80 mismatch runs of the string and 40 of the pair, its goals and two faults
     - 37
   * - load check
     - the DAC loaded by the extracted array against the DAC loaded by the table, from the sign-off run, at both corners of 125 C
     - 0
   * - wake-up comparison
     - one transient of the extracted sram_16x16 under an ideal step and one of dac_5b alone into its lumped load, at ff_125_1v62
     - 133
   * - leakage comparison
     - the sweep bench at 0 V and -0.6 V on the sign-off run's cells at tt_27_1v80 and ff_125_1v98, a corner a core
     - 123
   * - all
     - the whole of ``.ci/run``
     - 2710

The limit is 60 minutes on two cores, and this run took 45 minutes. The run on commit 6ba7505 beside it took 2725 s, with 229 s of tests and 2168 s of the sram sign-off. The sram sign-off took 1730 s on commit 74f3b8b, with other jobs on the other cores. Since commit abdbea6 the leakage deck parses the circuit a second time for its bias, about 40 s more a corner. Earlier runs took 1944 s on commit 74f3b8b and 2134 s on commit 4fa5efc, with the wake-up comparison. Earlier runs under the same conditions took 989 s on commit edab9db, before the DAC, 1096 s on commit d966a6d, with dac_5b signed off, 1302 s on commit 82fdc6d, with the DAC bench, 1922 s on commit 375782d, with the leakage deck that holds the DAC, 2203 s on commit 0b708fc, with the pattern bench, and 2200 s on commit 1edd1fa, with the decap, PNP and pfet mirror tiles. Each of the pattern bench's six runs, one a corner and bias, spent 4 to 6 minutes on one core when eight ran side by side on commit 375782d with the bench's files added, for its 1500 steps of 0.2 ns after about 80 s expanding the array. The DAC bench spent 105 s of one core on its 19 corners in ``make dac-table`` on commit dc8934e, about 5 s a run. The leakage deck with the DAC spends about 80 s expanding the array and 30 s on each of its five operating points, about 4 minutes a corner alone on a core. The read deck of a run on commit 3dfe55c at tt, 27 C and 1.8 V with VPW at 0 V, rerun alone on one core with signoff's start-up file, took 3.1 s. Without its two sweeps of 401 points it took 0.5 s, so the sweeps take most of the time of the margin benches.

Setup on a system Python
------------------------

The README's two commands were run on a clean clone of commit d4f1f14 with an empty HOME and PATH set to /usr/local/sbin, /usr/local/bin, /usr/sbin, /usr/bin, /sbin and /bin only, so that ``python3`` was the Debian system Python 3.13.5, which refuses ``pip install`` outside a virtual environment (PEP 668). ``bash scripts/setup.sh && make`` created .venv with that Python, installed requirements.txt into it and built both blocks in 10 s. ``make test`` then passed 135 tests in 40 s. Under the conditions of the table above, ``.ci/run`` on another clean clone of d4f1f14, whose python3 came from the Python version manager, passed in 565 s: setup 8, build 2, test 42 and signoff 513.

The same was repeated on a clean clone of commit edab9db, whose requirements.txt also holds matplotlib. ``bash scripts/setup.sh && make`` took 19 s with the Debian system Python 3.13.5, and ``make test`` passed 229 tests in 181 s.
