# kindemod

kindemod is a synchronous-demodulating front end for AC-excited resistive bridges
(strain, pressure and load cells) on IHP SG13G2, built from sg13_hv devices for a
3.0 to 3.6 V supply and -40 to 125 C. A fully differential amplifier with gains of
160, 40 and 10 (RNG1, RNG0 and RANGE pins) feeds two differential active
attenuators and source-follower level shifters into a four-quadrant PMOS Gilbert
cell, which multiplies the bridge signal by the 50 kHz carrier. A DC servo keeps
the amplifier's own offset off the multiplier, and a five-bit trim (PH4..PH0)
delays the carrier to the signal's phase. An active-RC low-pass turns the product
into a DC reading OUT - REF of about +0.72 V at +FS in every range at tt. The
datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The multiplier follows Qin and Geiger, "A +-5-V CMOS Analog Multiplier" (IEEE
Journal of Solid-State Circuits, 1987), sections II.A to II.C: each attenuator is a
triode PMOS over a saturated PMOS, with its gain set by their W/L ratio, so the
amplified signal and the 1 V carrier reach the quad while it stays in its
square-law region.

```
            +--------------- bias: beta multiplier and start-up, NB and PB to every block ---------------+
            |                                                                                             |
RANGE, RNG1, RNG0 -->[ decoder ]--RL, RH, RX                                                              |
INP, INN -->[ pga: fdamp + pganet, gain 160, 40 or 10 ]--AOP, AON-->[ atten X ]-->[ lshift X ]--XP, XN-->+---------+
              ^                                    |                                                    | gilbert |--GP, GN-->[ lpf ]--> OUT, REF
              +------------[ servo, DC only ]------+                                                    |         |
CARP, CARN -->[ phtrim: RC lag, PH4..PH0 ]--CARPT, CARNT-->[ atten Y ]-->[ lshift Y ]--YP, YN----------->+---------+
                                                          \____________________ core, drawn ____________________/
```

## Pins

| pin | function |
|---|---|
| VDD, VSS | single supply, 3.0 to 3.6 V |
| INP, INN | bridge outputs, carrier-modulated, common mode about 1.2 V, 1 kohm into each virtual ground |
| CARP, CARN | carrier, 50 kHz sine of 1.0 V peak differential about 0.9 to 1.4 V, through the trim to gates only; the testbenches take it from the bridge's excitation terminals through 1 kohm a pin |
| RANGE, RNG1, RNG0 | static 3.3 V CMOS inputs: RNG1 RNG0 = 00 follows RANGE (1 is gain 40, FS +-5 mV; 0 is gain 10, FS +-20 mV), 01 is gain 10, 10 is gain 40, 11 is gain 160 (range x, FS +-1.25 mV) |
| PH4..PH0 | static 3.3 V CMOS inputs, carrier-phase trim code, about 0.65 deg a code at tt |
| OUT, REF | reading OUT - REF; REF is VDD/2 from a 20 uA rhigh divider; OUT drives 50 kohm and 20 pF |

With RNG1, RNG0 and PH4..PH0 at 0 the channel is the two-range channel selected
by RANGE, untrimmed.

## Results

The table gives the worst figure over the locked corners (tt 3.3 V 27 C, ss_cold
3.0 V -40 C, ss_hot 3.0 V 125 C, ff_hot 3.6 V 125 C), as printed by `make signoff`
within `.ci/run` on a fresh clone of commit 6eb9523 (2026-12-25). `make signoff`
runs the four configurations side by side: the channel (`signoff/kindemod.toml`),
the core, the bias and the filter. The core's, the bias's and the filter's
ended SIGNOFF PASS, with DRC, LVS and a planted fault each. The channel's ended
SIGNOFF FAIL: 43 of its 51 rows were met and its 3 faults caught, but the demod
bench ran past signoff's default 30 minutes at ss_cold and ff_hot, so its eight
rows (nl_hi, nl_lo, nl_x, ratio, ratio_x, function_all, edge, excitation) had
no value there. The demod bench now has 75 minutes (commit f19b696), and those
rows are given below from its runs at those corners alone. `.ci/run` has not yet
been run on a commit with that change. That `.ci/run` took 77 minutes on this
machine of 8 cores, over the 30 minutes it is held to (the row `ci_time` of
`signoff/pending`).

