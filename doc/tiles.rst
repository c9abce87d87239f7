Analog tiles
============

The analog tiles are primitives that you place beside the array and the DAC: a matched nfet pair, an nfet and a pfet current mirror, a MIM decoupling capacitor and a PNP diode. Each is drawn by ``python3 -m eisberg.compile.tiles`` from the placement model, one cell a file, and each stands alone under the kit's rules. ``make`` builds them at their default sizes, and ``signoff run signoff/tiles.toml`` signs them off with the resistor string.

Every tile with devices in the substrate or a well sits inside a guard ring, a closed tap ring 0.41 um wide on li, contacted along every side, which ties the body of its devices. One generator draws every ring: the p+ rings of res_string_5b, pair_nfet, mirror_nfet and diode_pnp, the n+ ring of mirror_pfet, and the n+ base rings inside diode_pnp. A ring holds no device, so it is not a tile of its own. DRC, LVS and extraction of the tile that holds it sign it off.

The tiles
---------

.. list-table::
   :header-rows: 1

   * - Tile
     - Devices
     - Ports
   * - pair_nfet
     - two nfet_01v8 in ABBA on one strip, a dummy finger at each end, inside a p+ ring
     - D1, D2, G1, G2, S, B
   * - mirror_nfet
     - an nfet_01v8 mirror 1:N, reference and output units interleaved, dummies, inside a p+ ring
     - IN, OUT, S, B
   * - mirror_pfet
     - a pfet_01v8 mirror 1:N, units and dummies as in mirror_nfet, in one n-well inside an n+ ring
     - IN, OUT, S, B
   * - decap_mim
     - cap_mim_m3_1 units in columns and rows, each top plate on met4 and each bottom plate on met3
     - VDD (met4), VSS (met3)
   * - diode_pnp
     - pnp_05v5 devices in a row, each with its own n+ base ring, base and collector on VSS, inside a p+ ring
     - E, VSS

.. list-table::
   :header-rows: 1

   * - Command
     - Inputs and their ranges
     - Default
   * - ``eisberg.compile.tiles pair_nfet``
     - ``--width`` 1 to 20 um, ``--length`` 0.15 to 20 um, ``--fingers`` per device 4 to 16 in steps of 4
     - 2 um, 1 um, 4
   * - ``eisberg.compile.tiles mirror_nfet`` and ``mirror_pfet``
     - ``--width`` 1 to 20 um, ``--length`` 0.15 to 20 um, ``--ratio`` N from 1 to 4
     - 2 um, 2 um, 1:2
   * - ``eisberg.compile.tiles guard_ring_p`` and ``guard_ring_n``
     - ``--width`` and ``--height``, the inner size, 1 to 100 um, for a ring alone that you can look at
     - 5 by 5 um
   * - ``eisberg.compile.tiles decap_mim``
     - ``--width`` and ``--length`` of one unit's plate, 2 to 30 um, ``--columns`` and ``--rows`` 1 to 16
     - 10 by 10 um, 2 by 2 units
   * - ``eisberg.compile.tiles diode_pnp``
     - ``--emitter`` 0.68 or 3.4 um, the kit's two drawn sizes, ``--count`` of devices in parallel 1 to 8
     - 3.4 um, 1

Every length must lie on the 5 nm grid. A finger narrower than the kit's 0.42 um is refused as under the kit's least, and one under 1 um as under the tile's own least, because three met1 lines of 0.23 um with 0.14 um between them run over the diffusion. The decap's plate range is that of the kit's device generator for cap_mim_m3_1, and the kit models pnp_05v5 only at its two drawn emitters. The command refuses any other value with a message that names the input, its value and its range, and writes nothing. A tile at other than its default size takes the sizes into its name, for example ``mirror_nfet_w2000_l1000_4``, ``decap_mim_w5000_l5000_4x2`` or ``diode_pnp_e680_8``.

The pair and the mirror are built from units of two fingers that share their drain, over sources that all units share, so the whole tile is one diffusion strip. The pair places its units A, B, B, A, repeated for 8 and more fingers, so that both devices have the same centroid along the strip. Every finger spans the same width across the strip, so a gradient across it moves both devices alike. That is why the pair is ABBA on one strip and not a cross quad, which would need two strips, a second diffusion edge and crossing gate wires for the same cancellation. Each mirror places its two reference units symmetrically among its 2N output units (R O O R at 1:1, O R O O R O at 1:2). The gates of each device join on a poly spine beside the strip. The dummy fingers' gates reach the ring on li, so they sit at B, and their diffusions at S. The nfets of pair_nfet and mirror_nfet take their body from the p+ ring, labelled B. mirror_pfet draws the same strip in p+ over one n-well that reaches 0.215 um past its n+ ring, and its pfets take their body from that ring, labelled B. You tie S and B of mirror_pfet to VDD, so its dummies sit off with their gates at VDD.

