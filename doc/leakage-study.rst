Leakage study
=============

The design
----------

The specification's leakage row asks the array's standby current at ff and 125 C to fall at least 2x from VPW at 0 V to the best bias.

In standby WL is at 0 V, BL, BLB and VNW are held at VDD, and the DAC drives VPW. The standby current is the sum of the magnitudes of the currents of every source but ground. These are VDD, the bit-line sources, VNW and the DAC's negative supply VNEG, with the DAC's own supply. Until the DAC exists, VPW's source stands in for VNEG and counts under bias. At VPW 0 V the p-well is ground, so its current does not count. VSS and WL sit at ground and never count. The reference is the array with VPW tied to ground and no DAC, and the saving is that reference over the least standby current over all codes.

The current into VNEG counts as well as VDD's. On a chip with one positive supply, VNEG comes from an inverting charge pump, which draws at least the current that it sinks, so the current that flows from VDD through the p-well to VNEG is paid twice (Adaptive Body Biasing technical note, section 5). A rail above VDD would come from a pump too, so VNW stays at VDD. The cell table below lists each source's current apart, so that you can recount for a separate negative supply.

The n+ junctions to the p-well and the wells answer the bias poorly, so the study cuts their area and edge in three recorded attempts. This document holds the three attempts, each measured on the extracted sram_16x16 with its well diodes, and the decision. The attempts set aside 5 nA for the DAC's own current, and section The array with the DAC measures it.

Where it started
----------------

These runs of one netlister cell start the study. They come from ``python3 -m eisberg.benches.cell_leakage`` on build/spice/sram_bitcell.spice of commit fb76186, at ff and 125 C with gmin 1e-15 S and a .nodeset on Q and QB, rerun on commit dee9555's driver. The second and third netlists are copies of that file edited by hand. One has every AD, AS, PD and PS removed. The other has AS and PS of the pull-downs and pull-ups and AD and PD of the access devices halved. The table rounds the figures of that run, which gave 182.1 and 124.1 pA as written, 149.9 and 29.6 pA without junctions and 173.2 and 90.0 pA halved at 1.62 V, and 229.8 and 135.0 pA as written and 220.9 and 101.0 pA halved at 1.98 V.

.. list-table:: Counted current of one cell before sharing
   :header-rows: 1

   * - Netlist
     - Supply
     - VPW 0 V
     - VPW -0.6 V
     - Ratio
   * - as written
     - 1.62 V
     - 182 pA
     - 124 pA
     - 1.47
   * - as written
     - 1.98 V
     - 230 pA
     - 135 pA
     - 1.70
   * - AD, AS, PD and PS removed (channel leakage only)
     - 1.62 V
     - 150 pA
     - 30 pA
     - 5.06
   * - VSS source, bit-line drain and pull-up source halved
     - 1.62 V
     - 173 pA
     - 90 pA
     - 1.92
   * - VSS source, bit-line drain and pull-up source halved
     - 1.98 V
     - 221 pA
     - 101 pA
     - 2.19

The same deck gave the same figures as written on build/spice/sram_bitcell.spice of commit 15e6eba.

Attempt 1, shared diffusions
----------------------------

The bitcell's lower edge now runs through the centres of its VSS and VDD contacts and its upper edge through the centres of its bit-line contacts. The compiler mirrors every other row, so two neighbouring rows share one diffusion and one contact for VSS, for VDD and for each bit line. Both gates start 0.14 um from the centre of the shared contact, the contact's half width of 0.085 um and the kit's contact-to-gate space of 0.055 um (licon.11). That is as close as the rules allow, against 0.325 um from gate edge to contact centre before and the 0.235 um that the halved estimate assumed.

To bring the gate there, the VSS and VDD met1 rails left the cell. VDD runs on met2 down the middle of each column and VSS on met2 down each column edge, shared with the mirrored column. The tap strips join both on met1 rails and carry VPW and VNW on li rails. The QB jumper stays on met1 and now reaches the left gate's contact, 0.27 um above the edge, with no rail beside it.

.. list-table:: The bitcell before and after
   :header-rows: 1

   * - Figure
     - Before (commit 15e6eba)
     - After, both edges shared
     - After, bit-line edge only
   * - footprint
     - 4.58 x 2.13 um, 9.7554 um2
     - 4.58 x 1.14 um, 5.2212 um2
     - the same
   * - n+ area in the p-well per bit
     - 1.3584 um2
     - 0.8772 um2
     - 1.0628 um2
   * - n+ edge per bit, gate edges included
     - 11.76 um
     - 8.04 um
     - 9.90 um

