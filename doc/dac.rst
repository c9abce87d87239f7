Bias DAC
========

The design
----------

The DAC sets the p-well bias VPW from a string of 31 equal resistor units between ground and the negative reference VNEG. Code k selects the tap k/31 of the way from ground to VNEG. The block dac_5b holds the string res_string_5b, two string enables, a binary switch tree that selects one of the 32 taps, a level shifter for each bit of the code and an input inverter for each.

.. figure:: dac-5b.png
   :width: 60%

   dac_5b as ``make pictures`` draws it from build/gds. The string lies at the bottom, the p-well island with the tree above it, the shifters' pfets in the n-well at the right of the island, and the input inverters at the far right.

The string's ground end VLO and its VNEG end VHI each sit behind an enable. Code 0 opens the VNEG end, code 31 opens the ground end, and every other code closes both, so that neither end code draws string current. Code 0 then ties OUT to ground and code 31 to VNEG, and both are exact. At codes 1 to 30 the string draws about 0.9 uA and both enables sit in series with it.

Every nfet on VNEG lies in one p-well island over a dnwell. The dnwell's n-well ring is tied to VSS, so the dnwell to substrate junction sits at zero bias, and p+ taps on VNEG ring the inside of the island and cross the tree between its levels. The tree's switches, the enables, the shifters' latches and the enables' decoding gates are thick-oxide nfet_g5v0d10v5 devices, because their gates swing from VNEG to VDD, up to 2.58 V. The shifters' pfets and the decoding gates' pfets are pfet_g5v0d10v5 in an n-well at VDD, 4.5 um from the dnwell (nwell.7). The input inverters are thin-oxide nfet_01v8 and pfet_01v8 on VDD and VSS, outside the thick-oxide marker.

Each bit's shifter takes the bit and its inverse from 0 and VDD to S and SN from VNEG to VDD. Its pfet pair from VDD pulls S up when the bit is high and SN up when it is low, over a cross-coupled nfet latch to VNEG. Level k of the tree pairs the nodes of level k - 1, and each of its switches is closed by S or SN of bit k - 1. The tree's root is OUT.

The enables are decoded from the shifted bits by two thick-oxide NAND gates between VNEG and VDD. The VNEG end's enable takes ENH, the NAND of SN0 to SN4, which is low only when every bit is 0. The ground end's enable takes ENL, the NAND of S0 to S4, which is low only when every bit is 1. Each NAND gate is five series nfets over five parallel pfets, so that an enable's gate swings the full 2.58 V.

.. list-table:: Ports of dac_5b
   :header-rows: 1

   * - Port
     - Layer
     - Use
   * - B0 .. B4
     - met2, at the right edge
     - the code, 0 to VDD, B4 the most significant
   * - OUT
     - met3, at the island's top
     - the selected tap, to the array's VPW
   * - VDD
     - met2, below the shifters
     - the logic supply
   * - VSS
     - met3, left of the island
     - ground, the string's guard ring and the dnwell's ring
   * - VNEG
     - met1, the island's right tap column
     - the negative reference, -0.6 V in standby

The top cell also labels every tap of the string on its met3 above the string (VLO, T1 to T30, VHI), every node of the tree (N1_0 to N4_1), S0 to S4, SN0 to SN4, BN0 to BN4, ENL and ENH, so that a bench can probe each of them under a layout fault.

.. list-table:: Devices of dac_5b
   :header-rows: 1
   :widths: 18 20 10 8 44

   * - Device
     - Model
     - W/L (um)
     - Count
     - Reason
   * - Tree switch
     - nfet_g5v0d10v5
     - 1.12/1
     - 62
     - Its width holds a contact at each of two tap columns 0.83 um apart. Gates swing from VNEG to VDD, so thick oxide. L = 1 um keeps an off switch at about 48 pA at ff and 125 C.
   * - String enable
     - nfet_g5v0d10v5
     - 8/1
     - 2
     - In series with the string at codes 1 to 30. A narrow enable spoils the step from code 0 to 1 (Design review table, V1). 8 um is the specification's least.
   * - Latch nfet
     - nfet_g5v0d10v5
     - 0.42/4
     - 10
     - Weak, so that the pfet pair can flip it. At 0.42/2, 20 to 1 below the pair, the shifter stayed stuck at ss, -40 C and 1.62 V (see Checks).
   * - Pair pfet
     - pfet_g5v0d10v5
     - 4/1
     - 10
     - 38 times the latch's W/L. L of at least 1 um keeps an off pfet at about 1.4 pA at ff and 125 C.
   * - Decoding nfet
     - nfet_g5v0d10v5
     - 1/1
     - 10
     - Five in series for each enable's NAND gate. They only drive a gate.
   * - Decoding pfet
     - pfet_g5v0d10v5
     - 1/1
     - 10
     - Five in parallel for each NAND gate.
   * - Inverter nfet
     - nfet_01v8
     - 0.42/0.5
     - 5
     - Thin oxide on 0 to VDD. L of 0.5 um, where a 0.15 um device leaks 15.4 nA at ff and 125 C.
   * - Inverter pfet
     - pfet_01v8
     - 0.84/0.5
     - 5
     - As the inverter nfet.
   * - String segment
     - res_high_po_0p35
     - 0.35/9
     - 66
     - 62 active segments and 4 dummies, as The string below describes.