The decoupling tile
-------------------

decap_mim places its units edge to edge, each a cell of its own: a met3 bottom plate 0.14 um past the capacitor on every side (capm.3), the capacitor, via3 cuts 1.5 um apart at least 0.14 um inside it (capm.4), and a met4 top plate over the capacitor. Each plate is strapped to all four edges of its unit by a strap 1 um wide, met3 a quarter of the plate below and left of its middle and met4 a quarter above and right, so that the straps of abutted units meet and both supplies join across the tile and across tiles that you abut. The cuts are sparse so that Magic reads each one as a contact of its own and writes back the same cuts, and so that a unit of 30 um stays a small file.

A tile of bottom plates at the kit's least spacing (1.2 um, capm.2b) fails the kit's density rules, which bound each metal to 60% of the tile (m3.pd.1d). Units of 10 um at that spacing, with their straps, put 82% of the tile under met3. The generator therefore widens the gap between bottom plates, from 1.2 um in steps of 10 nm, until neither met3 nor met4 covers more than 59% of the tile, one point under the kit's bound. The gap is 1.41 um for 2 um units, 3.55 um for 10 um units and 9.55 um for 30 um units, and the tile gives about 1.1 fF a um2 at tt where its plates alone give 2. Half of each gap lies at the tile's edges, so tiles that you abut keep the same gap and the same density. The tile sets density = true in signoff/tiles.toml, and the kit's density deck found met3 at 59.0% and met4 at 56.3% of the default tile.

The diode tile
--------------

diode_pnp places its devices in a row, each a cell of its own: a square p+ emitter of the kit's drawn size, contacted on li and met1, an n+ base ring 0.3 um outside it drawn by the guard ring's generator, an n-well under both that reaches 0.215 um past the base ring, and the pnp marker 0.4 um past the well, where Magic writes it back. The wells lie the kit's 1.27 um apart. A p+ ring 0.5 um outside the wells is the collector and the guard ring, and an li strap above and below each device joins its base ring to it, so base and collector sit on VSS. The emitters join on met1 as E. The collector current returns through the substrate to the ring, which lies 1.425 um outside the emitter's edge.

Sign-off
--------

``signoff run signoff/tiles.toml`` on commit eb2eb7d ended in SIGNOFF PASS. lock, drc, the density rules of decap_mim, lvs, pex, the spec rows, the goals and both faults passed on res_string_5b, pair_nfet, mirror_nfet, mirror_pfet, decap_mim and diode_pnp. lvs compared the MIM units' width and length, and each ring's tap is the body net of the devices that it guards. The grid and same-layout checks of ``make`` run on all six tiles.

An opened ring stays one net, so lvs cannot see it. ``make`` therefore also runs ``python3 -m eisberg.checks.rings`` on the five tiles with a ring. It takes as the guard ring the one closed loop of tap that lies around all the rest of the tile's tap, so that diode_pnp's base rings inside it are the devices' own. It requires the li to close over that loop, an n+ ring to lie in one piece of n-well, and every diffusion to lie inside the ring. It also gives the li resistance from the middle of the ring's left side to the middle of its right side, two half loops in parallel at the kit's 12.8 ohm a square for li. The extraction is C-only, so this figure comes from the drawn loop and not from an extracted resistance.

``make ring-table`` writes the table below from the same check.

.. include:: ring-table.rst

By hand, a ring 0.41 um wide around 5 um has a centre line of 4 x 5.41 um, so each half is 26.4 squares and the two halves in parallel give 12.8 x 26.4 / 2, 169 ohm. The test ``test_ring_resistance_by_hand`` holds the check to that figure.

The pieces of an opened p+ ring meet again through the substrate, and those of an n+ ring through its n-well, so lvs cannot see an opening. The fault ``tests/faults/ring_opened.patch`` leaves the upper half of the left side out of every ring that the generator draws, in the layout only, and its [[fault]] of signoff/tiles.toml expects the ring check to report a ring as open. It passed in the run above, and ``tests/test_tiles.py`` plants it too and requires all five guarded tiles to fail.

Benches
-------

The pair bench, ``python3 -m eisberg.benches.tile_benches pair pair_nfet``, ties each device's gate to its drain and drives 10 uA into each, with S and B at ground. It prints pair.offset_mv, VGS of D1 less VGS of D2. The row pair_offset_sigma takes the sigma over 40 fixed-seed mismatch samples at tt_27_1v80.