The footprints come from the area bench of ``signoff run signoff/sram.toml``, on commit 15e6eba before and on commit 13e4649 after. The n+ figures sum the AD, AS, PD and PS of the four n-channel devices that the netlister writes, in build/spice/sram_bitcell.spice of commit 15e6eba and in build/cells after ``make cells`` on commit 6662ae3. The storage-node diffusion grew from 0.2587 to 0.2902 um2 a side, because the pull-up's 0.35 um gate sets the height of the cell's middle, and the VSS and bit-line diffusions shrank far more.

The netlist of each row counts the junctions for its own edges. The cell has four netlist variants, drawn alike: sram_bitcell shares both edges, sram_bitcell_bl only its bit-line edge, sram_bitcell_vss only its VSS edge and sram_bitcell_none neither. ``tests/test_junctions.py`` compares each source or drain net of two extracted blocks that hold all four with Magic's, within 1%.

Cell runs
~~~~~~~~~

.. list-table:: Counted current of one cell, from ``make cell-leakage`` on commit 6662ae3
   :header-rows: 1

   * - Variant
     - 1.62 V, 0 V
     - 1.62 V, -0.6 V
     - Ratio
     - 1.98 V, 0 V
     - 1.98 V, -0.6 V
     - Ratio
   * - both edges shared
     - 174.1 pA
     - 89.2 pA
     - 1.95
     - 221.8 pA
     - 100.2 pA
     - 2.21
   * - bit-line edge only
     - 174.1 pA
     - 101.5 pA
     - 1.72
     - 221.8 pA
     - 112.5 pA
     - 1.97
   * - VSS edge only
     - 183.1 pA
     - 107.1 pA
     - 1.71
     - 230.7 pA
     - 118.1 pA
     - 1.95
   * - neither
     - 183.1 pA
     - 119.4 pA
     - 1.53
     - 230.7 pA
     - 130.4 pA
     - 1.77

The shared cell meets the halved estimate of section Where it started, 1.95 against 1.92 at 1.62 V, because its VSS diffusion is shorter than the estimate assumed. The VSS junction is at 0 V in the reference, so sharing it only lowers the biased current.

Boundary mix
~~~~~~~~~~~~

A tap strip ends the sharing of the rows on both of its sides. With the shorter cell, sram_16x16 needs no strip between its rows. Its strips sit at the top and the bottom, outside the dummy rows, and every diffusion stays within 10.97 um of a tap contact against the kit's 15 um (LU.2, LU.3), by the compiler's ``tap_distances``. At pitch 8 a middle strip would end the sharing of two more rows. The counts come from ``boundary_mix`` of the array compiler, which ``tests/test_array.py::test_boundary_mix_of_sram_16x16`` checks, and count the two edge cells of each row.

.. list-table:: Cells of sram_16x16 by boundary
   :header-rows: 1

   * - Tap pitch
     - Both edges
     - Bit-line edge only
     - VSS edge only
     - Neither
   * - 16, as built
     - 288
     - 36
     - 0
     - 0
   * - 8
     - 252
     - 36
     - 36
     - 0

Array estimate
~~~~~~~~~~~~~~

The estimate weights the cell runs by the mix as built, and counts the dummy cells as cells in standby, although their bit lines float. The dnwell to substrate current comes from benches/dnwell_diode.sp, ``ngspice -b benches/dnwell_diode.sp`` on commit edb7d32, the kit's diode_ps2dn at ff and 125 C sized by the drawn dnwell of sram_16x16, 89.4 um by 26.28 um, 2349.43 um2 with 231.36 um of edge. It draws 14.48 nA at 1.62 V and at 1.98 V. The same deck gives 18.71 nA for the earlier array's 3968.5 um2 and 267.6 um, the failing case of finding S1 in the Design review table. The p-well to dnwell diode, about 2 nA under bias, and the DAC are left out, so the ratios with the dnwell are an upper bound.

.. list-table:: sram_16x16 at ff and 125 C
   :header-rows: 1

   * - Supply
     - Cells, 0 V
     - Cells, -0.6 V
     - Ratio of the cells
     - Ratio with the dnwell
   * - 1.62 V
     - 56.41 nA
     - 29.34 nA
     - 1.92
     - 1.62
   * - 1.98 V
     - 71.86 nA
     - 32.91 nA
     - 2.18
     - 1.82

At pitch 8 the cells alone would give 1.89 and 2.15.

The leakage bench
-----------------

The bench of the three attempts runs the extracted sram_16x16 in standby without the DAC. It is the command bench ``leakage`` of signoff/sweep.toml, ``python3 -m eisberg.benches.leakage build/gds sram_16x16``, which ``make leakage`` runs and whose measuring function ``make factors`` calls. The sign-off's own leakage bench adds the DAC (section The array with the DAC). The command bench writes its deck around the header and the extracted netlist that signoff gives it. The deck joins every word line to one source at 0 V, every BL to one source at VDD and every BLB to another, and holds VDD and VNW at VDD from sources of their own. A bench source drives VPW in place of the DAC.