Normal operation
----------------

You build the DAC with ``make``, which runs ``python3 -m eisberg.compile.dac --out build --mag --bits 5``. The compiler takes the resolution, 4 to 6 bits, and the body length of one string segment in um, as the string's command does, and refuses any other value with a message that names the input, its value and its range, and writes nothing. It writes dac_5b and each of its cells to its own file, and splits each level of the tree into cells of at most eight switches, so that every file stays under the file check's 50 KB. ``make`` runs the file, grid, same-layout and dummy checks on dac_5b, and the dnwell check, which requires every thick-oxide nfet of the DAC inside the dnwell and the dnwell closed by its ring. The DAC's thin-oxide nfets sit on VSS outside it.

You drive B0 to B4 from 0 and VDD, VDD and VSS from the logic supply, and VNEG at -0.6 V whenever VDD is up. A floating VNEG lets the DAC's p-well rise until a junction to VSS conducts.

Results
-------

``signoff run signoff/sram.toml`` signs off dac_5b by DRC in the kit's KLayout deck and Magic's full rules, by LVS, which compares every device's kind and size, and by extraction. Its footprint, signoff's figure dac_5b.area_um2, is 5288.5 um2, 52.16 um by 101.40 um with the string, in the run that doc/ci-minutes.rst records.

``tests/test_dac.py`` runs the extracted dac_5b unloaded at every code, at ff, 125 C and 1.98 V and at ss, -40 C and 1.62 V, with VNEG at -0.6 V. OUT lies within 1 mV of the tap that each code names. In the run of that test on commit 0f2f9b8, the largest difference was 3 uV, code 0 gave -0.003 mV and code 31 -600.000 mV.

.. list-table:: Current of the extracted dac_5b at its end codes at ff and 125 C, from ``python3 -m pytest -s tests/test_dac.py`` on commit 0f2f9b8
   :header-rows: 1

   * - Supply
     - Code
     - Devices
     - p-well to dnwell
     - n-wells at VDD
     - Total
   * - 1.62 V
     - 0
     - 1.271 nA
     - 0.938 nA
     - 0.215 nA
     - 2.424 nA
   * - 1.62 V
     - 31
     - 0.486 nA
     - 0.938 nA
     - 0.215 nA
     - 1.639 nA
   * - 1.98 V
     - 0
     - 1.279 nA
     - 0.938 nA
     - 0.215 nA
     - 2.432 nA
   * - 1.98 V
     - 31
     - 0.493 nA
     - 0.938 nA
     - 0.215 nA
     - 1.646 nA

The devices' current is what VDD and VNEG draw. The wells' currents come from kit diodes sized by ``eisberg.benches.wells`` from the block's GDS files: the p-well island of 1324.0 um2 and 147.3 um of edge on diode_pw2dn with 0.6 V across it, and the n-wells at VDD on diode_ps2nw. The dnwell to substrate junction sits at 0 V and is left out. At code 31, the best code for standby, the DAC draws 1.64 nA at 1.62 V, under the 5 nA that the Leakage study set aside for it. The p-well island is larger than the plan's 23 um by 13 um, because the tree spans the string's width, and it draws more than half of that.

The DAC bench
-------------

The bench ``dac`` of signoff/sram.toml, ``python3 -m eisberg.benches.dac_bench dac_5b``, runs the extracted dac_5b with VNEG at -0.6 V at every corner of the specification and at the 40 mismatch samples of the rows dac_inl_mc and dac_dnl_mc. At each corner and sample it:

