The behavioural model
=====================

``model/kindemod.va`` is a Verilog-A model of the whole channel with the IP's pins,
compiled by OpenVAF (``make model``). It is written in the channel's equations:

.. list-table::
   :header-rows: 1

   * - block
     - model
   * - decoders
     - RANGE, RNG1, RNG0 and PH4..PH0 read as logic levels at half the supply, decoded as the channel does
   * - amplifier
     - input resistors ``rin`` into the summing nodes, each with the input pair's gate capacitance ``cin``, feedback ``rf_hi``, ``rf_lo`` or ``rf_x`` by range, and an open loop of gain ``a0_*`` with one pole at ``gbw_*`` over A0, its outputs held at ``vocm``
   * - X path
     - one pole of time constant ``tx_*`` by range: the Kelvin outputs' lag behind the driven tap and the core's X path behind its Y path
   * - trim
     - the carrier through ``rt`` into ``ct0`` plus the code times ``ctu``
   * - attenuators, level shifters, Gilbert cell
     - the multiplier of equation (9) of Qin and Geiger, ``km`` Vx Vy with a cubic term ``k3`` Vx^3 Vy and an offset ``voff``, its gain scaled by 1 + ``kvdd`` (VDD - ``vfit``)
   * - filter
     - gain ``glpf`` and one pole ``tau``, OUT clipped to ``out_min`` and ``out_max`` and driven through ``rout``
   * - REF, supply
     - a divider at ``ref_ratio`` of the supply behind ``rref``, 10 pF, and a fixed supply current ``idd``


It uses continuous-time constructs only and leaves the servo out, whose loop
turns the 50 kHz phase by under 0.2 deg. The model bench (``benches/model.tcl``, a
command bench of the channel's configuration) fits every parameter at the corner
from block simulations that include the corner's header and cells:

.. list-table::
   :header-rows: 1

   * - deck
     - what it gives
   * - ``benches/stab.sp``
     - the phase margin of every loop, checked before the long runs
   * - ``benches/model/amp.sp``
     - in each range A0 and the complex open-loop gain at 50 kHz, read in the loop as (DP - DN)/(SN - SP), the input and feedback resistances from the input current at 50 kHz, the Kelvin outputs' lag, and the output common mode, the input pair's gate capacitance and the supply current
   * - ``benches/model/core.sp``
     - cycle means of the core's output with the full carrier at seven X amplitudes from -110% to +110% of a 0.2 V FS, each run 40 us and read over the carrier cycle after its first, fitted by 1, x and x^3, and at +-75% in quadrature for the core's lag; again at 3.0 and 3.6 V for ``kvdd``
   * - ``benches/model/filter.sp``
     - gain from the core's outputs, the pole, the output range and the REF divider
   * - ``benches/phtrim.sp``
     - the trim's angle at every code, fitted by atan(w r (c0 + code cu))
   * - ``benches/model/channel.sp``
     - the demodulated gain from -75% FS (held to 0.5 ms) to +75% FS (to 1 ms) in every range, in range hi at 3.0 and 3.6 V, and range hi's reading of a quadrature imbalance, each on the transistors (extracted core) and on the model; each level is extrapolated to the filter's pole from three five-cycle means at the end of its hold
   * - ``benches/model/balance.sp``
     - the model alone with the bridge exactly balanced from the start


The fitting code is the Tcl package ``lib/kdfit``, and the commands' shared deck
handling is ``benches/command.tcl``. The in-phase cycle means carry the core's lag
as cos(phi), so ``km`` is the fitted gain over cos(phi). The model runs at a
0.02 us step, because ngspice integrates its states at the largest allowed step
and the filter's mean reads about (w h)^2/4 low (1.6% at 0.4 us).

.. list-table::
   :header-rows: 1

   * - corner
     - gain hi, transistors
     - error hi
     - gain lo
     - error lo
     - gain x
     - error x
     - 3.0 / 3.6 V
     - phase hi, transistors
     - model
     - kvdd
   * - tt
     - 144.81
     - -0.38%
     - 36.29
     - -0.36%
     - 578.93
     - -0.42%
     - +0.10% / -0.09%
     - 4.76 deg
     - 4.96 deg
     - 19.9%/V
   * - ss_cold
     - 189.43
     - -0.39%
     - 47.50
     - -0.37%
     - 757.51
     - -0.48%
     - -0.39% / -0.57%
     - 4.98 deg
     - 5.20 deg
     - 24.4%/V
   * - ss_hot
     - 89.11
     - -0.49%
     - 22.37
     - -0.46%
     - 356.10
     - -0.56%
     - -0.49% / -0.62%
     - 5.97 deg
     - 6.27 deg
     - 22.7%/V
   * - ff_hot
     - 96.47
     - -0.37%
     - 24.17
     - -0.36%
     - 385.60
     - -0.37%
     - -0.25% / -0.37%
     - 4.70 deg
     - 4.87 deg
     - 18.3%/V


Gains are volts of reading per unit of bridge imbalance (OUT - REF over
(BP - BN)/(EP - EN)), from the model bench in ``make signoff`` on commit 90d7929.
The errors are the model's against the transistors. ``make model-params`` leaves
each corner's card in ``build/model/CORNER.spice``. With every Miller capacitor
returned to VSS (the planted fault) the fitted GBW of range lo is 1049 MHz at tt
and the bench stops after the amplifier's fit, because the differential loops
have no margin.

Records on the model
--------------------

The records too long for CI run on the model with the cards of
``make model-params``, and each writes a small table under ``doc/records/`` that
names its run. ``make records`` runs all three (about 50 minutes on this machine,
most of it one noise transient).

.. list-table::
   :header-rows: 1

   * - target
     - record
   * - ``make records-linearity``
     - the reading at 45 points from -110% to +110% FS, every range, every corner, with residuals from the line over +-75% FS (``doc/records/linearity.txt``, ``doc/model_residual.png``)
   * - ``make records-noise``
     - the noise of the DC reading, with the front end's ``.noise`` density at 50 kHz and the filter's at 1 to 10 Hz injected as seeded ``trrandom`` sources, a 3.28 s transient at tt and its spectrum (``doc/records/noise.txt``, ``doc/model_noise.png``)
   * - ``make records-spectrum``
     - the reading's spectrum at +75% FS in range hi, every corner (``doc/records/spectrum.txt``, ``doc/model_ripple.png``)


The committed records were made by ``make records`` and ``make records-spectrum``
on commit 168f1bc, whose uncommitted changes were documents only, with the cards
of ``make model-params`` on the same commit. The model's largest residual over
+-75% FS is 0.151% of FS (ss_cold, every range alike) and 0.93% at +-110% FS,
and its secant gains agree with the model bench's within 0.05% in every range.
The DC reading's white floor is 34.1 nV/rtHz at the input at tt in the
transient, against 36.1 nV/rtHz from the parts and 14.6 nV/rtHz for the
specification's 50 kHz estimate. The difference is the front end's noise folding
in from both sidebands of the carrier and the filter's own noise, whose flicker
part sets most of the 0.15 uV rms over 0.1 to 10 Hz. The ripple at 100 kHz is
0.5% to 1.5% of the DC reading. The noise transient took 2608 s of CPU.
