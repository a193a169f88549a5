kindemod datasheet
==================

kindemod is a synchronous-demodulating front end for AC-excited resistive
bridges (strain, pressure and load cells) on IHP SG13G2, built from sg13_hv
devices for a 3.0 to 3.6 V supply and -40 to 125 C. The bridge is excited by a
50 kHz carrier of 1.0 V peak. The channel amplifies the bridge output by 40 or
10, multiplies it by the same carrier in a four-quadrant MOS Gilbert cell and
filters the product to a DC reading OUT - REF of about 0.72 V at +FS in either
range at the typical corner.

The multiplier follows Qin and Geiger, "A +-5-V CMOS Analog Multiplier" (IEEE
Journal of Solid-State Circuits, 1987). Each input of the Gilbert cell passes an
active attenuator (a triode PMOS over a saturated PMOS, gain set by their W/L
ratio) and a source-follower level shifter, so the amplified signal and the
1 V carrier reach the quad while it stays in its square-law region.

Block diagram
-------------

::

   INP, INN -->[ pga: fdamp + pganet ]--AOP, AON-->[ atten X ]-->[ lshift X
   ]--+---------+ RANGE ----> gain 40 or 10 | gilbert |--GP, GN-->[ lpf ]-->
   OUT, REF CARP, CARN ---------------------------------->[ atten Y ]-->[
   lshift Y ]--+---------+ bias: beta multiplier and start-up, NB and PB to
   every block

The amplifier is a fully differential two-stage Miller amplifier with
continuous-time common-mode feedback, in an inverting resistive loop of rhigh
units. RANGE moves the output tap of the feedback string, and the outputs AOP
and AON are Kelvin taps, so the switches sit inside the loop. The core
(attenuators, level shifters, Gilbert cell and its rppd loads) is the drawn
block. The filter is a single-pole active-RC low-pass with rhigh resistors and
cap_cmim capacitors, and REF is VDD/2 from a 20 uA rhigh divider.

Pins
----

.. list-table::
   :header-rows: 1 :widths: 15 10 75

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
     - carrier, 50 kHz sine of 1.0 V peak differential, gates only
   * - RANGE
     - CMOS in
     - 1 selects gain 40 (FS +-5 mV), 0 selects gain 10 (FS +-20 mV)
   * - OUT
     - analog out
     - reading, drives 50 kohm and 20 pF
   * - REF
     - analog out
     - reference of the reading, VDD/2 behind about 41 kohm, decoupled by 10 pF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1 :widths: 40 20 40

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
     - the carrier pins take the bridge's excitation terminals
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
run of `signoff run` on commit 60ba304 (repeated by ``.ci/run`` on a fresh clone
of commit d0cda8f). The typical column comes from single-bench runs at tt
(``signoff sim signoff/kindemod.toml BENCH --corner tt``) on commit 630284e,
whose circuits are those of the sign-off run. The model rows come from
``make model-params`` on commit 630284e. "Extracted core" means the channel
with the core as extracted from its layout and the other blocks from their
schematics with estimated wire loads.

.. list-table::
   :header-rows: 1 :widths: 28 14 10 14 10 24

   * - parameter
     - limit
     - typical
     - worst
     - unit
     - corner, source
   * - nonlinearity over +-75% FS, range hi
     - at most 1
     - 0.083
     - 0.131
     - % of FS
     - ss_cold, extracted core
   * - nonlinearity over +-75% FS, range lo
     - at most 1
     - 0.083
     - 0.131
     - % of FS
     - ss_cold, extracted core
   * - reading span, -75% to +75% FS, range hi
     - 0.96 to 1.44 at tt, 0.5 to 2 at every corner
     - 1.085
     - 0.668
     - V
     - ss_hot, extracted core
   * - range ratio (demodulated)
     - 3.92 to 4.08
     - 3.990
     - 3.983
     -
     - ss_hot, extracted core
   * - range ratio, 3 sigma of 20 seeds
     - 3.92 to 4.08
     -
     - 4.034
     -
     - ss_cold, amplifier schematic
   * - input-referred noise at 50 kHz, range hi
     - at most 25
     - 14.6
     - 19.3
     - nV/rtHz
     - ss_hot, extracted core, ``.noise`` estimate with the carrier held at its peak
   * - output offset, balanced bridge, 3 sigma of 20 seeds
     - -10 to 10
     -
     - -3.09 (tt), -5.68 (ss_hot)
     - % of range-hi FS
     - extracted core
   * - settling to 1% after a full-scale step
     - at most 2
     - 0.92
     - 1.471
     - ms
     - ss_cold, extracted core
   * - RANGE change at +75% of range-hi FS, to 1%
     - at most 2
     - 1.145
     - 1.822
     - ms
     - ss_cold, extracted core
   * - supply current
     - at most 2.4 at tt
     - 1.706
     -
     - mA
     - tt, extracted core
   * - phase margin, amplifier range hi / range lo
     - at least 50
     - 85.3 / 76.0
     - 84.4 / 73.8
     - deg
     - ss_cold, extracted core as load
   * - phase margin, common-mode loop / filter loop
     - at least 50
     - 76.1 / 81.6
     - 75.8 / 80.6
     - deg
     - ss_cold / ff_hot
   * - bias start-up after the supply ramp
     - at most 20
     -
     - 5.38
     - us
     - ss_hot, fast and slow ramps
   * - readings at +-110% FS against the +-75% line
     - at most 5
     - 0.518
     - 0.804
     - % of FS
     - ss_cold, extracted core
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
   * - model against transistors, demodulated gain
     - -2 to 2
     - 0.21
     - 0.34
     - %
     - ss_hot, model against the extracted core
   * - GBW of the model's amplifier, range lo
     - 25 to 130
     - 55.7
     - 42.4 to 64.5
     - MHz
     - ss_hot, ff_hot, amplifier schematic

