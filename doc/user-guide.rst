User guide
==========

The design
----------

The array is a 6T SRAM whose NMOS devices sit in an isolated p-well over deep n-well. You hold VNW at VDD and drive VPW from 0 V down to a negative bias in standby, which lowers the leakage of the n-channel devices. The compiler builds every array from a small set of cells drawn in Python, and writes each cell once as GDS and once as SPICE.

The bitcell is a thin cell on logic rules. Its two n-diffusion columns sit at the cell's sides and its n-well column in the middle, so that the n-well runs in columns along the bit lines. The bit lines BL and BLB run on met2 over the n-diffusion. The word line is poly across the cell, strapped to met1 at both ends of each row. VDD runs on met2 down the middle of the cell and VSS on met2 down both of its side edges. Q reaches the right gate through li and a poly stub, and QB reaches the left gate through a met1 jumper. The cell has no tap.

The cell's lower edge runs through the centres of its VSS and VDD contacts and its upper edge through the centres of its bit-line contacts. The compiler mirrors every other row, so two neighbouring rows share one diffusion and one contact for VSS, VDD or each bit line. Every gate starts 0.14 um from the centre of the shared contact beside it, the contact's half width and the kit's contact-to-gate space (licon.11). Shapes around a shared contact reach past the cell's frame, and the mirrored cell draws the same shapes in the same place. The VSS met2 line of the column edge is shared the same way with the mirrored column beside it.

.. list-table:: Device sizes (W/L in um)
   :header-rows: 1

   * - Device
     - Model
     - Default
     - Starting size
   * - pull-down
     - sky130_fd_pr__nfet_01v8
     - 1.60/0.15
     - 0.64/0.15
   * - access
     - sky130_fd_pr__nfet_01v8
     - 1.05/0.15
     - 0.42/0.15
   * - pull-up
     - sky130_fd_pr__pfet_01v8
     - 0.42/0.35
     - 0.42/0.35

The default sizes are the starting sizes with both NMOS devices 2.5 times wider, the least factor with which sram_16x16 meets the leakage study's target. The compiler keeps the sizes as inputs, so you can build the smaller cell with ``--pd 0.64/0.15 --ax 0.42/0.15``.

.. list-table:: What each choice of sizes costs, on the extracted sram_16x16 at ff and 125 C
   :header-rows: 1

   * - Sizes
     - Bitcell
     - sram_16x16
     - At VPW 0 V, 1.62 V
     - At VPW -0.6 V, 1.62 V
     - Ratio at 1.62 and 1.98 V
   * - default
     - 6.50 x 1.12 um, 7.28 um2
     - 3065.0 um2
     - 185.31 nA
     - 82.08 nA
     - 2.26 and 2.46
   * - starting
     - 4.58 x 1.12 um, 5.1296 um2
     - 2191.7 um2
     - 69.25 nA
     - 45.13 nA
     - 1.53 and 1.73

The figures come from ``make factors`` on commit 6bc43f8 and include the well diodes but not the DAC. The smaller cell draws less at every bias, but its current falls too little with the bias to meet the specification's 2x. doc/leakage-study.rst gives the rest of each choice's cost, the per-bit current at 27 C and the load on the DAC among them.