In standby with VPW at -0.6 V and VDD at 1.98 V, the n+ diffusions of the array at VDD sit 2.58 V reverse from the p-well, as the specification's ranges allow. The Diodes section of the Device Details of the SkyWater SKY130 PDK documentation gives the junction diodes as valid from 0 to 5.0 V, and 2.58 V lies within it. The DAC bench judges its own devices against the same 5.0 V (doc/dac.rst), and no check judges the array's.

No extraction writes the well junctions, so the bench adds a kit diode for each, sized by ``eisberg.benches.wells`` from the block's GDS files. The p-well is the dnwell outside the n-well, and its edge is the perimeter of every p-well island.

.. list-table:: Well junctions of sram_16x16, with their currents at ff, 125 C and 1.62 V
   :header-rows: 1

   * - Junction
     - Diode model
     - Nets
     - Area
     - Edge
     - Current
   * - dnwell to substrate
     - diode_ps2dn
     - VNW to ground
     - 2349.43 um2
     - 231.36 um
     - 14.48 nA
   * - p-well to dnwell, 19 islands
     - diode_pw2dn
     - VPW to VNW
     - 1243.45 um2
     - 1023.04 um
     - 1.53 nA
   * - n-well ring outside the dnwell to substrate
     - diode_ps2nw
     - VNW to ground
     - 93.18 um2
     - 234.56 um
     - 0.24 nA

The currents come from the run that doc/leakage-table.rst names, and are the same at 1.98 V and at every bias. By hand, 1.57 pA per um2 and 46.6 pA per um give the dnwell 14.47 nA, and 0.63 pA per um2 and 0.73 pA per um give the p-well 1.53 nA. ``tests/test_leakage_sims.py`` holds the dnwell's figure to the hand calculation within 2%, and ``tests/test_wells.py`` the sizes to hand calculations on drawn shapes. The n-well edge counts only the ring's outer edge, since its inner edge lies on the dnwell.

The combined model library, which every bench loads, has no n-well to substrate diode. The kit's ngspice library has one, sky130_fd_pr__model__parasitic__diode_ps2nw, and the bench includes it from there. Its two corner parameters scale only its capacitance, so the bench sets them to 1.

Each diode is read by a 0 V source at its cathode. The kit's well diodes have about 1e-9 ohm in series with their anode, and a voltage source on the anode's node then reads its current as numerical noise. A first run of the bench read 5.87 uA into VPW at -0.6 V, where the cells draw about 12 nA. The p-well diode's anode therefore takes a source of its own at the VPW voltage, and the bench adds its current to VPW's under bias.

The bench sets gmin to 1e-15 S and a .nodeset on both storage nodes of all 324 cells. The 256 active cells hold a checkerboard. No tie sets the cells of the dummy rows or the edge cells, whose word lines sit at VSS, and their first node is set low. One ngspice run on one thread solves an operating point at VPW 0 V and, after ``alter``, one at -0.6 V, because each run spends about 80 s expanding the array. Before it runs, the bench checks that the labels of every cell name its two cross-coupled nodes in the extracted netlist. It fails when a bias, a source, a well or a node is missing from the output, when a number is garbled or not finite, and when a cell ends with its nodes less than 0.8 VDD apart.

.. list-table:: Figures of the leakage bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - leakage.i0_na
     - counted current at VPW 0 V, in nA
   * - leakage.ibias_na
     - the least counted current over the biases run, in nA
   * - leakage.best_vpw_v
     - the bias of that least current, in V
   * - leakage.wells_na
     - the well diodes' part of the least current, the p-well diode counted twice under bias
   * - leakage.cells_na
     - the rest of the least current
   * - leakage.array_ratio
     - i0 over the least current, without the DAC
   * - leakage.per_bit_pa
     - the least current over the array's 256 bits, in pA

The bench prints leakage.per_bit_pa at every corner that it runs, for the specification's stretch row leakage_per_bit at tt and 27 C. The least counted current holds the dummy rows' and edge cells' current too, and the bench shares all of it among the 256 bits that you can use, so the figure is a little worse than the active cells' own. Once the DAC drives VPW, the figure becomes the counted current at the chosen code over 256 bits.

The specification's leakage.ratio counts the DAC's current as well, and the bench does not print it until the DAC exists. signoff/sram.toml holds array_ratio as a stretch row of the project's own with the specification's bound of 2, so that every sign-off run prints it at ff and 125 C.

