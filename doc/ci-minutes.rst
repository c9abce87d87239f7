CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit 167342a, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Stage
     - What runs
     - Seconds
   * - setup
     - apt-get for make and rsync, pip for pytest and klayout, and a look for magic, ngspice, signoff and the kit
     - 4
   * - build
     - sram_2x2 and sram_16x16 as GDS, SPICE and Magic views, and the file check
     - 2
   * - test
     - pytest, 45 tests, sram_32x32 with its Magic views and one ngspice operating point of sram_2x2 among them
     - 8
   * - signoff
     - ``signoff run signoff/sram.toml``, the lock and the DRC, LVS and extraction of sram_2x2 and sram_16x16, with no bench for the specification rows yet
     - 8
   * - all
     - the whole of ``.ci/run``
     - 22

The limit is 60 minutes on two cores. The benches of the margin, leakage, pattern and DAC rows will take most of it once they exist.
