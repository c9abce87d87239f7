Bias DAC
========

The design
----------

The DAC sets the p-well bias VPW from a string of 31 equal resistor units between ground and the negative reference VNEG. Code k selects the tap k/31 of the way from ground to VNEG. This document holds the string, which is a tile of its own, res_string_5b. The switch tree, the level shifters and the DAC block dac_5b that place it are not built yet.

Each unit is two segments of sky130_fd_pr__res_high_po_0p35 in series, each 0.35 um wide with a 9 um body between its two contact heads. A head holds the kit's 0.19 um by 2.0 um contact slot, so a segment is 13.16 um of poly. The segments stand in two rows of 33 at a pitch of 0.83 um, the kit's 0.48 um resistor space apart.

Every unit places its first segment A in row 0 and its second segment B in row 1 at the mirrored column, so that each unit's centroid is the centre of the array. A linear gradient of the sheet resistance in either direction then adds the same to every unit and cancels to first order. Each row ends in a dummy segment at both sides, drawn like the others and wired to nothing, so that every active segment has a neighbour on both sides.

.. list-table:: Interleaving of the 4-bit string, unit of each segment by column (D is a dummy)
   :header-rows: 1

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - 1
     - D
     - 14
     - 13
     - 12
     - 11
     - 10
     - 9
     - 8
     - 7
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
     - 0
     - D
   * - 0
     - D
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - D

res_string_5b follows the same rule with 31 units in columns 1 to 31: unit k holds column k + 1 of row 0 and column 31 - k of row 1.

Unit k runs from the lower head of A, the tap below it, through A and a met2 track in the channel between the rows to the lower head of B, and through B to its upper head, the tap above it. From there a met3 line runs down over the array to a met2 track in the channel below row 0, which reaches the lower head of the next unit's A. A p+ tap ring on li, the port VSUB, closes the tile. It is 28.98 um by 55.11 um, 1597.1 um2.

.. list-table:: Ports of res_string_5b
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - VLO
     - met2, below the lower channel
     - the low end of the string, the tap of code 0
   * - T1 .. T30
     - met3, the line over the array
     - the tap between units k - 1 and k
   * - VHI
     - met2, above row 1
     - the high end of the string, the tap of code 31
   * - VSUB
     - li, the guard ring
     - the substrate under the string

Normal operation
----------------

You draw the string with ``make``, which runs ``python3 -m eisberg.strings --out build --mag --bits 5``. The command takes the resolution, 4 to 6 bits, and the body length of one segment in um, at least the kit's 0.5 um, on the 0.005 um grid. It refuses any other value with a message that names the input, its value and its range, and writes nothing. The dummy check, ``python3 -m eisberg.checks.dummies build/gds res_string_5b``, fails when a row lacks its dummy at either end or when a dummy reaches metal, and prints each row's state. ``make`` runs it, and the grid and same-layout checks, on the string.

The string's length comes from its load. The kept bitcell's sram_16x16 draws 23.71 nA out of VPW at -0.6 V at ss and 125 C, in benches/pwell-load.csv. The string's Thevenin resistance at mid-scale is a quarter of its own, and at ss and 125 C with high resistors res_high_po_0p35 reads 1.20 times its tt and 27 C value. To keep the load's mid-scale error under 0.25 LSB, 4.84 mV, the string may be at most 4 x 4.84 mV / (1.20 x 23.71 nA), 0.68 MOhm, at tt and 27 C. Segments of 9 um give 614.9 kOhm, which errs by 23.71 nA x 1.20 x 614.9 kOhm / 4, 4.38 mV or 0.23 LSB, at that corner. At codes 1 to 30 the string then draws about 0.98 uA from a 0.6 V reference.

Results
-------

``signoff run signoff/tiles.toml`` signs off res_string_5b by DRC, LVS, which compares each device's kind and length, and extraction. Its bench ``string``, ``python3 -m eisberg.analysis.dac_linearity res_string_5b``, puts 1 V across the extracted string at each corner, reads every tap and the current, and takes each unit's resistance from the voltage across it. The numpy model then gives each tap as a fraction of full scale, the end-point INL and the DNL in LSB. The row string_total binds the string's resistance at tt and 27 C to the 680 kOhm above. The rows of its INL and DNL are stretch rows of the project's own, which the goals of signoff/tiles.toml bound at 0.25 LSB, the share that the project leaves the string of the DAC's 0.5 LSB.

.. list-table:: The extracted string at each corner, from ``signoff run signoff/tiles.toml`` on commit 54d2ea8
   :header-rows: 1

   * - Corner
     - Resistors
     - Total
     - INL
     - DNL
   * - tt_27_1v80
     - nominal
     - 614.9 kOhm
     - 0.00002 LSB
     - 0.00003 LSB
   * - ss_m40_1v62
     - high
     - 659.2 kOhm
     - 0.00002 LSB
     - 0.00003 LSB
   * - ff_125_1v98
     - low
     - 573.9 kOhm
     - 0.00001 LSB
     - 0.00003 LSB

At the corners every unit is drawn alike and no mismatch is drawn, so the INL and DNL are the model's rounding. By hand, from the kit's model card at tt and 27 C, a segment's body is 325 ohm a square over an effective length of 9.247 um and an effective width of 0.32615 um, 9213.9 ohm, and its head adds 345.83 / (0.32615 + 0.1558) = 717.6 ohm. The 62 segments add up to 615.8 kOhm, 0.14% above the extracted total. The sheet resistance over the drawn 9 um by 0.35 um alone would give 518 kOhm, 16% low, because it leaves out the heads and the narrower effective width. ``tests/test_dac_linearity.py`` holds the extracted total to the hand value within 10%.

The mismatch rows string_inl_mc and string_dnl_mc run 40 fixed-seed samples at tt, 27 C and 1.8 V in every sign-off run. ``make mc`` runs 1000.

.. include:: string-inl-mc.rst
   :start-line: 4

.. include:: string-dnl-mc.rst
   :start-line: 4

Checks
------

``tests/test_dac_linearity.py`` checks the model on hand-made ladders. Units of 1.0, 0.6 and 1.4 ohm give the hand INL of 0, 0, -0.4 and 0 LSB and DNL of 0, -0.4 and 0.4 LSB, the largest error placed first or last gives the same figures, a DNL of 0.49 LSB meets 0.5 LSB and 0.51 LSB does not, and a missing unit, a garbled value, a zero or negative resistance and an empty table fail. It applies a linear gradient to the drawn segments' positions. In a run of that test on commit 54d2ea8, a gradient of 0.1% a column left the interleaved string's INL at 1.4e-14 LSB, where the same segments in reading order gave 0.059 LSB, and 1% a row gave 1.4e-14 against 0.075 LSB.

tests/faults/dac_dummies_gone.patch leaves the dummies out of the string. It is a [[fault]] of signoff/tiles.toml, whose command ``make check-dummies`` must report a row without its dummy, and ``tests/test_layout_checks.py`` builds the string under it and expects the dummy check to fail. The dummy check also runs on the cases of tests/cases/layout, a row with both dummies and rows without the left or the right one.

In a side run, res_string_4b and res_string_6b, drawn by the same code, passed drc, lvs and pex of ``signoff run --only drc,lvs,pex`` from a configuration of their own. Only res_string_5b is signed off in CI.
