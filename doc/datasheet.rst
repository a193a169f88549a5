kindemod datasheet
==================

kindemod is a synchronous-demodulating front end for AC-excited resistive
bridges (strain, pressure and load cells) on IHP SG13G2, built from sg13_hv
devices for a 3.0 to 3.6 V supply and -40 to 125 C. The bridge is excited by a
50 kHz carrier of 1.0 V peak. The channel amplifies the bridge output by 160,
40 or 10, multiplies it by the same carrier in a four-quadrant MOS Gilbert cell
and filters the product to a DC reading OUT - REF of about 0.72 V at +FS in
every range at the typical corner. A DC servo keeps the amplifier's own offset
away from the multiplier, and a five-bit trim delays the carrier to match the
signal's phase.

The multiplier follows Qin and Geiger, "A +-5-V CMOS Analog Multiplier" (IEEE
Journal of Solid-State Circuits, 1987). Each input of the Gilbert cell passes an
active attenuator (a triode PMOS over a saturated PMOS, gain set by their W/L
ratio) and a source-follower level shifter, so the amplified signal and the
1 V carrier reach the quad while it stays in its square-law region.

Block diagram
-------------

::

   RANGE, RNG1, RNG0 -->[ decoder ]--RL, RH, RX
                              |
   INP, INN -->[ pga: fdamp + pganet, gain 160, 40 or 10 ]--AOP, AON-->[ atten X ]-->[ lshift X ]--XP, XN--+
                 ^                                     |                                                  |
                 +-------------[ servo, DC only ]------+                                            [ gilbert ]--GP, GN-->[ lpf ]--> OUT, REF
                                                                                                          |
   CARP, CARN -->[ phtrim: RC lag, PH4..PH0 ]--CARPT, CARNT-->[ atten Y ]-->[ lshift Y ]--YP, YN--------+

   bias: beta multiplier and start-up, NB and PB to every block

The amplifier is a fully differential two-stage Miller amplifier with
continuous-time common-mode feedback, in an inverting loop of sixteen equal
rhigh units a side. The range code moves the output tap of the string, and the
outputs AOP and AON are Kelvin taps, so the switches sit inside the loop. In
range x part of the Miller capacitance is switched out, so the amplifier is
about four times faster there. The servo integrates AOP - AON through source
followers and returns its DC through 1 Mohm into the summing node. The core
(attenuators, level shifters, Gilbert cell and its rppd loads) is the drawn
block. The filter is a single-pole active-RC low-pass with rhigh resistors and
cap_cmim capacitors, and REF is VDD/2 from a 20 uA rhigh divider.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - pin
     - type
     - function
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - INP, INN
     - analog in
     - bridge outputs, common mode about 1.2 V, 1 kohm into each summing node
   * - CARP, CARN
     - analog in
     - carrier, 50 kHz sine of 1.0 V peak differential, through the trim to
       gates only; specified for a source of 1 kohm a pin
   * - RANGE, RNG1, RNG0
     - CMOS in
     - range code, static, 3.3 V logic (table below)
   * - PH4 to PH0
     - CMOS in
     - carrier-phase trim code, static, PH4 the most significant bit
   * - OUT
     - analog out
     - reading, drives 50 kohm and 20 pF
   * - REF
     - analog out
     - reference of the reading, VDD/2 behind about 41 kohm, decoupled by 10 pF

.. list-table:: Range codes
   :header-rows: 1
   :widths: 12 12 12 14 14 36

   * - RNG1
     - RNG0
     - RANGE
     - range
     - gain
     - full scale at 1 V of excitation
   * - 0
     - 0
     - 1
     - hi
     - 40
     - +-5 mV
   * - 0
     - 0
     - 0
     - lo
     - 10
     - +-20 mV
   * - 0
     - 1
     - any
     - lo
     - 10
     - +-20 mV
   * - 1
     - 0
     - any
     - hi
     - 40
     - +-5 mV
   * - 1
     - 1
     - any
     - x
     - 160
     - +-1.25 mV, for 1 to 2 mV/V load cells

With RNG1, RNG0 and PH4 to PH0 at 0 the channel behaves as a two-range channel
selected by RANGE, untrimmed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - quantity
     - value
     - note
   * - supply
     - 3.0 to 3.6 V
     -
   * - temperature
     - -40 to 125 C
     -
   * - bridge
     - 1 kohm arms
     - full scale is the bridge output at 1 V of excitation
   * - excitation and carrier
     - 1.0 V peak, 50 kHz
     - the carrier pins take the bridge's excitation terminals through 1 kohm
   * - bridge common mode
     - about 1.2 V
     -
   * - load at OUT
     - 50 kohm, 20 pF
     - to VSS