An array of R rows and C columns stacks, from the bottom up, a tap strip, a dummy row, the R bitcell rows with a tap strip after every P rows but the last, a dummy row and a tap strip. Each row holds an edge cell, the C bitcells and the edge cell mirrored. Columns alternate in x and rows in y, so that neighbouring rows meet on like edges and share their diffusions there. A tap strip ends that sharing for the rows on both of its sides, whose diffusion then ends 0.125 um past the contact's centre inside the strip. At the default pitch, which is the row count for up to 16 rows, only the dummy rows lose the sharing of their outer edge.

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Contents
   * - sram_bitcell, sram_bitcell_bl, sram_bitcell_vss, sram_bitcell_none
     - two pull-downs, two access devices, two pull-ups. The four cells are drawn alike, and their netlists count the junctions of a cell that shares both edges, only the bit-line edge, only the VSS edge or neither
   * - sram_edge
     - three vertical met2 supplies (VNW, VPW, VDD), a dummy bitcell whose word line is tied to VSS and whose outer VSS line is the VSS supply, and the word-line strap with its met1 pad. Its dummy bit lines DBL and DBLB are ports, which the compiler joins for two rows that share their bit-line edge. Each boundary variant of the bitcell has its edge cell
   * - sram_edgetie
     - the edge cell of a dummy row, whose strap ties the row's word line to VSS
   * - sram_tap
     - p+ taps under both n-diffusion columns on the VPW li rail, an n+ tap in the n-well column on the VNW li rail, the column's VSS and VDD lines joined to met1 rails, bit lines passing through
   * - sram_tapend
     - the tap strip under the edge cell, its rails joined to the vertical VNW, VPW, VDD and VSS supplies
   * - sram_activerowC, sram_dummyrowC, sram_taprowC
     - one row of C columns, the bitcell rows with the suffix of their boundary variant
   * - sram_RxC
     - the array, with dnwell under all of it and its n-well ring

The n-well columns reach the n-well ring through the dnwell's edge, so n-well, ring and dnwell form the net VNW. Each p-well column between two n-well columns is tapped in every tap strip.

Normal operation
----------------

You build the arrays with ``make``. It writes build/gds, build/spice and build/mag, one file a cell, and runs the file check over them and over tests/cases. A single array comes from the command line.

.. code-block:: sh

    .venv/bin/python -m eisberg.cli --pitch 16 --mag 16x16

.. list-table:: Inputs of the command line
   :header-rows: 1

   * - Input
     - Accepted range
   * - shape RxC
     - 1 to 32 rows and 1 to 32 columns
   * - --pitch
     - 1 to the row count, and no longer than the pitch that keeps every diffusion nearer than 15 um to a tap contact (LU.2, LU.3), which is 24 rows at the starting sizes; by default 16, or the row count if fewer
   * - --pd, --ax, --pu
     - W/L in um, W at least 0.42 um and L at least 0.15 um, on the 0.005 um grid
   * - --vdd, --temp, --corner
     - 1.60 to 1.98 V, -40 to 125 C, one of tt, ss, ff, sf, fs
   * - --kit
     - sky130
   * - --labels
     - no value; label the storage nodes of every cell in the top cell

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

With ``--labels`` the top cell carries an li label on both storage nodes of every cell, named as the flattened schematic names them, for example Xrow0_Xbit1_QB, and XdummyB_XendL_DQ for an edge cell. ``make`` builds sram_2x2 and sram_16x16 with them, so that the benches can set and probe each node in the extracted netlist. The labels raise the GDS file of sram_16x16's top cell from 9.0 KB to 42.1 KB, under the file check's 50 KB.

Results
-------

.. list-table:: Footprints of the cells at the default sizes, from the area figures and the area bench of the CI run that doc/ci-minutes.rst records
   :header-rows: 1

   * - Cell
     - Footprint
   * - sram_bitcell
     - 6.50 um x 1.12 um, 7.28 um2, the pitch at which the rows place it
   * - sram_2x2
     - 30.29 um x 9.59 um, 290.48 um2, the n-well ring included
   * - sram_8x8
     - 69.29 um x 16.31 um, 1130.1 um2, the n-well ring included
   * - sram_16x16
     - 121.29 um x 25.27 um, 3065.0 um2, the n-well ring included
   * - sram_32x8
     - 69.29 um x 44.77 um, 3102.1 um2, the n-well ring included

.. list-table:: Cells of each array by the edges that they share, dummy rows and edge cells included, from the compiler's ``boundary_mix``
   :header-rows: 1

   * - Array
     - Tap pitch
     - Both edges
     - Bit-line edge only
     - VSS edge only
   * - sram_2x2
     - 2
     - 8
     - 8
     - 0
   * - sram_8x8
     - 8
     - 80
     - 20
     - 0
   * - sram_16x16
     - 16
     - 288
     - 36
     - 0
   * - sram_32x8
     - 16
     - 300
     - 20
     - 20