A second simulation checks the bench. ``tests/test_leakage_sims.py`` runs it on the extracted sram_16x16 and on the netlister's schematic at ff, 125 C, 1.62 V and VPW 0 V, and holds the cells' parts within 5% of each other. The two netlists hold the same devices, with junctions that ``tests/test_junctions.py`` holds within 1% per net, and the extraction's capacitors carry no current at an operating point, so 5% leaves room for the junctions and still catches a factor of 2. Both gave 54.304 nA in the run of that test on commit b24cf7e.

Attempt 1 on the extracted array
--------------------------------

.. list-table:: sram_16x16 at ff and 125 C, from ``make leakage`` on commit b24cf7e
   :header-rows: 1

   * - Supply
     - At 0 V
     - At -0.6 V
     - Wells at -0.6 V
     - Cells at -0.6 V
     - Ratio
   * - 1.62 V
     - 70.55 nA
     - 46.86 nA
     - 17.78 nA
     - 29.08 nA
     - 1.51
   * - 1.98 V
     - 85.35 nA
     - 50.33 nA
     - 17.78 nA
     - 32.56 nA
     - 1.70

The wells draw 16.25 nA at 0 V and 17.78 nA at -0.6 V, where the p-well diode's 1.53 nA counts at VNW and again at VPW. No bias reduces them. The cells draw 54.30 nA at 0 V and 29.08 nA at -0.6 V at 1.62 V, and 69.10 and 32.56 nA at 1.98 V.

.. list-table:: Ratio of attempt 1 at ff and 125 C, by method
   :header-rows: 1

   * - Method
     - 1.62 V
     - 1.98 V
   * - cells weighted by the boundary mix, above
     - 1.92
     - 2.18
   * - schematic array, cells alone
     - 1.87
     - 2.12
   * - extracted array, cells alone
     - 1.87
     - 2.12
   * - cells weighted, with the dnwell
     - 1.62
     - 1.82
   * - extracted array with every well diode
     - 1.51
     - 1.70

The schematic rows come from the same bench on build/spice/sram_16x16.spice of commit b24cf7e at ff and 125 C, run with ``eisberg.benches.leakage.measure`` and the schematic's node names. Its cells drew 54.30 and 29.08 nA at 1.62 V and 69.10 and 32.56 nA at 1.98 V, the same to 0.01 nA as the extracted array's. The weighted estimate counts all 324 cells as cells in standby with their bit lines at VDD. In the array the 72 edge cells have dummy bit lines that float, so their access devices draw less in the reference, and the whole array gives 1.87 against 1.92. The schematic and the extracted array agree, because the extraction reproduces the netlister's junctions. The well diodes then take the ratio from 1.87 to 1.51 at 1.62 V.

The bench's sweep of attempt 1 from 0 to -1.2 V at every corner, ``make leakage`` on commit b24cf7e, gave the figures below. doc/leakage-table.rst and benches/pwell-load.csv now hold the sweep of the kept cell. At ff and 125 C the counted current falls steadily down to -1.2 V, where the ratio reaches 1.60 at 1.62 V and 1.83 at 1.98 V. At ss and tt at 125 C, and at every corner at -40 C, the least current lies at 0 V, because the current into VPW under bias, about 13.5 nA at 125 C, outweighs what the bias saves. At ff and 27 C the ratio reaches 3.41 at 1.62 V, at -1.1 V, from a current of 0.40 nA.

Result of attempt 1
~~~~~~~~~~~~~~~~~~~

Attempt 1 does not meet the specification's 2x. On the extracted sram_16x16 with its well diodes, and before the DAC's current is added, it reaches 1.51 at 1.62 V and 1.70 at 1.98 V at -0.6 V.

Attempt 2, the least junction edge
----------------------------------

Attempt 2 cuts every extension that the rules leave slack, in the bitcell and around the array, and keeps the pull-up at 0.42/0.35. A 0.5 um pull-up leaks less on an edited netlist, but compiled it makes the cell taller and its storage-node diffusion longer (Design review table, finding U2).

.. list-table:: Distances of attempt 2
   :header-rows: 1

   * - Distance
     - Before
     - After
     - What sets it
   * - diffusion end past a contact, along the diffusion
     - 0.06 um
     - 0.04 um
     - licon.5a, since every contact's sides hold the 0.06 um of licon.5c in a diffusion 0.42 um wide or wider
   * - gate to the contact beside it
     - 0.055 um
     - 0.055 um
     - licon.11
   * - pull-down diffusion past its gate before it narrows to the access width
     - 0.25 um
     - 0.25 um
     - the kit's diffusion extension past poly. The pull-down is wider than the access device, so the diffusion cannot run straight
   * - word line to the pull-up's diffusion end
     - 0.075 um
     - 0.075 um
     - poly to diffusion space
   * - ring's inner edge to the edge cells' n-diffusion
     - 2.205 um
     - 0.34 um
     - the kit's n+ diffusion to n-well space
   * - ring's inner edge to the bottom strip's p+ taps
     - 0.685 um
     - 0.13 um
     - the kit's p+ tap to n-well space
   * - ring inside and outside the dnwell
     - 1.03 and 0.4 um
     - 1.03 and 0.4 um
     - the kit's n-well overlap of dnwell at the ring and its enclosure of dnwell