In the channel every bench simulates the core, the bias, the filter amplifier
and the filter network as extracted from their layouts (Magic's capacitance
extraction, the core's and the filter amplifier's parallel fingers merged, the
quad wells' capacitance added), and the amplifier, servo and trim from their
schematics with estimated wire loads. signoff prints these rows as "on the
schematic", because those three blocks are not drawn. The core's rows are read
on the core's own extraction with wire resistance, finger by finger, and the
bias's and the filter's rows on theirs. "Extracted" in the table means this
channel.

| row | limit | worst | unit | where | read on |
|---|---|---|---|---|---|
| nl_hi | at most 1 | 0.131 | % | ss_cold, with the demod runs below | extracted |
| nl_lo | at most 1 | 0.131 | % | ss_cold, with the demod runs below | extracted |
| nl_x | at most 1 | 0.131 | % | ss_cold, with the demod runs below | extracted |
| noise | at most 25 | 19.4 | nV/rtHz | ss_hot | extracted |
| noise_x | at most 25 | 14.2 | nV/rtHz | ss_hot | extracted |
| ratio | 3.92 to 4.08 | 3.983 |  | ss_hot, with the demod runs below | extracted |
| ratio_x | 3.92 to 4.08 | 3.996 |  | ss_hot, with the demod runs below | extracted |
| offset | -10 to 10 | -3.54 | % | tt, 3 sigma of 20 seeds | extracted |
| offset_x | -10 to 10 | -3.54 | % of range-x FS | tt, 3 sigma of 20 seeds | extracted |
| settle_hi, settle_lo, settle_x | at most 2 | 1.472 | ms | ss_cold | extracted |
| idd | at most 2.4 | 1.950 | mA | tt | extracted |
| model_gain | -2 to 2 | -0.548 | % | ss_hot, range x | model against the extracted channel |
| pm_hi | at least 50 | 84.2 | deg | ss_cold | extracted blocks as load |
| pm_lo | at least 50 | 73.6 | deg | ss_cold | extracted blocks as load |
| pm_x | at least 50 | 77.1 | deg | ss_cold | extracted blocks as load |
| pm_cm | at least 50 | 61.5 | deg | ff_hot | extracted blocks as load |
| pm_lpf | at least 50 | 75.2 | deg | ss_cold | extracted |
| pm_servo | at least 50 | 83.6 | deg | ff_hot | extracted blocks as load |
| startup | at most 20 | 6.25 | us | ss_hot | extracted |
| function_typ | 0.96 to 1.44 | 1.085 | V | tt | extracted |
| function_all | 0.5 to 2 | 0.668 | V | ss_hot, with the demod runs below | extracted |
| nl_hi_stretch, nl_lo_stretch, nl_x_stretch | at most 0.5 | 0.131 | % | ss_cold, with the demod runs below | extracted (stretch, met) |
| noise_stretch | at most 15 | 19.4 | nV/rtHz | ss_hot | extracted (stretch, missed) |
| noise_x_stretch | at most 15 | 14.2 | nV/rtHz | ss_hot | extracted (stretch, met) |
| edge | at most 5 | 0.804 | % | ss_cold, with the demod runs below | extracted |
| excitation | 0.998 to 1.002 | 1.0005 | V | every corner, with the demod runs below | bench |
| steer | at most 0.45 | 0.287 |  | ss_cold | extracted |
| steer_typ | at most 0.3 | 0.228 |  | tt | extracted |
| tail_headroom | at least 1.414 | 2.089 |  | ss_hot | extracted |
| ratio_pga | 3.92 to 4.08 | 3.991 |  | ss_hot | schematic (amplifier alone) |
| ratio_mismatch | 3.92 to 4.08 | 3.969 |  | ss_hot, 3 sigma of 20 seeds | schematic (amplifier alone) |
| ratio_x_pga | 3.92 to 4.08 | 3.997 |  | ss_hot | schematic (amplifier alone) |
| ratio_x_mismatch | 3.92 to 4.08 | 3.986 |  | ss_cold, 3 sigma of 20 seeds | extracted, at the filter's input |
| a0 | at least 90 | 91.2 | dB | ff_hot, range lo | extracted blocks as load |
| gbw_x | at least 140 | 150.8 | MHz | ss_hot | extracted blocks as load |
| out_swing | at least 2.8 | 2.953 | V | ss_hot | extracted filter alone |
| tau | at most 0.43 | 0.317 | ms | ss_cold | extracted filter alone |
| offset_corners | -10 to 10 | -6.66 | % | ss_hot, 3 sigma of 20 seeds | extracted |
| range_change | at most 2 | 1.826 | ms | ss_cold | extracted |
| powerup_x | at most 2 | 1.538 | ms | ss_cold | extracted |
| rejection_hi | at least 40 | 44.3 | dB | ss_hot | extracted |
| rejection_lo | at least 40 | 50.3 | dB | ff_hot | extracted |
| rejection_x | at least 40 | 44.2 | dB | ss_hot | extracted |
| trim_span | at least 16 | 16.04 | deg | ff_hot | extracted blocks as load |
| trim_step | at most 0.8 | 0.797 | deg | ss_hot | extracted blocks as load |
| trim_monotonic | at least 0.1 | 0.489 | deg | ff_hot | extracted blocks as load |
| trim_plate_low, trim_plate_high | -0.3 V to 3.0 V | -0.047 to 1.986 | V | ff_hot, ss_cold | extracted blocks as load |
| core_nl | at most 0.65 | 0.116 | % | ss_cold | extracted core alone, rc |
| core_balance | -23 to 23 | 1.37 | uV | ss_hot | extracted core alone, rc |
| model_gbw | 25 to 130 | 42.3 to 64.3 | MHz | ss_hot, ff_hot | model fitted on the amplifier's schematic |
| model_vdd | -2 to 2 | -0.61 | % | ss_hot | model against the extracted channel |
| model_phase | -1 to 1 | 0.30 | deg | ss_hot | model against the extracted channel |
| model_balance | at most 500,000 | 25,016 | steps | every corner | model |

The demod rows combine the `.ci/run` at tt and ss_hot with `signoff sim
signoff/kindemod.toml demod --corner C` at ss_cold and ff_hot on commit f19b696,
one corner a run: at ss_cold NL 0.131% in every range, ratio 3.988, ratio_x
3.999, span 1.419 V, edge 0.804% and excitation 1.0005 V; at ff_hot NL 0.044%,
ratio 3.991, ratio_x 3.997, span 0.723 V, edge 0.278% and excitation 1.000 V.
Every demod row is met there (function_typ, a tt row, is judged at tt alone).

The rows from edge on are the project's own. Noise is a `.noise` estimate at
OUT - REF with the carrier and excitation held at their peak, because ngspice has
no periodic noise analysis. At ss_hot the filter's share of it is 9.5 nV/rtHz
and the front end's 16.9 nV/rtHz (`noise.filter_share_nv`). The stretch rows are
printed and gate nothing: nonlinearity meets 0.5%, noise meets 15 nV/rtHz in
range x and misses it in range hi. The faults are a start-up pull-up slip
(startup row), every Miller capacitor returned to VSS (model_gbw, 1049 MHz at
tt) and two trim bits swapped on one side (trim_monotonic), and in the core a
layout slip that LVS catches.

![Demodulated transfer curve at tt](doc/demod_tt.png)

## The drawn core

The core (both attenuators, both level shifters, the Gilbert cell and its rppd
loads) is drawn by `layout/core.tcl`, which Magic runs from `make layout`. Every
device comes from the kit's Magic generators, and the wiring is painted by the
script. The cell is 260 um by 268 um (69,614 um2). The channel's Metal5 tracks
run over the small blocks and the top rows of the quad, with the quiet nets
(VSS, VDD, SA, SB) lowest, so there is no routing channel of its own.

| block | placement |
|---|---|
| quad | each pair in its own n-well on its common source (SA, SB), six rows of ten two-finger units per well in ABBA order, reversed on every other row, shorted dummies at the row ends, tie strips between rows, and a substrate ring on VSS around both wells and across the gap between them |
| tail pair | one ABBA row with dummies in its own well on TAIL |
| loads | eight 10 um by 52.75 um segments a side in the order ABBA ABBA BAAB BAAB with a dummy at each end, inside a substrate ring; GN's string is GP's turned half round about the array's centre, both return to VSS at a star in the middle, and GP and GN are labelled at the strings' terminals |
| attenuators, level shifters | each pair mirror-symmetric, the sink pairs ABBA with dummies |

`signoff run signoff/core.toml` finds no DRC error in the kit's deck, matches
the layout to the schematic in netgen, and reads the core rows on the
extraction with wire resistance. The core_balance row holds GP - GN at balance
within 23 uV, where a load wired through 1 ohm more metal would show about
50 uV. A planted layout slip (the second quad pair given the first pair's
drains) is caught by LVS. The channel's configuration simulates the
capacitance-only extraction with its parallel fingers merged by
`layout/merge_fingers.tcl` (336 fingers into 27 devices), which signoff checks
against the schematic before it uses it. Magic's extraction gives the quad
wells no capacitance to the substrate, so `layout/well_caps.tcl` adds 1.60 pF
to SA and to SB in both netlists, from the well sizes that the layout script
writes and the kit's zero-bias NWell junction coefficients (a pessimistic
estimate, listed in `signoff/pending`).