In sram_32x8 the middle strip ends the sharing of the two rows beside it, which share only their VSS edge with the row beyond.

The bitcell is over the specification's stretch area of 4.0 um2. Logic rules, the poly contact between the two pull-ups and the 0.235 um from that contact to p-diffusion set the width of the cell's middle, and the NMOS widths set its sides. At the starting sizes it is 4.58 um x 1.12 um, 5.1296 um2, and before the rows shared their diffusions it was 4.58 um x 2.13 um, 9.7554 um2.

The dnwell lies as close to the rows as the rules allow. Its n-well ring's inner edge keeps the kit's n+ diffusion to n-well space of 0.34 um from the edge cells' dummy bodies and its p+ tap to n-well space of 0.13 um from the tap strips' p+ taps, and the ring covers the outer supplies, which hold no diffusion.

The netlister writes AD, AS, PD and PS of every device from its drawn diffusion, the perimeter including the gate edge. The diffusion between pull-down and access is shared, and each device takes half. Where a cell's edge is shared, each device takes the diffusion from its gate to the edge and no edge is counted across it. Where a tap strip ends the sharing, the device also takes the diffusion's end past the contact. ``tests/test_netlist.py`` compares the left pull-down's source in each variant with a hand calculation and with the drawn GDS. ``tests/test_junctions.py`` builds sram_4x2 at pitch 2 and sram_3x1 at pitch 1, which hold all four kinds of boundary, extracts them with ``signoff extract`` and compares the junction area and edge of every source or drain net, for each device model, with the netlister's within 1%. The planted fault tests/faults/sharing_dropped.patch makes the netlister count every edge as unshared, and the same comparison must then fail.

Views for a chip integrator
---------------------------

``make`` writes a LEF abstract of every block and tile and a behavioural Verilog model of each array and of dac_5b, both from the placement model, with ``python3 -m eisberg.views.build``. The same files are committed, and ``make committed-views`` copies them there after a change to the design.

.. list-table:: Views
   :header-rows: 1

   * - View
     - Built
     - Committed
     - Cells
   * - LEF
     - build/lef/CELL.lef
     - views/lef/CELL.lef
     - the four arrays, dac_5b, res_string_5b, pair_nfet, mirror_nfet, mirror_pfet, decap_mim, diode_pnp
   * - Verilog
     - build/verilog/CELL.v
     - views/verilog/CELL.v
     - sram_2x2, sram_8x8, sram_16x16, sram_32x8, dac_5b
   * - Liberty
     - written by ``make lib`` outside CI
     - views/liberty/CORNER/eisberg.lib
     - sram_8x8, sram_16x16, sram_32x8 and dac_5b, one library for each of the specification's 19 corners

Each LEF is one CLASS BLOCK macro. Its SIZE covers the cell's boundary and every drawn shape, wells included. Its shapes keep the layout's own coordinates, and ORIGIN moves the placement point to the lower left corner of that box. Each port is one PIN that holds every shape of its net on the layer where the port is labelled. A word line runs in poly across its row, so its pin is the two met1 straps at the ends of the row. The bit lines and the supplies are met2 stripes that run the full height of the array's metal, so you reach them at its top or bottom edge. Every other shape on li1, met1, met2 and met3 lies under an OBS rectangle. The writer closes gaps between obstructions only as far as it must to keep the file under 50 KB, and keeps a closed gap half a spacing away from every pin. Each file's second line gives the gap that it closed.

Liberty libraries
~~~~~~~~~~~~~~~~~

