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
datasheet, with the pins, is [doc/datasheet.rst](doc/datasheet.rst).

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

## Results

The table gives the worst figure over the locked corners (tt 3.3 V 27 C, ss_cold
3.0 V -40 C, ss_hot 3.0 V 125 C, ff_hot 3.6 V 125 C), as printed by `make signoff`
within `.ci/run` on a fresh clone of commit dda05f3 with an empty HOME, on one
machine of 8 cores (2026-12-26). `make signoff` runs the four configurations
side by side: the channel (`signoff/kindemod.toml`), the core, the bias and the
filter. All four ended SIGNOFF PASS: the channel with 51 of 51 rows and 3 of 3
faults, and the core, the bias and the filter each with DRC, LVS, their rows
and a planted fault. That `.ci/run` took 22.0 minutes.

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
| nl_hi | at most 1 | 0.1314 | % | ss_cold | extracted |
| nl_lo | at most 1 | 0.1315 | % | ss_cold | extracted |
| nl_x | at most 1 | 0.1313 | % | ss_cold | extracted |
| noise | at most 25 | 19.371 | nV/rtHz | ss_hot | extracted |
| noise_x | at most 25 | 14.241 | nV/rtHz | ss_hot | extracted |
| ratio | 3.92 to 4.08 | 3.9835 |  | ss_hot | extracted |
| ratio_x | 3.92 to 4.08 | 3.9962 |  | ss_hot | extracted |
| offset | -10 to 10 | -3.5396 | % | tt, 3 sigma of 20 seeds | extracted |
| offset_x | -10 to 10 | -3.5405 | % of range-x FS | tt, 3 sigma of 20 seeds | extracted |
| settle_hi, settle_lo, settle_x | at most 2 | 1.4725 | ms | ss_cold | extracted |
| idd | at most 2.4 | 1.9502 | mA | tt | extracted |
| model_gain | -2 to 2 | -0.5543 | % | ss_hot, range x | model against the extracted channel |
| pm_hi | at least 50 | 84.21 | deg | ss_cold | extracted blocks as load |
| pm_lo | at least 50 | 73.58 | deg | ss_cold | extracted blocks as load |
| pm_x | at least 50 | 77.08 | deg | ss_cold | extracted blocks as load |
| pm_cm | at least 50 | 61.52 | deg | ff_hot | extracted blocks as load |
| pm_lpf | at least 50 | 75.2 | deg | ss_cold | extracted |
| pm_servo | at least 50 | 83.58 | deg | ff_hot | extracted blocks as load |
| startup | at most 20 | 6.248 | us | ss_hot | extracted |
| function_typ | 0.96 to 1.44 | 1.0855 | V | tt | extracted |
| function_all | 0.5 to 2 | 0.6681 | V | ss_hot | extracted |
| nl_hi_stretch, nl_lo_stretch, nl_x_stretch | at most 0.5 | 0.1314 | % | ss_cold | extracted (stretch, met) |
| noise_stretch | at most 15 | 19.371 | nV/rtHz | ss_hot | extracted (stretch, missed) |
| noise_x_stretch | at most 15 | 14.241 | nV/rtHz | ss_hot | extracted (stretch, met) |
| edge | at most 5 | 0.803 | % | ss_cold | extracted |
| excitation | 0.998 to 1.002 | 1.0005 | V | ss_cold | bench |
| steer | at most 0.45 | 0.2872 |  | ss_cold | extracted |
| steer_typ | at most 0.3 | 0.2278 |  | tt | extracted |
| tail_headroom | at least 1.414 | 2.0888 |  | ss_hot | extracted |
| ratio_pga | 3.92 to 4.08 | 3.9913 |  | ss_hot | schematic (amplifier alone) |
| ratio_mismatch | 3.92 to 4.08 | 3.9687 |  | ss_hot, 3 sigma of 20 seeds | schematic (amplifier alone) |
| ratio_x_pga | 3.92 to 4.08 | 3.9967 |  | ss_hot | schematic (amplifier alone) |
| ratio_x_mismatch | 3.92 to 4.08 | 3.9864 |  | ss_cold, 3 sigma of 20 seeds | extracted, at the filter's input |
| a0 | at least 90 | 91.23 | dB | ff_hot, range lo | extracted blocks as load |
| gbw_x | at least 140 | 150.77 | MHz | ss_hot | extracted blocks as load |
| out_swing | at least 2.8 | 2.9529 | V | ss_hot | extracted filter alone |
| tau | at most 0.43 | 0.31734 | ms | ss_cold | extracted filter alone |
| offset_corners | -10 to 10 | -6.6537 | % | ss_hot, 3 sigma of 20 seeds | extracted |
| range_change | at most 2 | 1.8256 | ms | ss_cold | extracted |
| powerup_x | at most 2 | 1.5361 | ms | ss_cold | extracted |
| rejection_hi | at least 40 | 44.53 | dB | ss_hot | extracted |
| rejection_lo | at least 40 | 50.62 | dB | ff_hot | extracted |
| rejection_x | at least 40 | 43.9 | dB | ss_hot | extracted |
| trim_span | at least 16 | 16.044 | deg | ff_hot | extracted blocks as load |
| trim_step | at most 0.8 | 0.7972 | deg | ss_hot | extracted blocks as load |
| trim_monotonic | at least 0.1 | 0.4894 | deg | ff_hot | extracted blocks as load |
| trim_plate_low, trim_plate_high | -0.3 V to 3.0 V | -0.047 to 1.986 | V | ff_hot, ss_cold | extracted blocks as load |
| core_nl | at most 0.65 | 0.1164 | % | ss_cold | extracted core alone, rc |
| core_balance | -23 to 23 | 1.3686 | uV | ss_hot | extracted core alone, rc |
| model_gbw | 25 to 130 | 42.3 to 64.3 | MHz | ss_hot, ff_hot | model fitted on the amplifier's schematic |
| model_vdd | -2 to 2 | -0.6196 | % | ss_hot | model against the extracted channel |
| model_phase | -1 to 1 | 0.299 | deg | ss_hot | model against the extracted channel |
| model_balance | at most 500,000 | 25016 | steps | every corner | model |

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