![Core layout](doc/core_layout.png)

## The drawn bias

The bias (the beta multiplier, its rppd and the start-up branch) is drawn by
`layout/bias.tcl`, which sources the same drawing steps as the core. The cell is
132.6 um by 67.5 um (8,951 um2).

| part | placement |
|---|---|
| NMOS mirror (XM1, XM2) | 4u/2u units over three rows sharing tie strips: two XM2 units in the lower and upper rows, XM1 in the middle row, so both devices have their centroid on XM1's unit; shorted dummies at every row end |
| PMOS pair (XM3, XM4) | side by side on a shared VDD column in one n-well, dummies at the ends |
| rppd (XR1) | two 2 um by 54 um segments in series inside a substrate ring |
| start-up | the ten-finger pull-up stack along the bottom in its own n-well, XMS3 and XMS1 at the far end from the mirrors |

The NB and PB routes to the blocks are not part of the cell, so their 150 fF
estimates sit at the channel's top level. The channel's configuration
simulates the bias as extracted, and `signoff/bias.toml` judges the bias alone
on its extraction: the start-up time at every corner and the NB and PB mirror
currents at tt.

The testbenches can't name the bias's devices in an extraction, so the startup
bench reads replicas (`benches/biasreplica.spice`). These are copies of XM1,
XMS3 and XMS1 with the same sizes, driven through unity buffers at the bias's
own NB, PB and ST voltages, so each carries its original's drain current
without loading the bias. XM1's replica gives the bias current. Once ST is low,
XMS3 carries the pull-up's whole current, so the start-up branch is read as
XMS3's current plus XMS1's. ST is an inner net that the extraction keeps by its
schematic name and that the layout labels. A replica on a net other than ST
reads no pull-up current, which the benches refuse.