``make lib`` writes the libraries from ``python3 -m eisberg.views.liberty``, outside CI, after ``make signoff`` on the same design. It refuses a tree with a local change outside views/liberty and a sign-off run whose build/signoff/sram.commit names another design. It characterises sram_8x8, sram_16x16, sram_32x8 and dac_5b at all 19 corners on the netlists that ``signoff extract signoff/sram.toml`` writes, which are the netlists that signoff simulates, and spreads its runs over LIB_JOBS cores with one ngspice thread a run. Each array runs once for each process from one of its corners, with that process's other corners' temperature and supply set inside the run, because each run spends most of its time on the operating points and reading the netlist. sram_16x16 runs once more at tt_125_1v62 alone, and every figure of that corner must lie within 1% of the stepped run's. The DAC runs once a corner. Each library holds its corner's supply and temperature, each cell's area from its LEF, its supplies as pg_pins and each input's capacitance and leakage power. Its header names the commit of the runs.

You commit the libraries together with tests/faults/lib_corner_swapped.patch, the Liberty fault, which ``make lib`` writes from them. CI never characterises. ``make lib-check`` fails when the libraries' commit is no ancestor of the checked-out one, or when the two differ in more than documents, tests, reports, the pending list and views/liberty itself, so a design change lands with ``make lib`` run again.

.. list-table:: What each library holds
   :header-rows: 1

   * - Figure
     - Source
   * - capacitance of each word line and bit line of each array
     - charge over swing, each input stepped from its standby level to the other rail and back in turn, in one ngspice run for each process with the process's other corners' temperature and supply set inside it
   * - leakage power of each array
     - the same runs' operating point in standby at the corner's chosen VPW, with the array's well diodes, counted as the datasheet counts it
   * - dac_5b capacitance of B0 to B4
     - charge over swing of each bit stepped in turn, one run a corner
   * - dac_5b leakage power at each code
     - the codes table that the DAC bench of the same sign-off run writes at that corner, one group a code selected by ``when`` on B0 to B4, with the array's current into OUT left to the array

The chosen code of each corner and its VPW come from the datasheet's table, and the library's VPW voltage is that VPW. VPW is a pwell pg_pin, VNW an nwell pg_pin and VNEG a ground at -0.6 V. Power is each supply's current times its voltage, VPW's at its own voltage. dac_5b's cell leakage is the mean over its codes. No cell has logic or timing arcs that Liberty can state, so all four are marked dont_use and dont_touch.

Pins of each macro
~~~~~~~~~~~~~~~~~~

The tables come from the committed LEF files (``make pin-table``). The DAC's OUT and the tiles' terminals are analog nets, written with USE SIGNAL.

.. include:: pin-table.rst

Simulating the Verilog models
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array model keeps one bit a cell in ``bits[row][column]``, which your testbench may preload or read. It reads VDD but not VPW or VNW.

You drive the bit lines as the array's periphery would. Keep every bit line high at weak strength as a precharge, for example ``assign (weak0, weak1) BL0 = precharge ? 1'b1 : 1'bz;`` on each line, and drive a write at strong strength. While exactly one word line is high, the model pulls the bit line on the 0 side of each column that it reads at pull strength, through a resistive switch, which beats your precharge and loses to your write driver. The model chooses for each column when a word line rises, and holds the choice until the word lines change again.

.. list-table:: What the array model does when a word line rises
   :header-rows: 1

   * - BL and BLB of a column
     - Result
   * - one high and one low
     - write: the bit takes BL, and follows your driver until the word line falls
   * - both high
     - read: the 0 side is pulled low
   * - both floating
     - nothing: the bit is kept
   * - both low, or X on either
     - the bit becomes X

Two word lines high write both rows and drive X on every column that is read. A word line at X makes the written bits of its row X and the reads X. While VDD is not high every bit is X, and a read of an X bit drives X on both bit lines.

The DAC model takes B0 to B4, B0 the least significant, and leaves OUT undriven, because OUT is the analog p-well bias. It gives the selected code in ``code``, whether the output is known in ``known`` (VDD high and no bit X or floating), and the ideal output in ``out_nanovolts``, -code/31 of the magnitude of the parameter VNEG_VOLTS, which is -0.6 V by default.