Electrical characteristics
--------------------------

The worst column is the worst figure over the locked corners (tt 3.3 V 27 C,
ss_cold 3.0 V -40 C, ss_hot 3.0 V 125 C, ff_hot 3.6 V 125 C) from the sign-off
run of ``make signoff`` within ``.ci/run`` on a fresh clone of commit d10a181,
and the typical column is its tt figure. "Extracted core" means the channel with the
core as extracted from its layout and the other blocks from their schematics
with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 28 14 10 14 10 24

   * - parameter
     - limit
     - typical
     - worst
     - unit
     - corner, source
   * - nonlinearity over +-75% FS, ranges hi / lo / x
     - at most 1
     - 0.083 / 0.083 / 0.083
     - 0.131 / 0.131 / 0.131
     - % of FS
     - ss_cold, extracted core
   * - reading span, -75% to +75% FS, range hi
     - 0.96 to 1.44 at tt, 0.5 to 2 at every corner
     - 1.086
     - 0.668
     - V
     - ss_hot, extracted core
   * - range ratio hi over lo (demodulated)
     - 3.92 to 4.08
     - 3.990
     - 3.983
     -
     - ss_hot, extracted core
   * - range ratio x over hi (demodulated)
     - 3.92 to 4.08
     - 3.998
     - 3.996
     -
     - ss_hot, extracted core
   * - range ratio hi over lo, 3 sigma of 20 seeds
     - 3.92 to 4.08
     -
     - 3.965
     -
     - ss_hot, amplifier schematic
   * - range ratio x over hi, 3 sigma of 20 seeds
     - 3.92 to 4.08
     -
     - 3.983
     -
     - ss_cold, channel, at the filter's input
   * - input-referred noise at 50 kHz, range hi / range x
     - at most 25
     - 14.6 / 12.2
     - 19.4 / 14.2
     - nV/rtHz
     - ss_hot, extracted core, ``.noise`` estimate with the carrier held at its peak
   * - output offset, balanced bridge, 3 sigma of 20 seeds, ranges hi and x
     - -10 to 10
     -
     - -3.72 (tt), -7.16 (ss_hot)
     - % of the range's FS
     - extracted core
   * - settling to 1% after a full-scale step, every range
     - at most 2
     - 0.92
     - 1.471
     - ms
     - ss_cold, extracted core
   * - range change at +75% of FS, to 1% (hi to lo, hi to x and back)
     - at most 2
     - 1.145
     - 1.824
     - ms
     - ss_cold, extracted core
   * - reading within 1% after a 10 us supply ramp, range x
     - at most 2
     - 1.01
     - 1.537
     - ms
     - ss_cold, extracted core
   * - supply current
     - at most 2.4 at tt
     - 1.958
     -
     - mA
     - tt, extracted core
   * - phase margin, amplifier ranges hi / lo / x
     - at least 50
     - 85.2 / 75.9 / 79.6
     - 84.2 / 73.5 / 77.1
     - deg
     - ss_cold, extracted core as load
   * - phase margin, common-mode loop / filter loop / DC servo
     - at least 50
     - 63.3 / 81.6 / 83.6
     - 61.7 / 80.6 / 83.6
     - deg
     - ff_hot
   * - amplifier A0, least of the three ranges
     - at least 90
     - 97.3
     - 91.2
     - dB
     - ff_hot, range lo
   * - amplifier gain-frequency product at 50 kHz, range x
     - at least 140
     - 196.7
     - 151.1
     - MHz
     - ss_hot
   * - bias start-up after the supply ramp
     - at most 20
     -
     - 6.14
     - us
     - ss_hot, fast and slow ramps
   * - readings at +-110% FS against the +-75% line
     - at most 5
     - 0.517
     - 0.804
     - % of FS
     - ss_cold, extracted core
   * - quadrature rejection at the best trim code, ranges hi / lo / x
     - at least 40
     - 47.2 / 63.8 / 46.5
     - 43.7 / 48.1 / 45.9
     - dB
     - ss_hot / ff_hot / ss_hot, extracted core
   * - trim span, code 31 over code 0
     - at least 16
     - 19.19
     - 16.04
     - deg
     - ff_hot, trim with the core as load
   * - largest trim step
     - at most 0.8
     - 0.647
     - 0.797
     - deg
     - ss_hot
   * - OUT swing, highest OUT that still sources the load
     - at least 2.8
     -
     - 2.953
     - V
     - ss_hot, filter schematic
   * - filter time constant
     - at most 0.43
     - 0.198
     - 0.317
     - ms
     - ss_cold, filter schematic
   * - model against transistors, demodulated gain, every range
     - -2 to 2
     - -0.42
     - -0.56
     - %
     - ss_hot, range x, model against the extracted core
   * - model against transistors at 3.0 and 3.6 V, range hi
     - -2 to 2
     - 0.10
     - -0.62
     - %
     - ss_hot
   * - model against transistors, phase of range hi
     - -1 to 1
     - 0.20
     - 0.30
     - deg
     - ss_hot
   * - GBW of the model's amplifier, range lo
     - 25 to 130
     - 55.7
     - 42.4 to 64.5
     - MHz
     - ss_hot, ff_hot, amplifier schematic