`signoff run signoff/bias.toml` on commit 34e7195 ended SIGNOFF PASS: no DRC
error, an LVS match, the three rows below, and the planted single pull-up
caught by bias_startup (60 us, never settled).

| row | limit | figure | unit | where |
|---|---|---|---|---|
| bias_startup | at most 20 | 0.028 to 0.047 | us | every locked corner, worst at ss_cold |
| bias_nb_typ | 9 to 12.5 | 10.44 | uA | tt |
| bias_pb_typ | 9 to 12.5 | 10.18 | uA | tt |

The channel benches below were run one at a time with `signoff sim
signoff/kindemod.toml BENCH --corner CORNER` on the same commit (supply on
45b0c04, which changed only documents), with the bias
and the core extracted. The figures in parentheses come from the same runs with
the bias from its schematic.

| row | limit | figure | unit | where |
|---|---|---|---|---|
| startup | at most 20 | 4.58 (4.49) | us | tt |
| startup | at most 20 | 5.10, 6.27, 4.31 | us | ss_cold, ss_hot, ff_hot |
| powerup_x | at most 2 | 1.013 (1.012) | ms | tt |
| steer, steer_typ | at most 0.45, 0.30 | 0.228 (0.227) | | tt |
| tail_headroom | at least 1.414 | 2.374 (2.373) | | tt |
| pm_hi, pm_lo, pm_x | at least 50 | 85.2, 75.9, 79.7 | deg | tt |
| pm_cm, pm_lpf, pm_servo | at least 50 | 63.2, 81.6, 83.6 | deg | tt |
| a0 | at least 90 | 97.3 | dB | tt |
| gbw_x | at least 140 | 196.2 (196.7) | MHz | tt |
| idd | at most 2.4 | 1.950 | mA | tt |

The bias current reads 10.20 uA at tt on the extraction and 10.25 uA on the
schematic. The whole channel was then run with the drawn bias within `.ci/run`
on commit 6eb9523 (see Results).

### Own layout rule checks

`make rules` measures some of the kit's rules in plain Tcl, apart from the
kit's DRC. `rules/check.tcl` reads a drawn block's GDS, flattens every
reference and works on the merged layers, and `rules/mim.tcl` reads the
netlists.