.. list-table:: Checks of each view
   :header-rows: 1

   * - View
     - Check
     - Run by
   * - LEF
     - signoff's lef check: the size, each pin on its own net's metal, and all metal under a PIN or OBS
     - ``make signoff``, on every cell of signoff/sram.toml and signoff/tiles.toml
   * - LEF and Verilog
     - signoff's rebuilt check: each committed file equals the one that make builds
     - ``make signoff``
   * - LEF
     - the project's tests of the writer on hand-made cells: a net in two pieces, a resistor body, a missing label, the size limit
     - ``make test`` (tests/test_views.py)
   * - Verilog
     - the project's iverilog runs: the pattern bench's sequence on sram_16x16 against the transistor-level reads, random words on every array, two word lines, a low VDD, floating bit lines, and the DAC model at every code against the DAC table
     - ``make test`` (tests/test_views.py)
   * - Verilog
     - yosys reads every model with read_verilog
     - ``make test`` (tests/test_views.py)
   * - Liberty
     - signoff's liberty check: OpenSTA and Yosys read every library, and its voltage, temperature, pins and area agree with the LEF and the Verilog
     - ``signoff run signoff/views.toml`` in ``.ci/run``
   * - Liberty
     - in place of logic and arcs, the DAC bench's INL and DNL rows on dac_5b at every corner, the pattern bench on sram_16x16 and the write and first read of every row on sram_8x8 and sram_32x8, each at the pattern row's three corners at the chosen VPW
     - ``signoff run signoff/views.toml`` in ``.ci/run``
   * - Liberty
     - the stepped point tt_125_1v62 of sram_16x16 against a fresh run there within 1% for every figure
     - ``make lib`` (``python3 -m eisberg.reports.liberty_compare --fresh``), tested in tests/test_liberty.py
   * - Liberty
     - the project's comparisons on the committed libraries: WL0 and BL0 of every array and B0 of dac_5b at tt_27_1v80 against a hand sum of gate, junction and extracted capacitance on CI's own extraction within 30%, and the leakage of sram_16x16 at ff_125_1v98 and tt_27_1v80 and of dac_5b's codes 31 and 16 at ff_125_1v98 against the leakage deck of CI's own sign-off run within 5%
     - ``make lib-check`` in ``.ci/run`` (``python3 -m eisberg.reports.liberty_compare``), tested in tests/test_liberty.py
   * - Liberty
     - the libraries' commit is an ancestor of the checked-out one and holds the same design
     - ``make lib-check`` in ``.ci/run`` (``python3 -m eisberg.reports.liberty_commit fresh``), tested in tests/test_liberty_commit.py

signoff/sram.toml names the models in ``verilog`` of its library. In a run of ``signoff run signoff/sram.toml --only lef,rebuilt`` with two ports of the built dac_5b model swapped, the lef check passed and only rebuilt failed, so signoff does not hold a model's ports to its cell. The project's tests ``test_array_model_ports_follow_the_subcircuit`` and ``test_dac_model_ports_follow_the_subcircuit`` hold them to the placement model's, which the netlister writes as the subcircuit's ports.

Sign-off
--------

``make signoff`` runs ``signoff run signoff/sram.toml``. It signs off the blocks that stand alone under the kit's rules, sram_2x2, sram_8x8, sram_16x16, sram_32x8 and the DAC dac_5b, by DRC, LVS and extraction. It runs the hold, read and write benches on the extracted sram_2x2 at every corner and bias, with 40 mismatch samples of the read bench, the standby leakage bench on the extracted sram_16x16 driven by the extracted dac_5b at the corners of the leakage rows, and the DAC bench on the extracted dac_5b at every corner and over 40 mismatch samples. It plants the widened-access fault, which the read row must catch, the off-grid edge, dropped tap rows and removed dnwell faults, which the project's own checks must catch, the shorted DAC taps, which lvs of dac_5b must catch, and the LEF writer's origin applied twice, which signoff's lef check must catch. doc/leakage-study.rst describes the leakage bench and gives its figures. doc/margins.rst describes the benches and gives their figures. Only a last line of SIGNOFF PASS is signed off, and signoff/pending lists every item that is open and why. The leakage bench drives VPW from the extracted DAC and counts the DAC's current, and the pattern bench writes and reads the whole extracted sram_16x16 at three corners and both biases (doc/margins.rst). doc/dac.rst describes the DAC and its bench.

