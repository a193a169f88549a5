Layout
======

Four blocks of the channel are drawn: the core, the bias, the filter network
and the filter amplifier. Each is drawn by a short Magic script under
``layout/`` from the kit's device generators, with the matching it needs, and
``layout/draw.tcl`` holds the row, centroid and spine steps that they share.
``make layout`` draws all four into ``build/BLOCK/BLOCK.gds``, and
``make layout-plot`` plots them into ``doc/BLOCK_layout.png``. The amplifier,
the servo and the trim are not drawn yet, so the channel simulates them from
their schematics with estimated wire loads.

The drawn core
--------------

The core (both attenuators, both level shifters, the Gilbert cell and its rppd
loads) is drawn by ``layout/core.tcl``, which Magic runs from ``make layout``. Every
device comes from the kit's Magic generators, and the wiring is painted by the
script. The cell is 260 um by 268 um (69,614 um2). The channel's Metal5 tracks
run over the small blocks and the top rows of the quad, with the quiet nets
(VSS, VDD, SA, SB) lowest, so there is no routing channel of its own.

.. list-table::
   :header-rows: 1

   * - block
     - placement
   * - quad
     - each pair in its own n-well on its common source (SA, SB), six rows of ten two-finger units per well in ABBA order, reversed on every other row, shorted dummies at the row ends, tie strips between rows, and a substrate ring on VSS around both wells and across the gap between them
   * - tail pair
     - one ABBA row with dummies in its own well on TAIL
   * - loads
     - eight 10 um by 52.75 um segments a side in the order ABBA ABBA BAAB BAAB with a dummy at each end, inside a substrate ring; GN's string is GP's turned half round about the array's centre, both return to VSS at a star in the middle, and GP and GN are labelled at the strings' terminals
   * - attenuators, level shifters
     - each pair mirror-symmetric, the sink pairs ABBA with dummies


``signoff run signoff/core.toml`` finds no DRC error in the kit's deck, matches
the layout to the schematic in netgen, and reads the core rows on the
extraction with wire resistance. The core_balance row holds GP - GN at balance
within 23 uV, where a load wired through 1 ohm more metal would show about
50 uV. A planted layout slip (the second quad pair given the first pair's
drains) is caught by LVS. The channel's configuration simulates the
capacitance-only extraction with its parallel fingers merged by
``layout/merge_fingers.tcl`` (336 fingers into 27 devices), which signoff checks
against the schematic before it uses it. Magic's extraction gives the quad
wells no capacitance to the substrate, so ``layout/well_caps.tcl`` adds 1.60 pF
to SA and to SB in both netlists, from the well sizes that the layout script
writes and the kit's zero-bias NWell junction coefficients (a pessimistic
estimate, listed in ``signoff/pending``).

.. image:: core_layout.png


The drawn bias
--------------

The bias (the beta multiplier, its rppd and the start-up branch) is drawn by
``layout/bias.tcl``, which sources the same drawing steps as the core. The cell is
132.6 um by 67.5 um (8,951 um2).

.. list-table::
   :header-rows: 1

   * - part
     - placement
   * - NMOS mirror (XM1, XM2)
     - 4u/2u units over three rows sharing tie strips: two XM2 units in the lower and upper rows, XM1 in the middle row, so both devices have their centroid on XM1's unit; shorted dummies at every row end
   * - PMOS pair (XM3, XM4)
     - side by side on a shared VDD column in one n-well, dummies at the ends
   * - rppd (XR1)
     - two 2 um by 54 um segments in series inside a substrate ring
   * - start-up
     - the ten-finger pull-up stack along the bottom in its own n-well, XMS3 and XMS1 at the far end from the mirrors


The NB and PB routes to the blocks are not part of the cell, so their 150 fF
estimates sit at the channel's top level. The channel's configuration
simulates the bias as extracted, and ``signoff/bias.toml`` judges the bias alone
on its extraction: the start-up time at every corner and the NB and PB mirror
currents at tt.