The noise figure is an estimate from ``.noise`` at 50 kHz at OUT - REF with the
carrier and the excitation held at their peak, because ngspice has no periodic
noise analysis and its devices are silent in transient. The offset of ranges hi
and x is the same in % of FS, because the servo takes the amplifier's own offset
off X and what remains comes after the amplifier.

Gain
----

The reading is OUT - REF = G d, where d is the bridge's imbalance (its output
over its excitation) and G is 144.8 V a unit in range hi at tt, 36.3 in range lo
and 578.9 in range x (the model bench on commit 90d7929). G depends on the
bridge, the carrier, the temperature and the supply as below, all read at tt in
range hi by ``make datasheet-figures`` on commit 4d27f34
(``doc/records/gain.txt``).

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - change
     - effect on G
     - note
   * - bridge arms of 350 ohm instead of 984 ohm
     - +27.1%
     - G goes as Rf/(Rin + R/2), which predicts +27.0%
   * - excitation and carrier both up by 10%
     - +20.8%
     - the reading goes as the excitation squared when the carrier is the
       excitation (1.1 squared is +21%)
   * - carrier alone
     - +0.97% per %
     - the multiplier is linear in the carrier to within 3%
   * - temperature, -40 to 27 C
     - -0.42% per K
     - with the bench's rhigh bridge, whose arms track Rin and Rf; a bridge of
       fixed resistors adds the drift of Rf/(Rin + R/2)
   * - temperature, 27 to 125 C
     - -0.36% per K
     - as above
   * - supply, 3.0 to 3.6 V
     - +20.1% per V
     - the attenuators are referred to VDD with different gains, so the X-to-Y
       gap and the quad's overdrive move with the supply

Over process and temperature the gain spans 89 (ss_hot) to 189 (ss_cold) volts
a unit in range hi, so a system calibrates the gain at its own temperature and
supply. The model carries the supply coefficient (``kvdd``) at each corner.

Phase and the carrier trim
--------------------------