The noise figure is an estimate from ``.noise`` at 50 kHz at OUT - REF with the
carrier and the excitation held at their peak, because ngspice has no periodic
noise analysis and its devices are silent in transient.

Typical curves
--------------

Transfer and residual
   The demodulated reading at tt on transistors, both ranges, -110% to +110% FS
   (``make doc-plots``), and the model's residual from its line over +-75% FS
   at 45 points a range and corner (``make records-linearity`` on commit
   59a9501 with the record scripts uncommitted, table in
   ``doc/records/linearity.txt``). The model's residual over +-75% FS is at
   most 0.153% of FS (ss_cold), and at +-110% FS it reaches 0.94% (ss_cold).
   The transistors read 0.131% and 0.804% there.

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
   ``make records-noise`` on commit 59a9501 with the record scripts uncommitted
   (``doc/records/noise.txt``). The front end's density at 50 kHz and the
   filter's at 1 to 10 Hz, both from ``.noise`` on transistors, drive seeded
   ``trrandom`` sources in a 3.3 s transient of the model at tt. Referred to
   the input, the DC reading's white floor is 34.0 nV/rtHz in the transient
   against 36.0 nV/rtHz from the parts, because the front end's noise folds in
   from both sidebands of the carrier (a factor of sqrt 2) and the filter adds
   its own. The filter's 1/f noise dominates below 10 Hz. With its own shape
   the noise over 0.1 to 10 Hz is 0.15 uV rms at tt and 0.28 uV rms at ss_hot
   at the input (0.003% and 0.006% of range-hi FS), from the parts alone at the
   corners other than tt. The specification's noise row is the ``.noise``
   estimate at 50 kHz (14.6 nV/rtHz at tt), which holds neither effect.

   .. image:: model_noise.png

Carrier ripple
   The model's reading at +75% FS in range hi (``make records-spectrum`` on
   commit 59a9501 with the record scripts uncommitted,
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
   The drawn core, 304 um by 328 um (``make layout-plot``).

   .. image:: core_layout.png

Connecting a bridge and a carrier
---------------------------------

The bridge's excitation terminals are driven by the 50 kHz carrier, 1.0 V peak
differential about 1.2 V, from a source stiff enough that the bridge sees the
full 1.0 V (the testbenches raise each source for its 50 ohm). The bridge
outputs go to INP and INN directly, because the channel's 1 kohm input
resistors and the bridge's own resistance set the gain together. The gain of
40 counts on 1 kohm bridge arms, and another arm resistance moves both range
gains alike, so the range ratio stays at 4. The carrier pins CARP and CARN take
the same excitation through about 1 kohm, so the carrier at the Gilbert cell is
in phase with the bridge signal. A carrier shifted in phase by phi reads low by
cos(phi).

A positive imbalance (INP above INN in phase with CARP - CARN) reads positive.
REF must be read by a high-impedance input (it is a 41 kohm divider), and OUT
may carry up to 50 kohm and 20 pF to VSS. The reading settles in about 1 ms
after a step and its ripple at 100 kHz is set by the filter's single pole.

The behavioural model
---------------------

``model/kindemod.va`` has the IP's pins and can stand for the channel in a
system simulation. Compile it with ``openvaf model/kindemod.va`` and load the
result with ``osdi`` in ngspice's init file. ``make model-params`` leaves one
``.model`` card per corner in ``build/model/``, and an instance reads
``nk VDD VSS INP INN CARP CARN RANGE OUT REF kdm``. The model holds the
demodulated gain within 0.34% of the transistors at every corner. Run it with a
maximum step of 0.02 to 0.05 us while the carrier runs, because ngspice
integrates the model's states at the largest allowed step and its filter then
reads about (w h)^2/4 low. It carries no noise, no mismatch and no start-up.
Once, with the bridge exactly balanced, ngspice's step on the model collapsed
to about 0.2 ns, so the records hold at least 1e-7 of FS of imbalance.

What is not covered
-------------------

- The blocks other than the core are not drawn. Their figures come from their
  schematics with estimated wire loads.
- Noise at 50 kHz is a ``.noise`` estimate with the carrier held at its peak.
- The offset is read before trim. The channel has no trim and no carrier-phase
  adjustment.
- The supply current is bounded at tt only. It reaches 2.53 mA at ff_hot.
- The start-up bench reads bias currents by schematic device names, so the bias
  block can't be drawn without new probes.
- The X-to-Y level gap of the core rests partly on the X follower's overdrive.
  The tail headroom row holds over the corners and the crossings.
- Two findings on the kit's own DRC deck and extraction stand open (see the
  README).