1. reads every series element of the path from ground to VNEG at transistor level. An operating point at code 16 with the load off gives each unit of the string and both enables from the voltage across it and the string's current into VNEG. At every code, 100 nA driven into OUT with the load off gives the tree's on-resistance along the selected path.
2. loads OUT with the array's p-well current against VPW at that corner from benches/pwell-load.csv, as a behavioural current source in the bench. A corner missing from the table, a garbled row or a header that names no commit fails the run.
3. computes every code's loaded output in the numpy model of ``eisberg.benches.dac_linearity``, which holds the units, both enables, the tree's path and the load, and from it the end-point INL and the DNL in LSB. A unit that reads 0 ohm is a measured value, a step of -1 LSB.
4. runs the loaded operating point of every code at transistor level, and fails where codes 0, 1, 7, 8, 15, 16, 23, 24, 30 and 31 differ from the model by more than 0.05 LSB.
5. steps the code from 0 to 31, from 31 to 0 and from 15 to 16, which flips every bit from its opposite state, and counts as stuck every bit whose S and SN have not come within 10% of their rails 50 steps of 1 ns after the step.
6. reads every node at each code's loaded operating point, and fails where a 01v8 device sees more than 1.98 V, the specification's highest supply, from gate to source, gate to drain or drain to source, where a g5v0d10v5 device sees more than the 5.5 V of V_GS that the Device Details of the SkyWater SKY130 PDK documentation give for the 5.0V/10.5V FETs, or where a body junction lies more than 5.0 V reverse or at all forward. The Diodes section of the same Device Details gives the junction diodes as valid from 0 to 5.0 V. The check reads voltages to 1 uV, and judges dac_5b's devices only.

It prints dac.inl_lsb, dac.dnl_lsb, dac.static_ua, the largest current that VDD and VNEG draw together over the codes, dac.error_mv, the largest loaded output error against the ideal tap, dac.stuck_bits and dac.model_gap_lsb, the largest difference of step 4. The project's own binding row dac_switching holds dac.stuck_bits at 0 at every corner. The static current at code 31 includes the array's current, which returns to VNEG through the DAC.

The bench also holds the DAC's well diodes, sized from build/gds as in the leakage bench: the p-well island to its dnwell, whose anode takes a source of its own at VNEG's voltage, and the n-wells at VDD. Each is read at its cathode, so the wells draw nothing through the DAC's nodes and leave its outputs as they were. The bench writes codes.csv in its run folder, with each code's model and transistor-level output, its loaded error, dac.static_ua's sum, the VDD and VNEG currents apart, the array's current that the load source drew into OUT and the two wells' currents. ``make datasheet`` counts every code from it.

The string's dummy segments float by design, and their nodes leave the operating point's matrix singular. ngspice's gmin and source stepping then fail, and at ff, -40 C and 1.62 V a run of ``signoff sim signoff/sram.toml dac --samples 0`` without it, on commit d966a6d with the bench's files added, read an enable of -140 ohm from the point that ngspice gave up on. The bench's decks therefore set ``rshunt``, now to 1000 TOhm, and gmin to 1e-15 S. ngspice puts the shunt on the kit models' inner nodes too, and at 1 TOhm the shunts drew 0.22 nA from VDD and 0.35 nA from VNEG at tt, 27 C and code 31, where the DAC's devices draw 3 pA. ``make datasheet`` found this when it held the DAC's share against the leakage bench's. At 1000 TOhm a run of ``signoff sim signoff/sram.toml dac --samples 0`` gave the same INL, DNL and model gap at every corner to the printed digits, and 0.486 nA for the devices at ff, 125 C and 1.62 V, where the leakage bench gives 0.485 nA.

.. include:: dac-table.rst
   :start-line: 4

.. figure:: dac-ss125.png
   :width: 70%

   The loaded output and the current that VDD and VNEG draw against the code at ss, 125 C and 1.62 V, from the run of the table.

The loaded error is largest at 125 C, where the array's p-well current is largest, and the INL follows it. The largest DNL at every corner but the hot ones is the step from code 0 to 1, where both enables come into series with the string (Design review table, V1). The comparison of step 4 is the second simulation of the model's figures. Its largest difference over the 19 corners in the run of the table was 0.0017 LSB, at ss, 125 C and 1.62 V.