The bitcell, the edge cells, the rows and the tap strips are not listed, because they cannot stand alone. The tapless cells have no tap for the kit's nwell.4, LU.2 and LU.3, and a tap strip holds no device for LVS. They are checked inside each block that holds them. Magic extracts a block's layout flat, so LVS compares every device of every child with its size, and the block's DRC covers every shape of its children.

Each SPICE file holds one subcircuit and starts with an ``.include`` line for each child's file, so that you can read any cell on its own, in ngspice too. A file that places a child through two others includes it twice, and ngspice then warns that it ignores the second definition, which comes from the same file.

Corner crossings
----------------

The specification's ranges allow corners that its 19 locked corners leave out. signoff/crossings.toml restates the specification's binding rows, the DAC's switching row and the tiles' rows, with the same limits, over 14 of them: sf and fs at -40 and 125 C and at 1.62 and 1.98 V, ss at -40 and 125 C and 1.62 V with low resistors and capacitors, ff at -40 and 125 C and 1.98 V with high ones, and tt at 27 C and 1.8 V with high and with low ones. signoff accepts an analog configuration only with a typical corner, so the file restates tt_27_1v80 as well, and the study does not run it. ``tests/test_crossings.py`` fails when a restated limit differs from the locked one or a binding row is left out.

``make crossings-runs`` runs once, outside CI, on CROSSINGS_JOBS cores with one ngspice thread a run. It first sweeps the p-well of the extracted sram_16x16 from 0 to -1.2 V at every crossing and writes build/crossings/pwell-load.csv, which the DAC bench reads through ``--table``. Then it runs the hold, read and write benches of sram_2x2 at VPW 0 and -0.6 V and the DAC bench of dac_5b at every crossing, with 40 mismatch samples for the rows read_snm_mc, dac_inl_mc and dac_dnl_mc, the leakage deck of sram_16x16 driven by dac_5b at the six crossings at 125 C, and the string and mirror benches at the six crossings that set the resistors and capacitors. The pattern bench does not run there. ``make crossings-doc`` then writes doc/crossings.rst, which gives each row's worst figure at every crossing with its margin beside the worst figure of the locked corners from ``make signoff``. It refuses runs on local changes and a sign-off run of another design.

``make crossings`` on commit 9ce343b took 58 minutes on six jobs, about 320 core-minutes, most of them in mismatch samples. signoff also ran samples of the hold and write benches, whose figures no row reads, because one command runs all four benches. Every binding row held at every crossing where it ran. The ratio of leakage_ratio stayed above 2 at ff_125_1v98_rchigh, the one crossing at ff and 125 C, and fell below 1 at fs_125_1v62, fs_125_1v98 and ss_125_1v62_rclow, where code 0 draws the least and no row binds (doc/crossings.rst).

Layout checks
-------------

``make`` runs six checks of its own on the views it writes. Each fails on a missing, empty or unreadable file.