| rule | what is measured |
|---|---|
| LU.b | every N+ area (Activ not under pSD or nSD block, outside NWell and PWell block) has each of its points within 20 um, Euclidean, of a substrate tie (Activ under pSD in the same PWell) |
| M1.e, M1.f | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um, 0.6 um where width and run pass 10 um |
| M2.e to M5.e, M2.f to M5.f | 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um |
| TM2.bR | 5 um beside TopMetal2 wider than 5 um over a run above 50 um |
| MIM.g | every cap_cmim instance of the netlists at most 5625 um2 (`rules/mim.tcl`, drawn blocks or not) |

It prints `lu_b_violations`, `lu_b_worst_um` (the largest distance from an N+
point to its nearest tie) and `wide_metal_violations`, lists each violation with
its place, and exits non-zero on a violation or on input it can't read. On the
core it finds no violation, with the farthest N+ point 4.87 um from a tie, on
the bias none with 3.20 um, and on the filter amplifier none with 6.20 um. It
is stricter than the kit's deck in two places: the deck grows ties by 20 um
octagons and flags only an N+ area that no grown tie touches, and it misses a
gap whose far side is wide too.

`rules/mim.tcl` prints `mim_devices`, `mim_largest_um2` and `mim_violations`
and fails the same way. On the netlists it finds 164 MIM devices, the largest
5491 um2 (the servo's integrating capacitors).

## The drawn filter network

The filter network (lpfnet: the input arms, the feedback strings, the filter
capacitors and the REF divider with its decoupling) is drawn by
`layout/lpfnet.tcl` in the same way. Each long rhigh resistor is a string of
equal straight segments joined in series on Metal2 and Metal3, and each
capacitor a set of cap_cmim units no larger than the generator's 30 um.
`netlist/lpfnet.tcl` writes the schematic with one line for each segment and
unit, so that each draws its own mismatch, at the earlier nominal values. The
cell is 318 um by 493 um (156,940 um2, `lpfnet.area_um2` of `signoff run
signoff/lpf.toml` on commit 3d76d72), with the resistor arrays below the
capacitor array.

| part | placement |
|---|---|
| feedback strings | 36 segments of 2 um by 150 um a side (four 1 Mohm pieces of nine), ABBA with a dummy at each end, inside a substrate ring |
| input arms | six segments of 4 um by 115 um a side, ABBA with a dummy at each end, inside a substrate ring |
| REF divider | two segments of 2 um by 58 um a side in common centroid, a dummy at each end, inside a substrate ring |
| filter capacitors | 40 units of 29.36 um a side in ten rows of columns ordered R P N N P N P P N R, so each side has one outer column; bottom plates on REF and OUT |
| REF decoupling | eight units of 28.95 um in the two outer columns (R), bottom plates on VSS |

Magic writes rhigh without EXTBlock and without nSD. The script adds EXTBlock
as a mask hint, as the core does for rppd, and nSD as a small GDS cell that it
writes itself and Magic copies into its output, because Magic has no mask hint
for nSD. `signoff run signoff/lpf.toml` finds no DRC error, matches the layout
to the schematic, and catches a planted slip (the N feedback string landed on
REF). With lpfamp and the bias drawn too, the configuration holds all three
and reads the filter's rows on their extractions: on commit c3bb4f9 it ended
SIGNOFF PASS with out_swing 2.953 V at worst (at least 2.8), tau 0.317 ms
(at most 0.43) and lpfamp_gbw 4.98 MHz (at least 2). The channel's configuration simulates lpfnet's
extraction, one device for each segment and unit, and `make rules` measures
it as it does the core.

## The drawn filter amplifier

The filter amplifier (lpfamp) is drawn by `layout/lpfamp.tcl` from the same
generators and with the core's row and spine steps. The cell is 255 um by
190 um (48,621 um2).

| devices | placement |
|---|---|
| input pair XM1, XM2 | five rows of twenty two-finger units (20 um by 2 um fingers) in ABBA order, reversed on every other row, shorted dummies at the row ends, one well on VDD with n-well ties between the rows |
| tail XMT, output source XM7 | one row in the same well, each tail finger pair between two output finger pairs, dummies at the ends |
| mirror loads XM3A, XM3B, XM4A, XM4B | four rows of 10 um by 10 um fingers with substrate ties between them |
| output sink XM6, nulling resistor XRZ | beside each other under the capacitor, XM6 between substrate ties, XRZ with its EXTBlock as a mask hint |
| Miller capacitor XCC1 to XCC4 | four cap_cmim units of 57.9 um by 71.8 um, two by two, bottom plates (OUT) merged on Metal5 and top plates (CZ) joined on TopMetal1 |

Each series load is drawn in half units, one lower and one upper finger that
share their middle column. The rows hold them in the orders LRR, RLL, LLR and
RRL (L for the XM3 side, R for XM4), which puts both sides' centroids, and each
device's, in the middle of the block in x and in y. The ends of every row that
meet a drain column carry a dummy shorted to that drain, two on D1 and two on X.
NB is not used inside, so it is labelled on a stub of Metal4 that keeps it among
the extracted ports.

`signoff run signoff/lpf.toml` on commit 5a6ca20 ended SIGNOFF PASS. It found
no DRC error, matched the layout to the schematic and read one row on the
extraction, the amplifier's gain-bandwidth as a unity-gain follower into
50 kohm and 20 pF (`benches/lpfamp.sp`): 4.98 MHz at worst (ss_hot) against
2 MHz. The same bench printed a phase margin of 56.9 deg or more as a follower
(ss_cold) and A0 of 89.3 dB or more.

The channel's configuration simulates the same extraction with its parallel
fingers merged (283 fingers into 14 devices), and the Results above are read on
it. Since commit efb9ef7 the amplifier's rows take the core's row step from
`layout/draw.tcl`, whose tie straps run on Metal2 rather than Metal1.

## Crossings

`make crossings` runs every channel and block bench once, without mismatch, at
the crossings that the specification's ranges allow: ff at 3.6 V and -40 C, ff
at 3.0 V and 125 C, ss at 3.6 V at both temperatures, and tt, ss and ff with res
and cap at the extreme opposite to the transistors. `doc/crossings.tcl` writes
the results to `doc/crossings.rst`, which names its run.

`make crossings` on commit f2c322a, with range x, the servo and the trim, ran
every bench at all nine crossings. Every row that holds at every locked corner
held there but one: the trim's span read 15.65 to 15.997 deg against 16 at four
crossings where the trim's rppd and cap_cmim are low and the rppd is cold (ff at
3.6 V and -40 C, ss at 3.0 V and -40 C with res and cap bcs, tt with res and cap
bcs, ff at 3.0 V and 125 C), which `signoff/pending` lists with its cause. The
narrowest of the rest were the trim's largest step at 0.799 deg against 0.8 (ss,
3.6 V, 125 C), range_change at 1.82 ms (ss, 3.6 V, -40 C), function_all at
0.540 V against 0.5 V (ss, 3.0 V, 125 C, res and cap bcs) and noise at
18.5 nV/rtHz (ss, 3.6 V, 125 C). The supply current, which the specification bounds at tt alone,
reached 2.95 mA (ss, 3.0 V, 125 C, res and cap bcs). The offset rows need
mismatch and did not run there.