The testbenches can't name the bias's devices in an extraction, so the startup
bench reads replicas (``benches/biasreplica.spice``). These are copies of XM1,
XMS3 and XMS1 with the same sizes, driven through unity buffers at the bias's
own NB, PB and ST voltages, so each carries its original's drain current
without loading the bias. XM1's replica gives the bias current. Once ST is low,
XMS3 carries the pull-up's whole current, so the start-up branch is read as
XMS3's current plus XMS1's. ST is an inner net that the extraction keeps by its
schematic name and that the layout labels. A replica on a net other than ST
reads no pull-up current, which the benches refuse.

``signoff run signoff/bias.toml`` on commit 34e7195 ended SIGNOFF PASS: no DRC
error, an LVS match, the three rows below, and the planted single pull-up
caught by bias_startup (60 us, never settled).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - unit
     - where
   * - bias_startup
     - at most 20
     - 0.028 to 0.047
     - us
     - every locked corner, worst at ss_cold
   * - bias_nb_typ
     - 9 to 12.5
     - 10.44
     - uA
     - tt
   * - bias_pb_typ
     - 9 to 12.5
     - 10.18
     - uA
     - tt


The channel benches below were run one at a time with `signoff sim
signoff/kindemod.toml BENCH --corner CORNER` on the same commit (supply on
45b0c04, which changed only documents), with the bias
and the core extracted. The figures in parentheses come from the same runs with
the bias from its schematic.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - unit
     - where
   * - startup
     - at most 20
     - 4.58 (4.49)
     - us
     - tt
   * - startup
     - at most 20
     - 5.10, 6.27, 4.31
     - us
     - ss_cold, ss_hot, ff_hot
   * - powerup_x
     - at most 2
     - 1.013 (1.012)
     - ms
     - tt
   * - steer, steer_typ
     - at most 0.45, 0.30
     - 0.228 (0.227)
     - ..
     - tt
   * - tail_headroom
     - at least 1.414
     - 2.374 (2.373)
     - ..
     - tt
   * - pm_hi, pm_lo, pm_x
     - at least 50
     - 85.2, 75.9, 79.7
     - deg
     - tt
   * - pm_cm, pm_lpf, pm_servo
     - at least 50
     - 63.2, 81.6, 83.6
     - deg
     - tt
   * - a0
     - at least 90
     - 97.3
     - dB
     - tt
   * - gbw_x
     - at least 140
     - 196.2 (196.7)
     - MHz
     - tt
   * - idd
     - at most 2.4
     - 1.950
     - mA
     - tt