The pull-up's drain now runs 0.055 um from its gate to its contact and 0.04 um past it, and the cell is 1.12 um tall instead of 1.14 um. The dnwell no longer reaches 1.3 um past the array. Its ring covers the outer supplies, which hold no diffusion, and the dnwell spans 0.565 um inside the array's sides, 0.745 um below it and 0.405 um above it. The top strip's p+ taps lie lower in the strip than the bottom strip's, so the ring comes 0.625 um into the top strip and 0.285 um into the bottom one.

.. list-table:: Attempt 2 against attempt 1
   :header-rows: 1

   * - Figure
     - Attempt 1
     - Attempt 2
   * - bitcell
     - 4.58 x 1.14 um, 5.2212 um2
     - 4.58 x 1.12 um, 5.1296 um2
   * - n+ area and edge in the p-well per bit
     - 0.8772 um2, 8.04 um
     - 0.8604 um2, 7.96 um
   * - dnwell of sram_16x16
     - 2349.43 um2, 231.36 um
     - 2096.34 um2, 220.28 um
   * - p-well of sram_16x16
     - 1243.45 um2, 1023.04 um
     - 1066.94 um2, 946.80 um
   * - sram_16x16 footprint
     - 2442.6 um2
     - 2191.7 um2
   * - at 1.62 V, 0 V and -0.6 V
     - 70.55 and 46.86 nA
     - 69.25 and 45.13 nA
   * - at 1.98 V, 0 V and -0.6 V
     - 85.35 and 50.33 nA
     - 84.05 and 48.60 nA
   * - wells at -0.6 V
     - 17.78 nA
     - 16.52 nA
   * - ratio at 1.62 and 1.98 V
     - 1.51 and 1.70
     - 1.53 and 1.73

The n+ figures sum the AD, AS, PD and PS that the netlister writes for the four n-channel devices of sram_bitcell, and ``tests/test_netlist.py`` holds the pull-down's source to a hand calculation from the drawn cell. The dnwell and p-well come from ``python3 -m eisberg.benches.wells``, which ``tests/test_wells.py`` holds to the compiler's drawn rectangle and to a hand calculation. The footprints come from the area figures of ``signoff run signoff/sram.toml --only drc,lvs,pex``. The bench figures of attempt 2 come from ``make factors`` on commit 6bc43f8, at its factor 1. Attempt 2 gains 0.03 at each supply, and does not meet the specification's 2x.

Attempt 3, stronger NMOS devices
--------------------------------

The wells hardly answer the cell's size, so a cell whose channel leakage is a larger share of its current answers the bias better. Attempt 3 widens the pull-down and the access device together, by the same factor, through the compiler's size input, on the cell of attempt 2. ``make factors`` builds sram_16x16 at each factor, extracts it with ``signoff extract``, runs the cell deck on its bitcell and the leakage bench on the extracted array at ff and 125 C, and picks the least factor whose ratio reaches 2.1 at both supplies with 5 nA added to the biased current as the DAC's allowance.

.. include:: factor-table.rst
   :start-line: 4

Factor 2.5 is the least that reaches 2.1, with 2.13 at 1.62 V and 2.34 at 1.98 V. Factor 2 reaches 2.13 at 1.98 V but only 1.92 at 1.62 V. The compiler's default sizes are now the pull-down at 1.60/0.15, the access device at 1.05/0.15 and the pull-up at 0.42/0.35. ``signoff run signoff/sram.toml`` passed drc, lvs and pex on both blocks with these sizes in the CI run on commit 39337d3, and every margin row stays met in the run that doc/margins-table.rst names.

.. include:: cell-leakage-table.rst
   :start-line: 4

The cost of each attempt
------------------------

