Analog tiles
============

The analog tiles are primitives that you place beside the array and the DAC: two guard rings, a matched nfet pair and an nfet current mirror. Each is one cell in one file, drawn by ``python3 -m eisberg.tiles`` from the placement model, and each stands alone under the kit's rules. ``make`` builds them at their default sizes, and ``signoff run signoff/tiles.toml`` signs them off with the resistor string.

The tiles
---------

.. list-table::
   :header-rows: 1

   * - Tile
     - Devices
     - Ports
   * - guard_ring_p
     - a closed p+ tap ring 0.41 um wide on li, contacted along every side
     - VSUB
   * - guard_ring_n
     - a closed n+ tap ring 0.41 um wide on li in an n-well ring 0.84 um wide
     - VNW
   * - pair_nfet
     - two nfet_01v8 in ABBA on one strip, a dummy finger at each end, inside a p+ ring
     - D1, D2, G1, G2, S, B
   * - mirror_nfet
     - an nfet_01v8 mirror 1:N, reference and output units interleaved, dummies, inside a p+ ring
     - IN, OUT, S, B

.. list-table::
   :header-rows: 1

   * - Command
     - Inputs and their ranges
     - Default
   * - ``eisberg.tiles guard_ring_p`` and ``guard_ring_n``
     - ``--width`` and ``--height``, the inner size, 1 to 100 um
     - 5 by 5 um
   * - ``eisberg.tiles pair_nfet``
     - ``--width`` 1 to 20 um, ``--length`` 0.15 to 20 um, ``--fingers`` per device 4 to 16 in steps of 4
     - 2 um, 1 um, 4
   * - ``eisberg.tiles mirror_nfet``
     - ``--width`` 1 to 20 um, ``--length`` 0.15 to 20 um, ``--ratio`` N from 1 to 4
     - 2 um, 2 um, 1:2

Every length must lie on the 5 nm grid. A finger narrower than the kit's 0.42 um is refused as under the kit's least, and one under 1 um as under the tile's own least, because three met1 lines of 0.23 um with 0.14 um between them run over the diffusion. The command refuses any other value with a message that names the input, its value and its range, and writes nothing. A tile at other than its default size takes the sizes into its name, for example ``mirror_nfet_w2000_l1000_4``.

The pair and the mirror are built from units of two fingers that share their drain, over sources that all units share, so the whole tile is one diffusion strip. The pair places its units A, B, B, A, repeated for 8 and more fingers, so that both devices have the same centroid along the strip. Every finger spans the same width across the strip, so a gradient across it moves both devices alike. That is why the pair is ABBA on one strip and not a cross quad, which would need two strips, a second diffusion edge and crossing gate wires for the same cancellation. The mirror places its two reference units symmetrically among its 2N output units (R O O R at 1:1, O R O O R O at 1:2). The gates of each device join on a poly spine beside the strip. The dummy fingers' gates reach the ring on li, so they sit at B, and their diffusions at S. Each tile's nfets take their body from the p+ ring, labelled B.

Sign-off
--------

``signoff run signoff/tiles.toml`` on commit 54c0cb6 ended in SIGNOFF OPEN. drc, pex, the spec rows, the goals and both faults passed. lvs passed on pair_nfet, mirror_nfet and res_string_5b and failed on both rings, which signoff/pending lists as 'tool:' rows. signoff's lvs fails any cell whose schematic holds no device, and a ring alone holds none. The grid and same-layout checks of ``make`` run on all four tiles.

In place of lvs on the rings, ``make`` runs ``python3 -m eisberg.checks.rings`` on all four tiles. It requires the tap to hold exactly one closed loop, the li to close over that loop, an n+ ring's n-well to close around it, and every diffusion to lie inside the ring. It also gives the li resistance from the middle of the ring's left side to the middle of its right side, two half loops in parallel at the kit's 12.8 ohm a square for li. The extraction is C-only, so this figure comes from the drawn loop and not from an extracted resistance.

======================  ============================
Tile                    Ring, side to side (ohm)
======================  ============================
guard_ring_p            168.9
guard_ring_n            168.9
pair_nfet               320.5
mirror_nfet             400.4
======================  ============================

By hand, a ring 0.41 um wide around 5 um has a centre line of 4 x 5.41 um, so each half is 26.4 squares and the two halves in parallel give 12.8 x 26.4 / 2, 169 ohm. The test ``test_ring_resistance_by_hand`` holds the check to that figure.

An opened ring is still one connected piece, and the pieces of a p+ ring meet again through the substrate, so lvs cannot see an opening. The fault ``tests/faults/ring_opened.patch`` leaves the upper half of every ring's left side out in the layout only, and its [[fault]] of signoff/tiles.toml expects the ring check to report each ring as open. It passed in the run above, and ``tests/test_tiles.py`` plants it too.

Benches
-------

The pair bench, ``python3 -m eisberg.analysis.tile_benches pair pair_nfet``, ties each device's gate to its drain and drives 10 uA into each, with S and B at ground. It prints pair.offset_mv, VGS of D1 less VGS of D2. The row pair_offset_sigma takes the sigma over 40 fixed-seed mismatch samples at tt_27_1v80.

The mirror bench, ``python3 -m eisberg.analysis.tile_benches mirror mirror_nfet``, drives 10 uA into IN and sweeps OUT from 0.5 to 1.2 V in 10 mV steps. It prints mirror.ratio_error_pct, the largest error of the output current against 2 x 10 uA over the sweep, and mirror.rout_kohm from a straight fit of the output current. At 0.85 V it also prints rout_gds_kohm, the inverse of the summed gds of the output devices, and the output current.

Figures of ``signoff run signoff/tiles.toml`` on commit 54c0cb6:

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

The bounds of the project's own rows are stretch rows, printed and gating nothing. The pair's offset sigma may reach 3 mV, 1.5 times the hand figure, which an analog designer accepts for 8 um2 a device and which a layout that loses half its area to mismatch would miss. The mirror's ratio error may reach 5% over OUT from 0.5 to 1.2 V, and its output resistance must reach 100 kOhm. At L of 1 um the mirror's output resistance was about 500 kOhm and the error reached 5.4%, so the mirror's default length is 2 um.