The mirror bench, ``python3 -m eisberg.benches.tile_benches mirror mirror_nfet``, drives 10 uA into IN and sweeps OUT from 0.5 to 1.2 V in 10 mV steps. It prints mirror.ratio_error_pct, the largest error of the output current against 2 x 10 uA over the sweep, and mirror.rout_kohm from a straight fit of the output current. At 0.85 V it also prints rout_gds_kohm, the inverse of the summed gds of the output devices, the output current and VIN. For mirror_pfet, the bench ``mirror_p`` runs the same command on that tile with S and B at the corner's supply. It draws 10 uA out of IN, sweeps OUT from 1.2 V to 0.5 V below the supply, and takes every voltage as a drop below the sources, so VIN is the pfets' VSG. The bench fails a run whose operating point ngspice reached only by its transient fallback.

Figures of ``signoff run signoff/tiles.toml`` on commit eb2eb7d, the same as on commit 54c0cb6 for the pair and mirror_nfet:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset sigma
     - VIN (mV)
     - Ratio error (%)
     - Output resistance, fit (kOhm)
     - From gds (kOhm)
   * - tt_27_1v80
     - 2.18 mV, 40 samples
     - 701.0
     - 3.29
     - 730.9
     - 740.6
   * - ss_m40_1v62
     - not run
     - 754.3
     - 3.38
     - 637.2
     - 643.3
   * - ff_125_1v98
     - not run
     - 637.8
     - 3.24
     - 839.7
     - 857.0

The kit gives nfet_01v8 a threshold mismatch of 3.356 mV um over the square root of W L for each finger, scaled by (0.008 x 8 / L + 0.992)(0.035 x 7 / W + 0.965)(0.001 x 56 / (W L) + 0.999), which is 1.179 for a finger 2 um by 1 um. It is the only mismatch parameter of that device. One finger then has a sigma of 3.356 x 1.179 / 1.414, 2.80 mV, a device of four fingers 1.40 mV, and the difference of two devices 1.98 mV. The 40 samples gave 2.18 mV, 10% above, which lies within the spread of a sigma from 40 samples (about 11%). A layout that joined only half the fingers would give 2.8 mV by hand. ``test_common_centroid_cancels_a_gradient`` applies a gradient of 1 uV a nm along the strip to the drawn finger positions. The pair as drawn shows no offset, and the same fingers placed A, A, B, B show 5.1 mV.

At tt_27_1v80 VIN is 701 mV, and the output devices' gds at 0.85 V gives 740.6 kOhm. At 1.2 V the output then carries (1.2 - 0.701) V / 740.6 kOhm, 0.674 uA, more than at OUT = VIN, which is 3.37% of 20 uA. The sweep gave 3.29%, and its fit 730.9 kOhm.

mirror_pfet, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - VSG (mV)
     - Ratio error (%)
     - Output resistance, fit (kOhm)
     - From gds (kOhm)
   * - tt_27_1v80
     - 1258.8
     - 1.28
     - 3038
     - 3304
   * - ss_m40_1v62
     - 1349.3
     - 1.30
     - 3173
     - 3414
   * - ff_125_1v98
     - 1124.6
     - 1.27
     - 2808
     - 3111

The pfets' VSG at 10 uA is 1.26 V against the nfets' 0.70 V, so VSG lies above the whole sweep, and the largest error falls at the sweep's least drop of 0.5 V, where the output carries less than at a drop of VSG. At tt_27_1v80 that is (1.259 - 0.5) V / 3304 kOhm, 0.230 uA, 1.15% of 20 uA by hand from the output devices' gds. The sweep gave 1.28%, and its fit 3038 kOhm, 8% under the gds figure, because the output resistance falls toward the low end of the sweep. ``test_pfet_mirror_against_its_output_devices`` holds both within 15% of these figures, which a factor of 2 would miss. At ss_m40_1v62 and 1.62 V, VSG is 1.349 V, which leaves 0.27 V for the current sink that you connect to IN at the least supply.

The bounds of the project's own rows are stretch rows, printed and gating nothing. The pair's offset sigma may reach 3 mV, 1.5 times the hand figure, which an analog designer accepts for 8 um2 a device and which a layout that loses half its area to mismatch would miss. Each mirror's ratio error may reach 5% over OUT from 0.5 to 1.2 V from its sources, and its output resistance must reach 100 kOhm. At L of 1 um the mirror's output resistance was about 500 kOhm and the error reached 5.4%, so the mirror's default length is 2 um.

The decap bench, ``python3 -m eisberg.benches.tile_benches decap decap_mim``, holds VDD at the corner's supply with VSS at ground and prints decap.leak_pa, the DC current from VDD, at that operating point. An AC run at 1 MHz then gives decap.c_pf, the capacitance from VDD to VSS as the imaginary part of the current over 2 pi f, and decap.c_ff_per_um2, that capacitance over the tile's area.