.. list-table:: Each attempt on the extracted sram_16x16
   :header-rows: 1

   * - Figure
     - Attempt 1
     - Attempt 2
     - Attempt 3, kept
   * - bitcell
     - 5.2212 um2
     - 5.1296 um2
     - 7.28 um2
   * - sram_16x16
     - 2442.6 um2
     - 2191.7 um2
     - 3065.0 um2
   * - ff, 125 C, 1.62 V, at 0 V and -0.6 V
     - 70.55 and 46.86 nA
     - 69.25 and 45.13 nA
     - 185.31 and 82.08 nA
   * - ff, 125 C, 1.98 V, at 0 V and -0.6 V
     - 85.35 and 50.33 nA
     - 84.05 and 48.60 nA
     - 231.10 and 93.81 nA
   * - cells, wells and DAC allowance at -0.6 V, 1.62 V
     - 29.08, 17.78 and 5 nA
     - 28.61, 16.52 and 5 nA
     - 59.87, 22.21 and 5 nA
   * - ratio at 1.62 and 1.98 V
     - 1.51 and 1.70
     - 1.53 and 1.73
     - 2.26 and 2.46
   * - ratio with the DAC allowance
     - 1.36 and 1.54
     - 1.38 and 1.57
     - 2.13 and 2.34
   * - per bit at tt, 27 C and 1.8 V, at 0 V and -0.6 V
     - 2.09 and 1.94 pA
     - 2.09 and 1.94 pA
     - 3.05 and 2.00 pA
   * - current out of VPW at -0.6 V and 125 C, ff and ss
     - 13.46 and 13.46 nA
     - 13.03 and 13.03 nA
     - 23.72 and 23.71 nA

The runs are ``make leakage`` on commit b24cf7e for attempt 1 and on commit 822950d for attempt 3, and ``make factors`` on commit 6bc43f8 with ``signoff sim signoff/sram.toml leakage`` at tt_27_1v80, ss_125_1v62 and ss_125_1v98 on the same tree for attempt 2. The current out of VPW holds the cells' p-well current and the p-well diode's. It hardly changes with the FET corner, because the n+ junctions and the p-well diode carry most of it, and ss and 125 C with high resistors is where the DAC's string errs most. The string must keep that load's mid-scale error under 0.25 LSB, 4.84 mV, and its Thevenin resistance there is a quarter of its own, which reads 20% above nominal at ss and 125 C, so its nominal resistance may be at most 4 x 4.84 mV / (1.2 x 23.71 nA), 0.68 MOhm. The 1.2 is the ratio of one 9 um segment's resistance at 125 C with high resistors to its resistance at tt and 27 C, 10722.8 against 8922.9 ohm in ngspice with the kit's models.

Decision
--------

The study keeps attempt 3 at factor 2.5, on the cell of attempts 1 and 2. It is the only attempt that reaches the specification's 2x on the extracted array with its wells, and with 5 nA for the DAC it still gives 2.13 at 1.62 V and 2.34 at 1.98 V. Every margin row stays met, and drc, lvs and pex stay clean. The price is a bitcell 42% larger than attempt 2's, an array 40% larger, about 2.7 times the current at VPW 0 V and 1.8 times at -0.6 V, and a heavier load on the DAC. With the DAC driving VPW and its current counted, the kept cell meets the leakage row at both supplies (section The array with the DAC). You can still build the smaller cell of attempt 2 through the compiler's size input, ``--pd 0.64/0.15 --ax 0.42/0.15``, for the least absolute current where the bias is not used. ``make cell-choice`` builds it, signs it off with drc and lvs and sets both cells side by side at every corner, and the datasheet gives that table in its section Cell choice.

The kept cell's sweep from 0 to -1.2 V at every corner, ``make leakage`` on commit 822950d, gave the figures of this paragraph. doc/leakage-table.rst and the plots below hold its rerun on commit abdbea6, which gives the same figures at 125 C. At ff and 125 C the counted current falls steadily down to -1.2 V, where the ratio reaches 2.71 at 1.62 V and 3.09 at 1.98 V. At tt and 125 C it reaches 1.26 and 1.43 there. At ss and 125 C the least current lies at 0 V, because the p-well's 23.7 nA into VPW outweighs what the bias saves, so the best code there is 0. At 27 C and below the currents are under 3.3 nA at every corner.

.. image:: leakage-125c.png
.. image:: leakage-27c.png
.. image:: leakage-m40c.png

The array with the DAC
----------------------

The sign-off's leakage bench is the deck build/benches/leakage.sp, which ``make`` writes from the built blocks with ``python3 -m eisberg.benches.leakage_dac deck``. It holds the extracted sram_16x16 and the extracted dac_5b, which signoff supplies, with OUT on VPW and VNEG at -0.6 V. One ngspice run a corner solves the reference with VPW tied to ground and no DAC, VPW at -0.6 V from the bench's source for array_ratio, and the DAC driving VPW at codes 0, 31 and 16. The counting rule of section The design applies unchanged: VNEG and the DAC's own VDD count where the DAC drives VPW. The array's p-well diode takes its anode from a source that follows VPW, and the DAC's p-well diode takes a source of its own at -0.6 V (Design review table, V4). Each is read at its cathode and added to the count, with the DAC's n-wells at VDD. The post script, ``python3 -m eisberg.benches.leakage_dac post``, prints the figures.