### Sign-off time

The CPU of `make test` is GNU time's user plus system time of the whole run,
which counts every child. Each run below was made on a fresh clone on the same
machine of 8 cores in one session (2026-12-25 and 26). The first run of commit
389b361 had up to three single-bench simulations at nice 19 beside it, and the
others ran alone. The same commit read 12% apart in two runs, so the ratio is
given for each pair.

| run | CPU | wall | longest ngspice run |
|---|---|---|---|
| `make test`, commit 389b361, first | 20,220 s | 58.9 min | demod at ss_cold, 938 s |
| `make test`, commit 389b361, alone | 22,702 s | 51.1 min | demod at ss_cold, 1,033 s |
| `.ci/run`, commit dda05f3 | 8,936 s | 22.0 min | coretran at ss_cold, 199 s |
| `make test`, commit dda05f3 | 9,636 s | 23.3 min | range at ss_cold, 224 s |

Against the run of 389b361 alone, the two runs of dda05f3 take 39.4% and
42.4% of its CPU, against the first 44.2% and 47.7%, and on the means of both
pairs 43.3%. CI's budget holds `make test` to 45% of 389b361's CPU on the same
machine, 9,660 s here against the mean of its two runs. The longest run is a
quarter or less of demod's at ss_cold before. `make demo` took 157 s on a fresh
clone of dda05f3. The CPU of each bench before and after, with each changed
figure at ss_cold, is in the failure notes.

### Crossings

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

## Commands

```
make demo    # the demodulated transfer curve at tt in the three ranges, build/demo/demod_tt.png
make test    # what CI runs: the Tcl tests, the own wide-metal check, signoff run on every configuration, signoff/pending
```

`make demo` builds only what the channel needs and runs one demod bench at tt.
`.ci/run` installs the Debian packages that the tests use and calls `make test`.
Only a `signoff run` that ends in SIGNOFF PASS is signed off.