The demodulator reads the part of the bridge signal that is in phase with the
carrier at the Gilbert cell. The signal path lags the carrier path by 4.8 deg
at tt in range hi with the trim at code 0 (``doc/records/lag.txt``), most of it
in the X level shifter, whose narrow follower drives the quad's large gates
(4.8 deg), and in the amplifier (2.1 deg net of the bridge's source). The carrier
path lags 1.9 deg, of which 1.1 deg is the trim at code 0. A quadrature
imbalance (the bridge's capacitive unbalance or its cable) then reads tan(4.8
deg) = 0.084 of an in-phase one, 21.6 dB down. The in-phase gain is not lost:
it goes as cos(phi), 0.35% at 4.8 deg, and the trim does not restore it.

The trim delays the carrier at CARPT and CARNT by an rppd resistor and a binary
bank of cap_cmim per side. Each code adds about 0.65 deg at tt
(``doc/records/trim.txt``). The step and the span scale with the trim's R C,
which is 0.825 (ff_hot) to 1.23 (ss_hot) of typical, and with the carrier's
source resistance, for which the trim is specified at 1 kohm a pin. About
270 ohm less takes the span at ff_hot under 16 deg, and about 380 ohm more takes
the largest step at ss_hot over 0.8 deg. The top code lowers the in-phase gain
by 1 - cos(19 deg), 5% at tt.

.. list-table:: Best trim code and rejection, with no cable (trim bench, ``make signoff`` on commit 90d7929)
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - code hi
     - dB
     - code lo
     - dB
     - code x
     - dB
   * - tt
     - 7
     - 47.2
     - 5
     - 63.8
     - 7
     - 46.5
   * - ss_cold
     - 6
     - 44.3
     - 4
     - 49.6
     - 6
     - 46.0
   * - ss_hot
     - 8
     - 43.7
     - 5
     - 66.2
     - 8
     - 45.9
   * - ff_hot
     - 9
     - 55.4
     - 6
     - 48.1
     - 9
     - 88.3

With no cable we recommend code 7 in ranges hi and x and code 5 in range lo,
the best codes at tt. Held over the corners they give 42.8, 42.9 and 35.5 dB in
range hi (ss_cold, ss_hot, ff_hot), 39.9, 66.2 and 37.6 dB in range lo and
41.6, 41.3 and 34.6 dB in range x, because the trim's R C moves with process. A
part that needs 40 dB over process is trimmed at test by the method of the trim
bench: read an in-phase and a quadrature imbalance at code 0, take the code whose
angle is nearest the phase error atan(Q/I), and check the neighbouring code. A
cable adds its own lag (500 ohm of bridge output into 1 nF is 9 deg), which the
span covers at every corner for the lag that the channel adds.

Typical curves
--------------

The transfer curve comes from the sign-off run on commit 90d7929, and the
records on the model from ``make records`` on commit 168f1bc (whose uncommitted
changes were documents only). The corner and start-up plots were made before
range x, the servo and the trim were added, on the two-range channel of the
commits they name, and were not remade since.

Transfer and residual
   The demodulated reading at tt on transistors, the three ranges, -110% to
   +110% FS (the demod bench of ``make signoff`` on commit 90d7929, plotted by
   ``doc/plot_demod.tcl``; ``make doc-plots`` remakes it), and the model's
   residual from its line over +-75% FS at 45 points a range and corner
   (``make records-linearity``, table in ``doc/records/linearity.txt``). The
   model's residual over +-75% FS is at most 0.151% of FS (ss_cold), and at
   +-110% FS it reaches 0.93% (ss_cold), alike in the three ranges. The
   transistors read 0.131% and 0.804% there.

   .. image:: demod_tt.png

   .. image:: model_residual.png

Span and gain over the corners
   The reading span from -75% to +75% FS and the demodulated gain of both
   ranges at each locked corner, transistors beside the model (``make
   datasheet-plots`` on commit a28168c with its plot scripts uncommitted, gains
   from ``make model-params``). The gain follows the mobility of the quad and
   the attenuators, from 89 (ss_hot) to 189 (ss_cold) volts a unit of imbalance
   in range hi.

   .. image:: corners.png

Noise of the DC reading
   ``make records-noise`` (``doc/records/noise.txt``). The front end's density
   at 50 kHz and the filter's at 1 to 10 Hz, both from ``.noise`` on
   transistors, drive seeded ``trrandom`` sources in a 3.3 s transient of the
   model at tt, range hi. Referred to the input, the DC reading's white floor
   is 34.1 nV/rtHz in the transient against 36.1 nV/rtHz from the parts,
   because the front end's noise folds in from both sidebands of the carrier
   (a factor of sqrt 2) and the filter adds its own. The filter's 1/f noise
   dominates below 10 Hz. With its own shape the noise over 0.1 to 10 Hz is
   0.15 uV rms at tt and 0.28 uV rms at ss_hot at the input (0.003% and 0.006%
   of range-hi FS), from the parts alone at the corners other than tt. The
   specification's noise row is the ``.noise`` estimate at 50 kHz
   (14.6 nV/rtHz at tt), which holds neither effect.

   .. image:: model_noise.png

Carrier ripple
   The model's reading at +75% FS in range hi (``make records-spectrum``,
   ``doc/records/spectrum.txt``). The 100 kHz ripple is 0.5% to 1.5% of the DC
   reading (ff_hot, where tau is shortest), and 200 kHz is 60 to 70 dB lower.
   Every other line is at the simulation's floor, because the model's
   multiplier and filter make no other harmonic. The transistors' harmonics are
   not in this record.

   .. image:: model_ripple.png

Start-up
   Bias current and start-up branch at tt for a 1 us and a 1 ms supply ramp
   (``make datasheet-plots`` on commit a28168c with its plot scripts
   uncommitted). The bias holds within 5% of its final value 3.95 us after the
   fast ramp ends, and before the slow ramp ends. A step of about 0.5 uA shows
   near 0.66 ms of the slow ramp and settles.

   .. image:: startup.png