.. list-table:: The array with the DAC at ff and 125 C, from ``signoff sim -j 2 --out build/signoff/leak-dac signoff/sram.toml leakage --corner ff_125_1v62,ff_125_1v98`` on commit bf70d44
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.98 V
   * - At VPW 0 V, no DAC
     - 185.31 nA
     - 231.10 nA
   * - Best code
     - 31
     - 31
   * - Counted at the best code
     - 83.75 nA
     - 95.50 nA
   * - Cells
     - 59.91 nA
     - 71.64 nA
   * - Array's wells
     - 22.21 nA
     - 22.21 nA
   * - DAC's devices
     - 0.49 nA
     - 0.49 nA
   * - DAC's wells
     - 1.15 nA
     - 1.15 nA
   * - leakage.ratio
     - 2.21
     - 2.42
   * - At code 16
     - 1139.5 nA
     - 1160.8 nA
   * - array_ratio, no DAC
     - 2.26
     - 2.46

The specification's 2x holds at both supplies with the DAC counted. The DAC adds 1.64 nA at code 31, a third of the 5 nA that the attempts set aside, so the ratio falls from 2.26 to 2.21 at 1.62 V and from 2.46 to 2.42 at 1.98 V. The array's wells count the p-well diode twice, because its current leaves VNW and, on the chip, returns through the DAC to VNEG, where the deck reads it at the diode's cathode instead. The DAC's devices exclude the array's current into VPW, which at code 31 returns to VNEG through the DAC. Code 16 stands for codes 1 to 30, where the string draws about 1.1 uA, so its ratio is under 0.2, as the Design review table's case 1 foresaw. At tt, 27 C and 1.8 V in the same bench, the best code is 31 and the counted current 0.51 nA, 1.99 pA a bit, under the specification's 10 pA, in ``signoff sim -j 2 --out build/signoff/leak-dac signoff/sram.toml leakage`` on commit 26d7988.

benches/pwell-load.csv, the DAC bench's load, comes from ``make leakage`` on commit abdbea6, with the bench mended as section The current out of VPW at tt describes. doc/dac.rst compares the DAC loaded by the extracted array with the DAC loaded by that table.

The current out of VPW at tt
----------------------------

At tt, 27 C and 1.8 V with VPW at -0.6 V, the two leakage benches once disagreed on the current out of VPW. The sign-off's deck read 82.08 pA in the sign-off run of commit 3a22baf, and the sweep bench read 8.6 pA in benches/pwell-load.csv from ``make leakage`` on commit aa3e65c. The sweep's column at tt did not follow the bias either, with 8.6 pA at -0.6 V, 4.4 pA at -0.7 V, 11.7 pA at -0.9 V and 3.6 pA at -1.1 V. The counted current at the bias point differed by the same 73 pA, so array_ratio at tt read 1.34 in the deck and 1.53 in the sweep.

Neither figure was the array's. Copies of both decks, as ``signoff sim`` wrote them from the tree of commit 1edd1fa, were edited and run in ngspice on one thread. The reading followed the element that joined VPW to its source, across which the array's few pA drop less than 1e-13 V, instead of the array.

.. list-table:: The current out of VPW at tt_27_1v80 and -0.6 V in edited copies of the two decks
   :header-rows: 1

   * - Deck
     - Out of VPW
   * - sign-off deck, source behind 1 mOhm as built
     - 82.08 pA
   * - the same with abstol 1e-15
     - 82.08 pA
   * - the same, source behind 1 ohm
     - 3.60 pA
   * - the same, source on VPW
     - 9.16 pA
   * - sweep bench, source on VPW as built
     - 8.55 pA
   * - the same, source behind 0.1 mOhm
     - -84.58 pA
   * - the same, source behind 1 mOhm
     - 81.51 pA
   * - the same, source behind 10 mOhm
     - -3.06 pA
   * - sweep bench, VPW at 0 V and every other source 0.6 V higher
     - 5.77 pA
   * - sign-off deck, VPW at 0 V and every other source 0.6 V higher
     - 6.37 pA

A reading that changes sign with a tenth of a milliohm is left over from solving a node that sits at -0.6 V, and is not a current of the devices. Moving every other source up by 0.6 V leaves the same circuit with VPW at 0 V, and there both decks read within 0.6 pA of each other. The sweep's column then rises smoothly with the bias, from 4.52 pA at -0.1 V to 7.31 pA at -1.2 V. The 0.6 pA left is the sign-off deck's open path to the DAC's output, 1 TOhm across 0.6 V.