The table load has a second simulation at ff, 125 C and 1.98 V. There the leakage bench drives VPW of the extracted sram_16x16 from the extracted dac_5b at codes 0, 16 and 31 (Leakage study, section The array with the DAC), and ``python3 -m eisberg.reports.load_check build/signoff/sram/spec``, which ``.ci/run`` runs after the sign-off, compares its OUT with the DAC bench's at the same codes. It allows 1 mV. The load moves OUT at code 16 by about 4 mV there, so a table read at 27 C would miss by about 4 mV and a table with its current's sign swapped by about 8 mV. A table read at another corner of 125 C would pass within 1 mV, because the p-well current at 125 C hardly changes with the process corner or the supply, so the check makes sure of the corners by name. It runs at ff_125_1v62 and ff_125_1v98, and it refuses a leakage run whose run.sp names another corner's process, supply, temperature and resistor and capacitor corners in its first line, and a DAC run whose header names another corner. The DAC bench itself reads the table's rows by the corner's name. ``tests/test_dac_bench.py`` swaps each run of one 125 C corner for the other's, in both orders. In the leakage deck the array's p-well diode takes its current from a source that follows VPW (Design review table, V4), so there the DAC carries the cells' current alone, which leaves OUT at code 16 about 0.35 mV lower than with the table, which holds the diode's current too.

The wake-up bench has a second simulation too. ``make wakeup-compare``, which ``.ci/run`` runs after the sign-off, runs ``python3 -m eisberg.reports.wakeup_compare build/signoff/sram/spec`` at ff_125_1v62. It takes the bench's own deck from the sign-off run and writes two decks from it. The first replaces dac_5b by an ideal source that steps VPW from 0 V to -0.6 V at the bench's code step, which gives the charge that the p-well takes and the charge that the array's other sources draw. The second keeps dac_5b and its wells, and loads OUT with a capacitor that holds the p-well's charge at -0.6 V and with the table's p-well current. It compares the second deck's settling time, and the two decks' charges, with the bench's within 10%. On the sign-off run of commit 74f3b8b the p-well took the charge of 2.419 pF, and the comparison gave these figures.

.. list-table:: The wake-up bench and its second simulation at ff_125_1v62
   :header-rows: 1

   * - Figure
     - The bench
     - Second simulation
     - Difference
   * - Time (ns)
     - 448.0
     - 430.3
     - -3.9%
   * - Charge (pC)
     - 4.715
     - 4.529
     - -4.0%
   * - From VNEG (pC)
     - 2.717
     - 2.596
     - -4.4%

A capacitor holds the p-well's charge at its end point, where the junctions' capacitance is lowest, so the lumped load settles a little sooner than the array. ``tests/test_wakeup.py`` holds each figure at 10% and fails it just past 10% and at a factor of 2 either way. The 10% does not catch a time measured from the transient's start rather than from the code step, which would add 20 ns, 4.5%.

.. list-table:: OUT of dac_5b at ff, 125 C and 1.98 V, loaded by the extracted array and by the table
   :header-rows: 1

   * - Code
     - The array (mV)
     - The table (mV)
     - Difference (mV)
   * - 0
     - 0.520
     - 0.623
     - -0.103
   * - 16
     - -305.965
     - -305.614
     - -0.351
   * - 31
     - -599.290
     - -599.228
     - -0.062

The array's column comes from ``signoff sim -j 2 --out build/signoff/leak-dac signoff/sram.toml leakage --corner ff_125_1v98`` on commit 26d7988, and the table's from the run of the table above.

``make mc`` runs the bench over 1000 fixed-seed mismatch samples at tt, 27 C and 1.8 V.

.. include:: dac-inl-mc.rst
   :start-line: 4

.. include:: dac-dnl-mc.rst
   :start-line: 4

The string
----------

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

You draw the string with ``make``, which runs ``python3 -m eisberg.compile.strings --out build --mag --bits 5``. The command takes the resolution, 4 to 6 bits, and the body length of one segment in um, at least the kit's 0.5 um, on the 0.005 um grid. It refuses any other value with a message that names the input, its value and its range, and writes nothing. The dummy check, ``python3 -m eisberg.checks.dummies build/gds res_string_5b``, fails when a row lacks its dummy at either end or when a dummy reaches metal, and prints each row's state. ``make`` runs it, and the grid and same-layout checks, on the string.

The string's length comes from its load. The kept bitcell's sram_16x16 draws 23.71 nA out of VPW at -0.6 V at ss and 125 C, in benches/pwell-load.csv. The string's Thevenin resistance at mid-scale is a quarter of its own, and at ss and 125 C with high resistors res_high_po_0p35 reads 1.20 times its tt and 27 C value. To keep the load's mid-scale error under 0.25 LSB, 4.84 mV, the string may be at most 4 x 4.84 mV / (1.20 x 23.71 nA), 0.68 MOhm, at tt and 27 C. Segments of 9 um give 614.9 kOhm, which errs by 23.71 nA x 1.20 x 614.9 kOhm / 4, 4.38 mV or 0.23 LSB, at that corner. At codes 1 to 30 the string then draws about 0.98 uA from a 0.6 V reference.