## The model

`model/kindemod.va` is a Verilog-A model of the whole channel with the IP's pins,
compiled by OpenVAF (`make model`). It is written in the channel's equations:

| block | model |
|---|---|
| decoders | RANGE, RNG1, RNG0 and PH4..PH0 read as logic levels at half the supply, decoded as the channel does |
| amplifier | input resistors `rin` into the summing nodes, each with the input pair's gate capacitance `cin`, feedback `rf_hi`, `rf_lo` or `rf_x` by range, and an open loop of gain `a0_*` with one pole at `gbw_*` over A0, its outputs held at `vocm` |
| X path | one pole of time constant `tx_*` by range: the Kelvin outputs' lag behind the driven tap and the core's X path behind its Y path |
| trim | the carrier through `rt` into `ct0` plus the code times `ctu` |
| attenuators, level shifters, Gilbert cell | the multiplier of equation (9) of Qin and Geiger, `km` Vx Vy with a cubic term `k3` Vx^3 Vy and an offset `voff`, its gain scaled by 1 + `kvdd` (VDD - `vfit`) |
| filter | gain `glpf` and one pole `tau`, OUT clipped to `out_min` and `out_max` and driven through `rout` |
| REF, supply | a divider at `ref_ratio` of the supply behind `rref`, 10 pF, and a fixed supply current `idd` |

