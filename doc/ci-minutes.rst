CI minutes
==========

``.ci/run`` prints the time of each stage. The table below records one run of it on commit 7e55bbb, in a fresh clone with an empty HOME, a copy of the shared folder beside it and the process held to two cores with ``taskset -c 0,1``.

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
     - 1
   * - test
     - pytest, 41 tests, sram_32x32 with its Magic views among them
     - 1
   * - signoff
     - ``signoff run signoff/sram.toml``: lock, DRC, LVS and extraction of 13 cells; the specification rows have no bench yet
     - 10
   * - all
     - the whole of ``.ci/run``
     - 16

The limit is 60 minutes on two cores. The benches of the margin, leakage, pattern and DAC rows will take most of it once they exist.