The bias current reads 10.20 uA at tt on the extraction and 10.25 uA on the
schematic. The whole channel was then run with the drawn bias within ``.ci/run``
on commit 6eb9523 (see the README's results).

.. image:: bias_layout.png

The drawn filter network
------------------------

The filter network (lpfnet: the input arms, the feedback strings, the filter
capacitors and the REF divider with its decoupling) is drawn by
``layout/lpfnet.tcl`` in the same way. Each long rhigh resistor is a string of
equal straight segments joined in series on Metal2 and Metal3, and each
capacitor a set of cap_cmim units no larger than the generator's 30 um.
``netlist/lpfnet.tcl`` writes the schematic with one line for each segment and
unit, so that each draws its own mismatch, at the earlier nominal values. The
cell is 318 um by 493 um (156,940 um2, ``lpfnet.area_um2`` of `signoff run
signoff/lpf.toml` on commit 3d76d72), with the resistor arrays below the
capacitor array.

.. list-table::
   :header-rows: 1

   * - part
     - placement
   * - feedback strings
     - 36 segments of 2 um by 150 um a side (four 1 Mohm pieces of nine), ABBA with a dummy at each end, inside a substrate ring
   * - input arms
     - six segments of 4 um by 115 um a side, ABBA with a dummy at each end, inside a substrate ring
   * - REF divider
     - two segments of 2 um by 58 um a side in common centroid, a dummy at each end, inside a substrate ring
   * - filter capacitors
     - 40 units of 29.36 um a side in ten rows of columns ordered R P N N P N P P N R, so each side has one outer column; bottom plates on REF and OUT
   * - REF decoupling
     - eight units of 28.95 um in the two outer columns (R), bottom plates on VSS


Magic writes rhigh without EXTBlock and without nSD. The script adds EXTBlock
as a mask hint, as the core does for rppd, and nSD as a small GDS cell that it
writes itself and Magic copies into its output, because Magic has no mask hint
for nSD. ``signoff run signoff/lpf.toml`` finds no DRC error, matches the layout
to the schematic, and catches a planted slip (the N feedback string landed on
REF). With lpfamp and the bias drawn too, the configuration holds all three
and reads the filter's rows on their extractions: on commit c3bb4f9 it ended
SIGNOFF PASS with out_swing 2.953 V at worst (at least 2.8), tau 0.317 ms
(at most 0.43) and lpfamp_gbw 4.98 MHz (at least 2). The channel's configuration simulates lpfnet's
extraction, one device for each segment and unit, and ``make rules`` measures
it as it does the core.

.. image:: lpfnet_layout.png

The drawn filter amplifier
--------------------------

The filter amplifier (lpfamp) is drawn by ``layout/lpfamp.tcl`` from the same
generators and with the core's row and spine steps. The cell is 255 um by
190 um (48,621 um2).

.. list-table::
   :header-rows: 1

   * - devices
     - placement
   * - input pair XM1, XM2
     - five rows of twenty two-finger units (20 um by 2 um fingers) in ABBA order, reversed on every other row, shorted dummies at the row ends, one well on VDD with n-well ties between the rows
   * - tail XMT, output source XM7
     - one row in the same well, each tail finger pair between two output finger pairs, dummies at the ends
   * - mirror loads XM3A, XM3B, XM4A, XM4B
     - four rows of 10 um by 10 um fingers with substrate ties between them
   * - output sink XM6, nulling resistor XRZ
     - beside each other under the capacitor, XM6 between substrate ties, XRZ with its EXTBlock as a mask hint
   * - Miller capacitor XCC1 to XCC4
     - four cap_cmim units of 57.9 um by 71.8 um, two by two, bottom plates (OUT) merged on Metal5 and top plates (CZ) joined on TopMetal1


Each series load is drawn in half units, one lower and one upper finger that
share their middle column. The rows hold them in the orders LRR, RLL, LLR and
RRL (L for the XM3 side, R for XM4), which puts both sides' centroids, and each
device's, in the middle of the block in x and in y. The ends of every row that
meet a drain column carry a dummy shorted to that drain, two on D1 and two on X.
NB is not used inside, so it is labelled on a stub of Metal4 that keeps it among
the extracted ports.

``signoff run signoff/lpf.toml`` on commit 5a6ca20 ended SIGNOFF PASS. It found
no DRC error, matched the layout to the schematic and read one row on the
extraction, the amplifier's gain-bandwidth as a unity-gain follower into
50 kohm and 20 pF (``benches/lpfamp.sp``): 4.98 MHz at worst (ss_hot) against
2 MHz. The same bench printed a phase margin of 56.9 deg or more as a follower
(ss_cold) and A0 of 89.3 dB or more.

The channel's configuration simulates the same extraction with its parallel
fingers merged (283 fingers into 14 devices), and the README's results are read on
it. Since commit efb9ef7 the amplifier's rows take the core's row step from
``layout/draw.tcl``, whose tie straps run on Metal2 rather than Metal1.

.. image:: lpfamp_layout.png

Own wide-metal check
--------------------

The kit's KLayout deck, which the sign-off's drc check runs, passes gaps that
the wide-metal spacing rules forbid (the kit_wide_metal row of
``signoff/pending``). ``make rules`` therefore runs Magic's own DRC, whose
technology file carries these rules as widespacing rules, on each drawn block
after flattening it, and counts only the errors of the rules below.
``rules/check.tcl`` fails on any such error and on a block it can't read.

.. list-table::
   :header-rows: 1

   * - rule
     - spacing
   * - M1.e, M1.f
     - 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um, 0.6 um where width and run pass 10 um
   * - M2.e to M5.e, M2.f to M5.f
     - 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um
   * - TM2.bR
     - 5 um beside TopMetal2 wider than 5 um over a run above 50 um

On commit dea2314 it finds no error on any of the four blocks. The tests draw
small layouts in Magic with gaps just under and just over each kind of rule.