It uses continuous-time constructs only and leaves the servo out, whose loop
turns the 50 kHz phase by under 0.2 deg. The model bench (`benches/model.tcl`, a
command bench of the channel's configuration) fits every parameter at the corner
from block simulations that include the corner's header and cells:

| deck | what it gives |
|---|---|
| `benches/stab.sp` | the phase margin of every loop, checked before the long runs |
| `benches/model/amp.sp` | in each range A0 and the complex open-loop gain at 50 kHz, read in the loop as (DP - DN)/(SN - SP), the input and feedback resistances from the input current at 50 kHz, the Kelvin outputs' lag, and the output common mode, the input pair's gate capacitance and the supply current |
| `benches/model/core.sp` | cycle means of the core's output with the full carrier at seven X amplitudes from -110% to +110% of a 0.2 V FS, fitted by 1, x and x^3, and at +-75% in quadrature for the core's lag; again at 3.0 and 3.6 V for `kvdd` |
| `benches/model/filter.sp` | gain from the core's outputs, the pole, the output range and the REF divider |
| `benches/phtrim.sp` | the trim's angle at every code, fitted by atan(w r (c0 + code cu)) |
| `benches/model/channel.sp` | the demodulated gain from -75% to +75% FS in every range, in range hi at 3.0 and 3.6 V, and range hi's reading of a quadrature imbalance, each on the transistors (extracted core) and on the model |
| `benches/model/balance.sp` | the model alone with the bridge exactly balanced from the start |

The fitting code is the Tcl package `lib/kdfit`, and the commands' shared deck
handling is `benches/command.tcl`. The in-phase cycle means carry the core's lag
as cos(phi), so `km` is the fitted gain over cos(phi). The model runs at a
0.02 us step, because ngspice integrates its states at the largest allowed step
and the filter's mean reads about (w h)^2/4 low (1.6% at 0.4 us).

| corner | gain hi, transistors | error hi | gain lo | error lo | gain x | error x | 3.0 / 3.6 V | phase hi, transistors | model | kvdd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 144.81 | -0.38% | 36.29 | -0.36% | 578.93 | -0.42% | +0.10% / -0.09% | 4.76 deg | 4.96 deg | 19.9%/V |
| ss_cold | 189.43 | -0.39% | 47.50 | -0.37% | 757.51 | -0.48% | -0.39% / -0.57% | 4.98 deg | 5.20 deg | 24.4%/V |
| ss_hot | 89.11 | -0.49% | 22.37 | -0.46% | 356.10 | -0.56% | -0.49% / -0.62% | 5.97 deg | 6.27 deg | 22.7%/V |
| ff_hot | 96.47 | -0.37% | 24.17 | -0.36% | 385.60 | -0.37% | -0.25% / -0.37% | 4.70 deg | 4.87 deg | 18.3%/V |

Gains are volts of reading per unit of bridge imbalance (OUT - REF over
(BP - BN)/(EP - EN)), from the model bench in `make signoff` on commit 90d7929.
The errors are the model's against the transistors. `make model-params` leaves
each corner's card in `build/model/CORNER.spice`. With every Miller capacitor
returned to VSS (the planted fault) the fitted GBW of range lo is 1049 MHz at tt
and the bench stops after the amplifier's fit, because the differential loops
have no margin.

### Records on the model

The records too long for CI run on the model with the cards of
`make model-params`, and each writes a small table under `doc/records/` that
names its run. `make records` runs all three (about 50 minutes on this machine,
most of it one noise transient).

| target | record |
|---|---|
| `make records-linearity` | the reading at 45 points from -110% to +110% FS, every range, every corner, with residuals from the line over +-75% FS (`doc/records/linearity.txt`, `doc/model_residual.png`) |
| `make records-noise` | the noise of the DC reading, with the front end's `.noise` density at 50 kHz and the filter's at 1 to 10 Hz injected as seeded `trrandom` sources, a 3.28 s transient at tt and its spectrum (`doc/records/noise.txt`, `doc/model_noise.png`) |
| `make records-spectrum` | the reading's spectrum at +75% FS in range hi, every corner (`doc/records/spectrum.txt`, `doc/model_ripple.png`) |

The committed records were made by `make records` and `make records-spectrum`
on commit 168f1bc, whose uncommitted changes were documents only, with the cards
of `make model-params` on the same commit. The model's largest residual over
+-75% FS is 0.151% of FS (ss_cold, every range alike) and 0.93% at +-110% FS,
and its secant gains agree with the model bench's within 0.05% in every range.
The DC reading's white floor is 34.1 nV/rtHz at the input at tt in the
transient, against 36.1 nV/rtHz from the parts and 14.6 nV/rtHz for the
specification's 50 kHz estimate. The difference is the front end's noise folding
in from both sidebands of the carrier and the filter's own noise, whose flicker
part sets most of the 0.15 uV rms over 0.1 to 10 Hz. The ripple at 100 kHz is
0.5% to 1.5% of the DC reading. The noise transient took 2608 s of CPU.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the noise transient at the corners other than tt, the trim's span at
four crossings, the flicker noise of the DC reading that no row bounds, the
X-to-Y gap's reliance on a follower overdrive, the probe by device name in the
model bench, CI's time, and six findings on the tools: the kit's DRC deck on
wide metal and on MIM.g, and its extraction on gate wiring, on well
capacitance and on junction areas, and `signoff sim`'s judging of a row limited
to other corners. The Miller fault is registered against model_gbw alone. The
stability rows fail on it too, but as not measured, because the stability post
stops on a common-mode margin outside -180 to 180 deg (see the failure notes),
and signoff counts that as no catch. The design has no logic, because the range
and trim codes are static pins into sg13_hv decoders, so the logic checks have
nothing to judge.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | all simulation |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | models of the sg13_hv devices, rhigh, rppd and cap_cmim, and Magic's device generators |
| Magic 8.3 | draws the core (`make layout`); signoff's extraction, netgen LVS and KLayout DRC run under `signoff` |
| tclsh with tcllib | measurements (`lib/kdmeas`), own rule checks (`rules/`), their tests, plots |
| gnuplot | plots, installed from Debian's packages by the plot targets when missing |
| netpbm, xvfb | the layout plot (`make layout-plot`), installed from Debian's packages when missing |

## Use

| command | what it does |
|---|---|
| `make test` | what CI runs: the Tcl test suite, the own rule checks on the drawn core, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | draws the core and the filter amplifier into `build/core/core.gds` and `build/lpfamp/lpfamp.gds` |
| `make model` | compiles the Verilog-A model into `build/model/kindemod.osdi` |
| `make model-params` | runs the model bench at every corner and leaves each corner's `.model` card in `build/model/` |
| `make records` | the long records on the model (outside CI, about 29 minutes) |
| `make datasheet-plots` | remakes the datasheet's start-up and corner plots (about 4 minutes) |
| `make datasheet-figures` | the datasheet's tables of the gain's coefficients, each stage's lag and the trim's angles, into `doc/records/` (about 4 minutes) |
| `make extracted` | extracts the core and the filter amplifier with signoff and merges their parallel fingers into `build/extracted/core_merged.spice` and `build/extracted/lpfamp_merged.spice` |
| `make rules` | own LU.b and wide-metal checks on the core and the filter amplifier |
| `make signoff` | the sign-off runs alone |
| `make sim BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make demo` | the demodulated transfer curve at tt in the three ranges, plotted to `build/demo/demod_tt.png` |
| `make doc-plots` | remakes the committed transfer-curve plot |
| `make layout-plot` | remakes the committed layout plot |
| `make crossings` | every bench once at each crossing, and `doc/crossings.rst` (outside CI, about 20 minutes on 8 cores) |

The test command is `make test`. `.ci/run` installs the Debian packages it uses and
calls it.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, hand-written except lpfnet, which `lpfnet.tcl` writes: bias, fdamp, pganet, servo, pga, phtrim, atten, lshift, gilbert, core, lpfamp, lpfnet, lpf, kindemod |
| `benches/` | ngspice testbenches and their Tcl post scripts; `fixture.spice` is the bench bridge, the carrier feed and the code pins; `model/` and `trim/` hold the command benches' decks, and `offset/` the channel that the two offset benches share |
| `layout/` | the Magic scripts of the core, the bias, the filter amplifier and the filter network, their shared drawing steps, the finger merge of the extractions and the quad wells' capacitance |
| `rules/` | own measurement of LU.b and the wide-metal spacing rules |
| `lib/kdmeas/` | the measurement package: cycle averages, least-squares fit and its largest residual, settling as the last exit from a band, phase margin, noise parts, quadrature angle and rejection, nearest trim code |
| `lib/kdfit/` | the model's parameter fits: named values from a simulator log, the odd cubic, the multiplier of equation (9), the one-pole amplifier, the gain error |
| `model/` | the Verilog-A model |
| `records/` | the decks and scripts of the long records on the model |
| `lib/kdrec/` | the records' measurements: line residuals, single-tone projection, FFT and power spectrum, band rms |
| `signoff/` | the sign-off configurations, the project's copies of the locked limits, and `pending` |
| `crossings/` | the channel's configuration with the crossing corners added, for `make crossings` |
| `tests/` | tcltest suite; its own inputs are in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.rst`, `failures.rst` (design failures, cause and fix), `design_review.rst` (review findings and what covers each), `crossings.rst`, the records in `records/`, plots and their scripts |