.. list-table:: Layout checks
   :header-rows: 1

   * - Check
     - What it reads
     - Fails when
   * - file, ``eisberg.checks.files``
     - build/gds, build/mag, build/spice and tests/cases/files
     - a view file holds more than one cell or exceeds 50 KB
   * - grid, ``eisberg.checks.grid``
     - the GDS files of each block and of every cell below it
     - any vertex of a shape, any label or any instance's origin lies off the kit's 5 nm grid, or an instance is scaled or turned by other than a right angle
   * - tap, ``eisberg.checks.taps``
     - the GDS files of each array, and its pitch from the compiler's record in build/records
     - a run of active rows between two tap strips, or between a strip and the array's end, is longer than the compiled pitch, or any n diffusion in the p-well lies more than 15 um from a p+ tap, or any p diffusion more than 15 um from an n+ tap
   * - dnwell, ``eisberg.checks.dnwell``
     - the GDS files of each array, and with ``--thick-only`` of each DAC
     - any nfet gate, poly over n diffusion, lies outside dnwell, or in a DAC any such gate under the thick-oxide marker, or the n-well leaves an edge of the dnwell uncovered, which opens the p-well
   * - dummy, ``eisberg.checks.dummies``
     - the GDS files of each resistor string and of each DAC that places one
     - a row of segments lacks an unwired dummy at either end
   * - same layout, ``eisberg.checks.same_layout``
     - each block's GDS files, flattened, and the GDS that Magic writes back from the block's .mag into build/same-layout
     - any layer differs between the two by an XOR, labels aside

signoff checks build/mag, and Magic holds a layout on its own 5 nm grid. It snaps an off-grid shape when it reads the GDS, so a shape 1 nm off would pass sign-off while build/gds kept it. The grid check prints each offender's file, cell, layer and place, and the same-layout check each differing layer with its area and extent. tests/faults/edge_offgrid.patch places the edge cells 1 nm low, and ``tests/test_layout_checks.py`` builds sram_2x2 under it and expects both checks to fail. The patch is also a [[fault]] of signoff/sram.toml, whose command ``make check-grid`` must print the edge cell's origin 1 nm off the grid.

Magic also derives nsdm, psdm and npc from its diffusion and contact types when it writes GDS. scripts/gds2mag.tcl therefore reads the GDS with ``gds maskhints yes``, so that each .mag keeps the drawn implants and Magic writes them back. Where Magic's own implants reach past the drawn ones, the same-layout check fails. It found such a place at every tap strip, where Magic bridged the gap between a p+ tap's psdm and the pull-ups' psdm of the row beside the strip and reached 10 nm into the row's nsdm. Each p+ tap now ends so that its psdm stays the implant space of 0.38 um from the pull-ups' psdm.

The tap check counts a block's active rows by the word-line labels of its top cell and finds its strips by their taps. It measures each distance as the larger of the x and y separations, to 5 nm, and prints the longest run and the farthest diffusion of each well with their places. The compiler writes the record of each array, its shape, tap pitch and sizes, to build/records, so the check holds the layout to the pitch that it was compiled with and not to one read back from it. The dnwell check prints the place of each nfet outside dnwell, and of each stretch of the dnwell's edge that the n-well leaves open.

Two planted faults guard these checks, each a [[fault]] of signoff/sram.toml. tests/faults/tap_rows_dropped.patch makes the compiler drop every second tap strip, counted from the bottom, which leaves sram_16x16 without its top strip and sram_32x8 without its middle one, and ``make check-taps`` must fail. tests/faults/dnwell_removed.patch draws the arrays and the DAC without their dnwell, and ``make check-dnwell`` must fail for sram_16x16 and, in a second [[fault]], for dac_5b. ``tests/test_tap_checks.py`` builds sram_16x16 and sram_32x8 under each and expects both blocks to fail. In a side run of ``signoff run --only drc,lvs`` under each fault, the kit's DRC caught the dropped strips on sram_16x16 only, among them LU.2.1, where the n-well ring now crosses the top dummy row, and LVS found VSS and VNW shorted there. On sram_32x8 both passed. Under the removed dnwell both passed on both blocks, so only the dnwell check catches it.

The tests run the file check on tests/cases/bad, its own failing inputs, and the grid and same-layout checks on the GDS2 text cases of tests/cases/layout. None of the checks reads signoff's own output under build/signoff and build/extracted.