``signoff run signoff/tiles.toml`` signs off res_string_5b by DRC, LVS, which compares each device's kind and length, and extraction. Its bench ``string``, ``python3 -m eisberg.benches.dac_linearity res_string_5b``, puts 1 V across the extracted string at each corner, reads every tap and the current, and takes each unit's resistance from the voltage across it. The numpy model then gives each tap as a fraction of full scale, the end-point INL and the DNL in LSB. The row string_total binds the string's resistance at tt and 27 C to the 680 kOhm above. The rows of its INL and DNL are stretch rows of the project's own, which the goals of signoff/tiles.toml bound at 0.25 LSB, the share that the project leaves the string of the DAC's 0.5 LSB.

The string's dummy segments float in the string bench's deck as in the DAC bench's. In ``signoff run signoff/tiles.toml`` on commit 3a22baf, 8 of the 40 mismatch samples of string_inl_mc and string_dnl_mc reached their operating point only by ngspice's transient fallback, after gmin and source stepping failed on a dummy's node. The runs on commits 3a22baf and eb2eb7d both gave sample 40's INL as 0.07506 LSB. The string's deck now shunts every node with 1000 TOhm, as the DAC bench's does, and the runner ``eisberg.spice.ngspice`` fails every run that printed the fallback's note. In the run on commit 74f3b8b no sample fell back, and sample 40's INL read 0.07363 LSB. The tables of 1000 samples below, doc/string-inl-mc.rst and doc/string-dnl-mc.rst, come from ``make mc`` on commit abdbea6, after this change, so no sample in them rests on the fallback. The worst sample, 817, reads 0.08761 LSB of INL as it did in the earlier run on commit 8b637b7.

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

The DAC's level shifter is checked by a transient in ``tests/test_dac.py``. The test holds one shifter's input at the opposite level for the operating point, so that the latch starts in the state opposite to the new input, steps the input at the first of 60 steps of 1 ns, and counts as stuck a direction in which S and SN have not both come within 10% of the 2.22 V swing of their rails by step 50. At ss, -40 C and 1.62 V and at fs, -40 C and 1.62 V, with VNEG at -0.6 V, the shifter flipped up in 7 and 5 steps and down in 6 and 5 steps in the run that the current table names. The same test gives the pair and the latch both 0.42/1 um, the failing case of the Design review table's V2, and expects it stuck both ways, which it was. Hand-made waveforms hold the 10% edge to a case just within and just past it.

A first latch of 0.42/2 um, 20 to 1 below the pair, stayed stuck at ss, -40 C and 1.62 V in the same test. When the input rises, the gate of the pfet that held SN at VDD couples SN up to about 2.27 V, above VDD, and the latch nfet that SN drives then holds S near -0.04 V against the other pfet. The latch of 0.42/4 um flips there in 7 steps. In a sweep of the same test's deck on commit fd7c26a with the DAC's files added, it also flipped at sf, -40 C and 1.62 V in 17 steps, where 0.42/3.5 um took 81 and 0.42/3 um stayed stuck.

tests/faults/dac_taps_shorted.patch draws a met3 bridge between taps T15 and T16 above the string in the layout only. The netlister writes nets from the placement model's declared connections, so the schematic keeps the two taps apart, and lvs of dac_5b must fail. It is a [[fault]] of signoff/sram.toml with fails = "lvs:dac_5b". Its second entry, with fails = "spec:dac_dnl", must see the bench report the bridged unit's DNL of -1 LSB. signoff's faults check plants it in every run of ``.ci/run``, and the run that doc/ci-minutes.rst records caught it both ways. tests/faults/dnwell_removed.patch removes the dnwell from the arrays and the DAC alike. Its second [[fault]] expects the dnwell check to report dac_5b, and ``tests/test_dac.py`` builds dac_5b under it and expects the same. ``tests/test_tap_checks.py`` runs the dnwell check's thick-oxide mode on a thick nfet 0.1 um outside a dnwell, which fails, and on a thin one there beside a thick one inside, which passes.

In a side run on commit 0f2f9b8, dac_4b and dac_6b, compiled by the same code into build/side, passed drc and lvs of ``signoff run --only drc,lvs`` from a configuration that listed them, and the file and same-layout checks. Their footprints were 3095.8 um2 and 10883 um2. Only dac_5b is signed off in CI. ``tests/test_dac.py`` compiles both, counts their devices and refuses 3 and 7 bits, a segment of 0.495 um and lengths off the grid.