The PNP bench, ``python3 -m eisberg.benches.tile_benches pnp diode_pnp``, drives 1 uA and then 10 uA into E with VSS at ground and prints both Vbe as pnp.vbe_mv, their difference as pnp.dvbe_mv, and pnp.slope_mv_per_k, the change of Vbe at 1 uA between one kelvin below and one above the run's temperature. It sets those temperatures with ngspice's option temp. A dc sweep of temp is not used, because on an ideal diode it gave a slope 2% under two separate operating points at the same temperatures. The locked corners of the tiles pair each process with one temperature, so the PNP rows run at the tt process at -40, 27 and 125 C, by ``at = {temp = [-40, 27, 125]}``.

Both benches fail a run whose operating point ngspice reached only by its transient fallback, as the mirror bench does.

Figures of ``signoff run signoff/tiles.toml`` on commit 3d6266b, the same on commit eb2eb7d:

.. list-table::
   :header-rows: 1

   * - Corner
     - decap_mim (pF)
     - (fF/um2)
     - Leakage (pA)
   * - tt_27_1v80
     - 0.867
     - 1.133
     - not judged
   * - ss_m40_1v62
     - 0.979
     - 1.280
     - not judged
   * - ff_125_1v98
     - 0.763
     - 0.997
     - 0

.. list-table::
   :header-rows: 1

   * - Process and temperature
     - Vbe at 1 uA (mV)
     - Vbe at 10 uA (mV)
     - Difference (mV)
     - Slope at 1 uA (mV/K)
   * - tt, -40 C
     - 804.1
     - 851.2
     - 47.1
     - -1.795
   * - tt, 27 C
     - 679.6
     - 740.3
     - 60.7
     - -1.918
   * - tt, 125 C
     - 484.6
     - 565.5
     - 80.9
     - -2.055

The kit gives cap_mim_m3_1 2.00 fF a um2 of plate and 0.19 fF a um of its edge at the typical capacitor corner. Four 10 um units then give 4 x (2.00 x 100 + 0.19 x 40) fF, 0.830 pF, by hand. The extracted tile gave 0.867 pF at tt, 4.4% above. The extracted netlist adds 37.0 fF of wiring between the plates, where met4 lies over the bottom plate's edge and the straps, and 6.0 fF from VDD to the substrate, which the bench holds at VSS. The kit's simulation model takes the plate as 0.15 um wider and longer in place of the edge term, which gives 4 x 2.00 x 10.15 x 10.15 fF, 0.824 pF. At ff the capacitor corner is low, 1.78 fF a um2 on a plate 0.055 um larger, which gives 0.720 pF and with the same wiring 0.763 pF, as the run gave. ``test_decap_against_the_kits_area_and_edge_capacitance`` holds the bench's tt figure to the hand figure within 10%.

The leakage is 0 pA at ff, 125 C and 1.98 V, because neither the kit's model of cap_mim_m3_1 nor the extracted netlist holds any path for DC current between the plates, and the tile has no junction. The figure says that the tile adds no modelled leakage. It is no measurement of the dielectric's own leakage, which the kit does not model.

For the diode, the difference of the two Vbe is n kT/q ln 10, 59.61 mV at 27 C with the kit's emission coefficient of 1.0009. The bench gave 60.72 mV, 1.9% more, because the recombination current of the base (ISE, NE = 1.64) takes a larger share of 1 uA than of 10 uA, so the collector currents differ by a little more than ten times. The slope of Vbe at a fixed collector current is (Vbe - Eg - XTI kT/q) / T. With the kit's Eg of 1.125 eV and XTI of 5 for the 3.4 um device and the bench's own Vbe of 679.6 mV at 300.15 K, that is -1.915 mV/K, and the bench gave -1.918 mV/K. ``test_pnp_against_kt_over_q`` holds both within 5%, which a factor of 2 or a swapped sign would miss.

The decap's capacitance row binds at every corner at 0.7 pF at least, the hand figure of 0.830 pF less the kit's low capacitor corner (11%) and a margin of 5%, because a decap is there for its capacitance. A unit lost from the tile would take 0.21 pF. The density row, at least 0.9 fF a um2, and the leakage row, at most 1 pA at ff_125_1v98, are stretch rows. The PNP rows are stretch rows: Vbe from 450 to 900 mV, which any forward junction of this device at 1 to 10 uA over -40 to 125 C meets and an open or shorted emitter misses, a slope from -2.2 to -1.6 mV/K around the hand figures at the three temperatures (-1.807, -1.915 and -2.039 mV/K from the bench's own Vbe), and a difference at 27 C within 5% of 59.6 mV, the hand figure.