Both benches now hold VPW at ground where its current is read, and return every other source to a node ``ref``, which a source holds at the parameter ``shift``, minus the bias. The .nodeset values of the storage nodes are written as ``shift`` plus their level, and each bias sets ``shift`` with ``alterparam`` and parses the circuit again with ``reset`` before its operating point, about 40 s more for each bias on the extracted array. Two simpler ways failed. In ``make leakage`` on commit 40c8cb2 each bias was an operating point of its own, started from .nodeset values written for ``shift`` at 0, and one dummy row's edge cell settled at its metastable point at ff, -40 C and 1.98 V at five of the twelve biases, with both nodes at 0.76 V. The bench's check of the storage nodes failed that run. A dc sweep of ``ref``, in which each step starts from the last solution, left the dummy row's cells at their metastable point at -0.6 to -0.9 V and at -1.2 V, and at every bias from -0.1 V on with 0.02 V steps or an iteration limit of 1000, in runs of edited copies of the deck. Where the DAC drives VPW, ``shift`` is 0, and the deck reads the array's current into the DAC through a 0 V source behind the closed 1 mOhm switch. The deck solves the reference and the three codes first and the bias last, since the new parse undoes the codes' ``alter`` lines. Its open switches are 1 POhm, which leaves 0.6 fA. No tolerance of either bench changed.

``make leakage-compare``, which ``.ci/run`` runs after the sign-off, runs the sweep bench at 0 V and -0.6 V on the cells of the sign-off's own leakage runs at tt_27_1v80 and ff_125_1v98, and holds its current out of VPW and its counted currents at both points within 5% of the deck's. On the sign-off run of commit abdbea6 it gave these figures.

.. list-table:: The two leakage benches on the sign-off run of commit abdbea6, from ``make leakage-compare``
   :header-rows: 1

   * - Figure
     - Corner
     - Sign-off deck
     - Sweep bench
   * - out of VPW at -0.6 V
     - tt_27_1v80
     - 5.7683 pA
     - 5.7678 pA
   * - counted at -0.6 V
     - tt_27_1v80
     - 505.19 pA
     - 505.24 pA
   * - counted at 0 V
     - tt_27_1v80
     - 782.08 pA
     - 782.01 pA
   * - out of VPW at -0.6 V
     - ff_125_1v98
     - 21.862 nA
     - 21.862 nA
   * - counted at -0.6 V
     - ff_125_1v98
     - 93.810 nA
     - 93.810 nA
   * - counted at 0 V
     - ff_125_1v98
     - 231.1 nA
     - 231.1 nA

array_ratio at tt now reads 1.548 in the sign-off run and 1.548 in the sweep at -0.6 V, where it read 1.34 and 1.53 before. The sweep's least current at tt now lies at -1.2 V, with a ratio of 1.577, in doc/leakage-table.rst. The datasheet's tt figures come from that table.

``make vpw-currents`` breaks the current out of VPW at -0.6 V into the nfets' body currents, on the schematic of sram_16x16 with the sweep bench's deck. It prints the BSIM4 junction, GIDL, impact-ionisation and gate-to-body currents of the four nfets of one cell of each kind, the active cells, their rows' edge cells, the dummy rows' cells and their edge cells, and adds them up by the number of each. It fails unless the sum lies within 5% of the bench's own reading. doc/vpw-currents-table.rst holds its figures.

.. include:: vpw-currents-table.rst

At tt, 27 C and 1.8 V the sum of the nfets matches the bench's 5.768 pA to four digits. The junctions draw 1.996 pA. The ngspice gmin of 1e-15 S across each of the 2,592 nfet junctions adds 3.760 pA, more than the junctions themselves, and impact ionisation in the channels 0.012 pA. By hand, an active cell holding Q high has 12.0 V of reverse bias over its eight junctions (3.0 V at the left pull-down, 1.2 V at the right, 4.8 V and 3.0 V at the access devices), so gmin carries 12 fA a cell and 3.89 pA over the 324 cells, 3% above the bench's figure, since the edge cells' floating bit lines sit below VDD. GIDL and gate current read 0, because the kit's nfet_01v8 models set agidl to 0 and igbmod to 0 in every bin. The p-well diode adds 0.024 pA at a source of its own. The count at the bias is 0.51 nA, so the whole current out of VPW is about 1% of it and gmin's share 0.7%. At ff, 125 C and 1.98 V the junctions carry 21.8 nA of the 21.9 nA, the channels 53 pA and gmin 4 pA, and the p-well diode adds 1.90 nA.