| target | what it does |
|---|---|
| `make layout` | draws the core, the bias, the filter amplifier and the filter network into `build/BLOCK/BLOCK.gds` |
| `make layout-plot` | plots the four drawn blocks into `doc/BLOCK_layout.png` |
| `make extracted` | extracts the core (with wire resistance, and merged for the channel) and the filter amplifier with signoff |
| `make rules` | the own wide-metal check on the four drawn blocks |
| `make model` | compiles the Verilog-A model into `build/model/kindemod.osdi` |
| `make signoff` | the sign-off runs alone |
| `make sim BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make model-params` | runs the model bench at every corner and leaves each corner's card in `build/model/` |
| `make doc-plots` | remakes the committed transfer-curve plot |
| `make datasheet-plots` | remakes the datasheet's start-up and corner plots (about 4 minutes) |
| `make datasheet-figures` | the datasheet's tables of the gain's coefficients, each stage's lag and the trim's angles (about 4 minutes) |
| `make records` | the long records on the model, outside CI (about 29 minutes) |
| `make crossings` | every bench once at each crossing, and `doc/crossings.rst` (outside CI, about 20 minutes on 8 cores) |

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the noise transient at the corners other than tt, the trim's span at
four crossings, the rejection with the tt trim code held hot, the gain
calibration of the plan's later work, the flicker noise of the DC reading that
no row bounds, the X-to-Y gap's reliance on a follower overdrive, the probe by
device name in the model bench, CI's time, and five findings on the tools: the
kit's DRC deck on wide metal, its extraction on gate wiring, on well
capacitance and on junction areas, and `signoff sim`'s judging of a row limited
to other corners. The Miller fault is registered against model_gbw alone. The
stability rows fail on it too, but as not measured, because the stability post
stops on a common-mode margin outside -180 to 180 deg (see the failure notes),
and signoff counts that as no catch. The design has no logic, because the range
and trim codes are static pins into sg13_hv decoders, so the logic checks have
nothing to judge.

## Documents

| document | contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | pins, operating conditions, characteristics, curves and how to connect a bridge |
| [doc/layout.rst](doc/layout.rst) | the four drawn blocks, their placement and matching, and the own wide-metal check |
| [doc/model.rst](doc/model.rst) | the Verilog-A model, its fit against the transistors and the records on it |
| [doc/failures.rst](doc/failures.rst) | design failures with cause and fix, and the sign-off's CPU before and after each change |
| [doc/design_review.rst](doc/design_review.rst) | review findings and what covers each |
| [doc/crossings.rst](doc/crossings.rst) | every bench at the crossings of the specification's ranges |

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | all simulation |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | models of the sg13_hv devices, rhigh, rppd and cap_cmim, and Magic's device generators |
| Magic 8.3 | draws the four blocks (`make layout`) and runs the own wide-metal check; signoff's extraction, netgen LVS and KLayout DRC run under `signoff` |
| tclsh with tcllib | measurements (`lib/kdmeas`), their tests, plots |
| gnuplot | plots, installed from Debian's packages by the plot targets when missing |
| netpbm, xvfb | the layout plot (`make layout-plot`), installed from Debian's packages when missing |

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, hand-written except lpfnet, which `lpfnet.tcl` writes: bias, fdamp, pganet, servo, pga, phtrim, atten, lshift, gilbert, core, lpfamp, lpfnet, lpf, kindemod |
| `benches/` | ngspice testbenches and their Tcl post scripts; `fixture.spice` is the bench bridge, the carrier feed and the code pins; `model/` and `trim/` hold the command benches' decks, and `offset/` the channel that the two offset benches share |
| `layout/` | the Magic scripts of the core, the bias, the filter amplifier and the filter network, their shared drawing steps, the finger merge of the extractions and the quad wells' capacitance |
| `rules/` | the own wide-metal check, Magic's DRC filtered to the widespacing rules |
| `lib/kdmeas/` | the measurement package: cycle averages, least-squares fit and its largest residual, settling as the last exit from a band, phase margin, noise parts, quadrature angle and rejection, nearest trim code |
| `lib/kdfit/` | the model's parameter fits: named values from a simulator log, the odd cubic, the multiplier of equation (9), the one-pole amplifier, the gain error |
| `model/` | the Verilog-A model |
| `records/` | the decks and scripts of the long records on the model |
| `lib/kdrec/` | the records' measurements: line residuals, single-tone projection, FFT and power spectrum, band rms |
| `signoff/` | the sign-off configurations, the project's copies of the locked limits, and `pending` |
| `crossings/` | the channel's configuration with the crossing corners added, for `make crossings` |
| `tests/` | tcltest suite; its own inputs are in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.rst`, `failures.rst` (design failures, cause and fix), `design_review.rst` (review findings and what covers each), `crossings.rst`, the records in `records/`, plots and their scripts |