Layout
   The four drawn blocks, each plotted from its GDS by ``make layout-plot`` on
   commit 187963b: the core (260 um by 268 um), the bias (132.6 um by 67.5 um),
   the filter amplifier (255 um by 190 um) and the filter network (318 um by
   493 um). The plots are not to one scale.

   .. image:: core_layout.png

   .. image:: bias_layout.png

   .. image:: lpfamp_layout.png

   .. image:: lpfnet_layout.png

Connecting a bridge and a carrier
---------------------------------

The bridge's excitation terminals are driven by the 50 kHz carrier, 1.0 V peak
differential about 1.2 V, from a source stiff enough that the bridge sees the
full 1.0 V (the testbenches raise each source for its 50 ohm). The bridge
outputs go to INP and INN directly, because the channel's 1 kohm input
resistors and the bridge's own resistance set the gain together. The gains
count on 1 kohm bridge arms, and another arm resistance moves every range's gain
alike, so the range ratios stay at 4. The carrier pins CARP and CARN take the
same excitation through 1 kohm a pin, which is also the source resistance that
the trim's steps are specified for. Set the trim code for the range in use (see
above), because the signal reaches the Gilbert cell about 5 deg behind the
carrier.

A positive imbalance (INP above INN in phase with CARP - CARN) reads positive.
REF must be read by a high-impedance input (it is a 41 kohm divider), and OUT
may carry up to 50 kohm and 20 pF to VSS. The reading settles in about 1 ms
after a step and its ripple at 100 kHz is set by the filter's single pole. After
power-up the servo starts with its integrator empty. In range x the reading is
within 1% 1.5 ms after the supply ramp at worst. The servo's loop is 4 and 16
times slower in ranges hi and lo. By hand analysis its start there compresses
the quad's gain by under 1%, and a range change leaves the servo's correction
nearly unchanged. Neither was simulated.

The behavioural model
---------------------

``model/kindemod.va`` has the IP's pins and can stand for the channel in a
system simulation. Compile it with ``openvaf model/kindemod.va`` and load the
result with ``osdi`` in ngspice's init file. ``make model-params`` leaves one
``.model`` card per corner in ``build/model/``, and an instance reads
``nk VDD VSS INP INN CARP CARN RANGE RNG1 RNG0 PH4 PH3 PH2 PH1 PH0 OUT REF kdm``.
The model decodes the range and trim pins, carries the amplifier of each range,
the X path's lag behind the carrier, the trim's RC lag per code and the gain's
supply coefficient. It holds the demodulated gain within 0.56% of the
transistors in every range at every corner, within 0.62% at 3.0 and 3.6 V, and
the phase of range hi within 0.30 deg. Run it with a maximum step of 0.02 to
0.05 us while the carrier runs, because ngspice integrates the model's states
at the largest allowed step and its filter then reads about (w h)^2/4 low. With
the kit's resistors in the bench, give ngspice ``.option rshunt=1e12``, as the
benches do: without it the step collapsed to about 0.2 ns with the bridge
exactly balanced. The model carries no noise, no mismatch, no start-up and no
servo, whose loop turns the 50 kHz phase by under 0.2 deg.

What is not covered
-------------------

- The blocks other than the core are not drawn. Their figures come from their
  schematics with estimated wire loads.
- Noise at 50 kHz is a ``.noise`` estimate with the carrier held at its peak.
- The offset is read before trim. The carrier trim sets phase only.
- The supply current is bounded at tt only. It reaches 2.91 mA at ff_hot
  (``signoff sim signoff/kindemod.toml supply --corner ff_hot`` on commit
  5ad8c41).
- The trim's step and span meet their own rows at the locked corners with about
  0.3% to spare, for a carrier source of 1 kohm a pin, and were not run with
  mismatch. At four crossings of ``make crossings`` (commit f2c322a), with the
  trim's passives low and cold, the span falls to 15.65 to 15.997 deg.
- The model bench reads the amplifier's input capacitance by a schematic
  device name, so the amplifier can't be drawn without a new probe.
- The X-to-Y level gap of the core rests partly on the X follower's overdrive.
  The tail headroom row holds over the corners and the crossings.
- Two findings on the kit's own DRC deck and extraction stand open (see the
  README).
