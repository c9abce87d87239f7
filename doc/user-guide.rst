User guide
==========

The design
----------

The array is a 6T SRAM whose NMOS devices sit in an isolated p-well over deep n-well. You hold VNW at VDD and drive VPW from 0 V down to a negative bias in standby, which lowers the leakage of the n-channel devices. The compiler builds every array from a small set of cells drawn in Python, and writes each cell once as GDS and once as SPICE.

The bitcell is a thin cell on logic rules. Its two n-diffusion columns sit at the cell's sides and its n-well column in the middle, so that the n-well runs in columns along the bit lines. The bit lines BL and BLB run on met2 over the n-diffusion. The word line is poly across the cell, strapped to met1 at both ends of each row. VDD and VSS are met1 rails along the bottom of the cell. Q reaches the right gate through li and a poly stub, and QB reaches the left gate through a met1 jumper. The cell has no tap.

.. list-table:: Starting device sizes (W/L in um)
   :header-rows: 1

   * - Device
     - Model
     - Size
   * - pull-down
     - sky130_fd_pr__nfet_01v8
     - 0.64/0.15
   * - access
     - sky130_fd_pr__nfet_01v8
     - 0.42/0.15
   * - pull-up
     - sky130_fd_pr__pfet_01v8
     - 0.42/0.35

An array of R rows and C columns stacks, from the bottom up, a dummy row, a tap strip, the R bitcell rows with a tap strip after every P rows and after the last, and a dummy row. Each row holds an edge cell, the C bitcells and the edge cell mirrored. Columns alternate in x and rows in y.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Contents
   * - sram_bitcell
     - two pull-downs, two access devices, two pull-ups
   * - sram_edge
     - four vertical met2 supplies (VNW, VPW, VDD, VSS), a dummy bitcell whose word line is tied to VSS, and the word-line strap with its met1 pad
   * - sram_edgetie
     - the edge cell of a dummy row, whose strap ties the row's word line to VSS
   * - sram_tap
     - p+ taps under both n-diffusion columns on the VPW rail, an n+ tap in the n-well column on the VNW rail, bit lines passing through
   * - sram_tapend
     - the tap strip under the edge cell, its rails joined to the vertical VPW and VNW supplies
   * - sram_activerowC, sram_dummyrowC, sram_taprowC
     - one row of C columns
   * - sram_RxC
     - the array, with dnwell under all of it and its n-well ring

The n-well columns reach the n-well ring through the dnwell's edge, so n-well, ring and dnwell form the net VNW. Each p-well column between two n-well columns is tapped in every tap strip.

Normal operation
----------------

You build the arrays with ``make``. It writes build/gds, build/spice and build/mag, one file a cell, and runs the file check over them and over tests/cases. A single array comes from the command line.

.. code-block:: sh

    python3 -m eisberg.cli --pitch 8 --mag 16x16

.. list-table:: Inputs of the command line
   :header-rows: 1

   * - Input
     - Accepted range
   * - shape RxC
     - 1 to 32 rows and 1 to 32 columns
   * - --pitch
     - 1 to the row count, and no longer than the pitch that keeps every diffusion nearer than 15 um to a tap contact (LU.2, LU.3), which is 13 rows at the starting sizes; by default 8, or the row count if fewer
   * - --pd, --ax, --pu
     - W/L in um, W at least 0.42 um and L at least 0.15 um, on the 0.005 um grid
   * - --vdd, --temp, --corner
     - 1.60 to 1.98 V, -40 to 125 C, one of tt, ss, ff, sf, fs
   * - --kit
     - sky130

An input outside its range is refused with a message that names it, its value and its range, and nothing is written.

.. list-table:: Ports of sram_RxC
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - WL0 .. WL(R-1)
     - met1, at the left word-line strap
     - word lines, 0 V in standby
   * - BL0 .. BL(C-1), BLB0 .. BLB(C-1)
     - met2, top of each column
     - bit lines, at VDD in standby
   * - VDD, VSS
     - met2, left edge
     - supply and ground
   * - VNW
     - met2, left edge
     - n-well, dnwell and ring, at VDD
   * - VPW
     - met2, left edge
     - isolated p-well, 0 V or the negative bias

sram_2x2 also carries li labels on Q and QB of each of its four cells, named as the flattened schematic names them, for example Xrow0_Xbit1_QB.

Results
-------

.. list-table:: Footprints of the cells. The arrays' figures come from the area figures of ``signoff run signoff/sram.toml`` in the CI run that doc/ci-minutes.rst records, and the bitcell's from the area bench of the same run.
   :header-rows: 1

   * - Cell
     - Footprint
   * - sram_bitcell
     - 4.58 um x 2.13 um, 9.76 um2
   * - sram_2x2
     - 370.9 um2, the n-well ring included
   * - sram_16x16
     - 90.2 um x 45.2 um, 4076.1 um2, the n-well ring included

The bitcell is over the specification's stretch area of 4.0 um2. Logic rules, the poly contact between the two pull-ups and the 0.235 um from that contact to p-diffusion set its width.

The netlister writes AD, AS, PD and PS of every device from its drawn diffusion, the perimeter including the gate edge. The diffusion between pull-down and access is shared, and each device takes half. For the starting sizes, ``signoff extract signoff/sram.toml sram_2x2`` on commit c99a727 wrote the same four values for each of the 96 transistors of sram_2x2, with drain and source as Magic orients them, and a test compares the left pull-down's with a hand calculation.

Sign-off
--------

``make signoff`` runs ``signoff run signoff/sram.toml``. It signs off the blocks that stand alone under the kit's rules, sram_2x2 and sram_16x16, by DRC, LVS and extraction. It runs the hold, read and write benches on the extracted sram_2x2 at every corner and bias, with 40 mismatch samples of the read bench, and it plants the widened-access fault, which the read row must catch. doc/margins.rst describes the benches and gives their figures. Only a last line of SIGNOFF PASS is signed off, and signoff/pending lists every item that is open and why. The leakage, pattern and DAC rows wait for their benches.

The bitcell, the edge cells, the rows and the tap strips are not listed, because they cannot stand alone. The tapless cells have no tap for the kit's nwell.4, LU.2 and LU.3, and a tap strip holds no device for LVS. They are checked inside each block that holds them. Magic extracts a block's layout flat, so LVS compares every device of every child with its size, and the block's DRC covers every shape of its children.

Each SPICE file holds one subcircuit and starts with an ``.include`` line for each child's file, so that you can read any cell on its own, in ngspice too. A file that places a child through two others includes it twice, and ngspice then warns that it ignores the second definition, which comes from the same file.

The file check, ``python3 -m eisberg.checks.files``, fails any view file under the paths you give it that holds more than one cell or exceeds 50 KB, and any file it cannot read. ``make`` runs it on build/gds, build/mag, build/spice and tests/cases. It skips tests/cases/bad, which holds the check's own failing inputs that the tests run it on, and it does not read signoff's own output under build/signoff and build/extracted.
