# kindemod

kindemod is a synchronous-demodulating front end for AC-excited resistive bridges
(strain, pressure and load cells) on IHP SG13G2, built from sg13_hv devices for a
3.0 to 3.6 V supply and -40 to 125 C. A fully differential amplifier with gains of
40 and 10 (RANGE pin) feeds two differential active attenuators and source-follower
level shifters into a four-quadrant PMOS Gilbert cell, which multiplies the bridge
signal by the 50 kHz carrier. An active-RC low-pass turns the product into a DC
reading OUT - REF of about +0.68 V at +FS in either range at tt.

The multiplier follows Qin and Geiger, "A +-5-V CMOS Analog Multiplier" (IEEE
Journal of Solid-State Circuits, 1987), sections II.A to II.C: each attenuator is a
triode PMOS over a saturated PMOS, with its gain set by their W/L ratio, so the
amplified signal and the 1 V carrier reach the quad while it stays in its
square-law region.

```
          +--------------- bias: beta multiplier and start-up, NB and PB to every block ---------------+
          |                                                                                             |
INP, INN -->[ pga: fdamp + pganet ]--AOP, AON-->[ atten X ]-->[ lshift X ]--XP, XN-->+---------+          |
RANGE ---->   gain 40 or 10, Kelvin taps                                            | gilbert |--GP, GN-->[ lpf: lpfamp + lpfnet ]--> OUT, REF
CARP, CARN ------------------------------------>[ atten Y ]-->[ lshift Y ]--YP, YN-->+---------+
                                                \_______________________ core _______________________/
```

## Pins

| pin | function |
|---|---|
| VDD, VSS | single supply, 3.0 to 3.6 V |
| INP, INN | bridge outputs, carrier-modulated, common mode about 1.2 V, 1 kohm into each virtual ground |
| CARP, CARN | carrier, 50 kHz sine of 1.0 V peak differential about 0.9 to 1.4 V, gates only |
| RANGE | CMOS input, 1 selects gain 40 (FS +-5 mV), 0 selects gain 10 (FS +-20 mV) |
| OUT, REF | reading OUT - REF; REF is VDD/2 from a 20 uA rhigh divider; OUT drives 50 kohm and 20 pF |

## Results

The table gives the worst figure over the locked corners (tt 3.3 V 27 C, ss_cold
3.0 V -40 C, ss_hot 3.0 V 125 C, ff_hot 3.6 V 125 C), all from the schematic with
estimated wire loads, as printed by `signoff run signoff/kindemod.toml` on commit
bb16d98 (2026-12-24, verdict SIGNOFF OPEN). The core is not drawn yet, so the
rows that the specification reads on the extracted core are read on its schematic.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| nl_hi | at most 1 | 0.1156 | % | ss_cold | met on the schematic |
| nl_lo | at most 1 | 0.1163 | % | ss_cold | met on the schematic |
| noise | at most 25 | 16.572 | nV/rtHz | ss_hot | met on the schematic |
| ratio | at least 3.92, at most 4.08 | 3.983 |  | ss_hot | met on the schematic |
| offset | at least -10, at most 10 | -4.0455 | % | tt, 3sigma of 20 samples | met on the schematic |
| settle_hi | at most 2 | 1.7536 | ms | ss_cold | met on the schematic |
| settle_lo | at most 2 | 1.7536 | ms | ss_cold | met on the schematic |
| idd | at most 2.4 | 1.491 | mA | tt | met on the schematic |
| model_gain | at least -2, at most 2 | none | % | none | not built yet (pending) |
| pm_hi | at least 50 | 84.77 | deg | ss_cold | met on the schematic |
| pm_lo | at least 50 | 73.84 | deg | ss_cold | met on the schematic |
| pm_cm | at least 50 | 75.13 | deg | ss_cold | met on the schematic |
| pm_lpf | at least 50 | 69.16 | deg | ff_hot | met on the schematic |
| startup | at most 20 | 4.49 | us | ss_hot | met on the schematic |
| function_typ | at least 0.96, at most 1.44 | 1.0187 | V | tt | met on the schematic |
| function_all | at least 0.5, at most 2 | 0.6295 | V | ss_hot | met on the schematic |
| nl_hi_stretch | at most 0.5 | 0.1156 | % | ss_cold | met on the schematic (stretch) |
| nl_lo_stretch | at most 0.5 | 0.1163 | % | ss_cold | met on the schematic (stretch) |
| noise_stretch | at most 15 | 16.572 | nV/rtHz | ss_hot | missed on the schematic (stretch) |
| edge | at most 5 | 0.765 | % | ss_cold | met on the schematic |
| steer | at most 0.45 | 0.28673 |  | ss_cold | met on the schematic |
| steer_typ | at most 0.3 | 0.22741 |  | tt | met on the schematic |
| tail_headroom | at least 1.414 | 2.0886 |  | ss_hot | met on the schematic |
| core_nl | at most 0.65 | 0.1272 | % | ss_cold | met on the schematic |
| ratio_pga | at least 3.92, at most 4.08 | 4.0057 |  | ss_cold | met on the schematic |
| out_swing | at least 2.8 | 2.9055 | V | ss_hot | met on the schematic |
| tau | at most 0.43 | 0.37861 | ms | ss_cold | met on the schematic |
| offset_corners | at least -10, at most 10 | -6.6587 | % | ff_hot, 3sigma of 20 samples | met on the schematic |

Noise is a `.noise` estimate with the carrier and excitation held at their peak,
because ngspice has no periodic noise analysis. The stretch rows are printed and
gate nothing: nonlinearity meets 0.5%, and noise misses 15 nV/rtHz at ss_hot.

![Demodulated transfer curve at tt](doc/demod_tt.png)

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI
prints: the Verilog-A model and its row (model_gain), the core's layout with its
DRC, LVS and extraction, the planted faults, the own checks of two layout rules,
the channel runs at the crossings and the datasheet.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; only a run that ends in SIGNOFF PASS is signed off |
| ngspice 45 with OSDI | all simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | models of the sg13_hv devices, rhigh, rppd and cap_cmim |
| tclsh with tcllib | measurements (`lib/kdmeas`), their tests, plots |
| gnuplot | plots, installed from Debian's packages by `make demo` when missing |

## Use

| command | what it does |
|---|---|
| `make demo` | runs the demodulated transfer curve at tt in both ranges and writes `doc/demod_tt.png` |
| `make test` | what CI runs: the Tcl test suite, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make sim BENCH=settle CORNER=ss_cold` | one bench at one corner |
| `make signoff` | the sign-off runs alone |
| `make plot` | the transfer-curve plot from the last `make demo` run |

The test command is `make test`. `.ci/run` installs the Debian packages it uses and
calls it.

## Layout of the repository

| folder | contents |
|---|---|
| `netlist/` | one hand-written SPICE subcircuit a block: bias, fdamp, pganet, pga, atten, lshift, gilbert, core, lpfamp, lpfnet, lpf, kindemod |
| `benches/` | ngspice testbenches and their Tcl post scripts; `fixture.spice` is the bench bridge and carrier feed |
| `lib/kdmeas/` | the measurement package: cycle averages, least-squares fit and its largest residual, settling as the last exit from a band, phase margin |
| `signoff/` | the sign-off configuration, the project's copy of the locked limits, and `pending` |
| `tests/` | tcltest suite; its own inputs are in `tests/cases/` |
| `doc/` | `failures.rst` (design failures, cause and fix), `design_review.rst` (review findings and what covers each), plots |
