Design failures
===============

Each entry is a failure met while the channel was built, closed over corners
and drawn, with its cause and the fix that went in. The figures quoted were
read from block benches or from ``signoff sim`` runs of the channel benches at
the corner named.

Amplifier (fdamp, pganet)
-------------------------

CMFB loop out of reach of the stability probe
   With fdamp's ports limited to supplies, inputs, outputs, NB and PB, a
   common-mode probe at OUTP and OUTN leaves the CMFB loop (feedback factor near
   1) closed and sees only the weak outer path through the feedback string, which
   looks stable whatever the CMFB loop does. fdamp therefore has two more ports,
   CMS (the tap of the resistive sense) and CMI (the error amplifier's input),
   joined in pga. The stability bench breaks the loop between them.

GBW short at tt
   A small input pair with 4 pF Miller capacitors gave 29 MHz at tt, too little
   margin for the 25 MHz needed at the worst corner. The pair was enlarged and
   the Miller capacitors cut to 3.3 pF (43 MHz at ss_hot).

A0 of 77 dB at ff_hot in range lo
   The NMOS cascode was in triode, its 1.31 V gate fighting a 0.66 V first-stage
   node. A 120 um cascode biased from a 2u/3u diode holds the loads about 0.35 V
   above VSS, and A0 is 88.5 dB or more at every corner.

Amplifier noise of 17 nV/rtHz at 125 C
   Most of it was 1/f noise of the L = 2 um loads copied from NB. The loads are
   now 8 um long on a local diode, the CMFB share is 4 um long and the pair is
   800 um wide on a 200 uA tail: 8.8 nV/rtHz referred to the amplifier input at
   ss_hot.

CM margin of 59 deg
   A 20 uA CMFB share at L = 4 um left a slow pole at the error amplifier's diode.
   A 1:1 mirror into the loads restored 72 deg or more.

Output common mode 26 mV low
   The fixed loads took 89 of 90 uA, which unbalanced the error pair. The load
   width was trimmed to 145.6 um, leaving about 5 mV.

Range-lo margin of 67 deg at ss_cold
   The gate capacitance of the 800 um pair made a pole at the summing node.
   3.3 pF of Miller capacitance instead of 2.5 pF restored 74 deg.

CM return ratio starting near -180 deg
   With the CMFB loop cut at CMS and CMI, the outer common-mode path through the
   feedback string is regenerative, so the return ratio starts near -180 deg. The
   phase is followed continuously from the lowest frequency, and a margin outside
   -180 to 180 deg fails the bench.

Range x, A0 of 88.4 dB at ff_hot
   Range x's ratio needs A0 of 90 dB (161/A0 is 0.5% there). The two-range
   amplifier gave 88.4 dB at ff_hot in range lo, where D1 leaves about 0.12 V
   between the loads' and the cascodes' saturation voltages. The cascodes went
   from 120u to 360u and the output stage from 350 to 400 uA a side. A0 is now
   91.2 dB or more (``stab.a0_db``, ff_hot, range lo).

Range x, GBW of 45 MHz at ss_hot
   With the hi and lo compensation, range x loses (161 f/GBW)^2, 3.2% at
   ss_hot. RX switches 2.4 pF of the 3.3 pF Miller capacitance out, and its
   free plate is shorted to the output so it holds no charge. The gain-frequency
   product at 50 kHz is 151 MHz at ss_hot and the loop crosses near 1 MHz with
   77 deg or more (``stab.gbw_x_50k_mhz``, ``stab.pm_x_deg``).

CM margin of 54.6 deg in range x
   The smaller Miller capacitance moved the common-mode crossing to 6.6 MHz. A
   10 kohm rhigh in each source of the CMFB error pair cuts its gm to a third,
   and pm_cm is 61.7 deg or more in every range.

Kelvin outputs behind the unused string
   Taken through the unused units alone (up to 225 kohm in range lo), AOP lags
   by a pole near 330 kHz against the core's input and route, 2% of in-phase
   gain at 50 kHz. In ranges hi and lo a small transmission gate also ties AOP
   to the driven tap. It carries only the load's charging current, so the
   unused units set no gain. Reading AOP through sense gates alone, with the top
   of the string left open, made 4 of 20 mismatch seeds fail their operating
   point at tt.

Operating points failing with the sixteen-unit string
   The pgaac bench's operating point failed on 1 or 2 of 20 mismatch seeds at
   tt, ss_cold and ff_hot, and the stability bench's second operating point
   failed at ss_cold once the servo was in. The r3_cmc resistors' inner nodes
   leave the matrix singular until gmin stepping, which then failed. pgaac sets
   nodes on the string and outputs, and every simulation now runs with a
   1 Tohm shunt on every node (``rshunt=1e12`` in the configuration), 1 pA at
   1 V.

DC servo sensing through resistors
   A first servo sensed AOP and AON through 2 x 10 Mohm of rhigh. In range lo
   the Kelvin taps sit behind 45 kohm of unused string, so the sense resistors
   took 0.42% of range lo's gain at 50 kHz. The servo now senses through PMOS
   source followers, each in its own well, and the worst change of the 50 kHz
   gain is 0.05% and 0.14 deg.

DC servo turning the 50 kHz phase
   An integrator alone turns the amplifier's 50 kHz phase by its crossing over
   50 kHz, 0.43 deg at ff_hot where the loop crosses at 373 Hz. 8 pF across the
   midpoints of the sense resistors puts a second pole near 2 kHz, and the
   servo's loop keeps 83.6 deg (``stab.pm_servo_deg``).

Bias and low-pass filter (bias, lpfamp, lpfnet)
-----------------------------------------------

Start-up branch drawing 3.8 uA
   One 0.4u/10u PMOS pull-up drew 3.8 uA at tt and 6.1 uA at ff_cold. Ten in
   series draw 0.62 uA at worst.

Bias current of 17.6 uA
   The first rppd was 77 um long, and the current goes as 1/R squared. At 108 um
   the branch carries 10.2 uA at tt.

Filter gain of 16.54, drifting over corners
   The filter amplifier's DC gain collapsed when hot, and unequal resistor pieces
   hid it. With the amplifier mended (the next two entries) and the pieces
   recalibrated, the gain is 15.96 at every corner.

Systematic offset of -40 mV at OUT at ff_hot
   A wide output device put the first-stage output 0.37 V below the mirror side.
   Narrowing it (16u/1u) fixed tt, and the entry below fixed the hot corners.

Filter amplifier pair in triode when hot
   With its wells on the tail, the pair's source sat only 0.1 V above the 1.2 V
   mirror at 0.6 V of common mode, so the loop gain fell to 17 dB at ff_hot. The
   wells now go to VDD, and body effect lifts the tail by about 0.2 V.

Filter amplifier GBW of 2.1 MHz hot
   An 11 pF Miller capacitor was too large. 5.0 pF with 13 kohm of rppd gives
   2.7 MHz or more with 62 deg or more.

Filter amplifier offset of 0.45 to 0.51 mV sigma
   12 seeds with resistor mismatch exceeded the 0.4 mV aim. A 200u/10u pair and
   2 um wide input resistors bring the amplifier alone to 0.37 mV (20 seeds).

Filter amplifier's Miller capacitor over the largest MIM
   The 25 pF was one cap_cmim of 129 um by 129 um (16,641 um2), but the kit's
   rules allow at most 5625 um2 for one MIM device (MIM.g in the kit's full
   KLayout deck). The capacitor is now four units of 57.9 um by 71.8 um in
   parallel, 24.98 pF in the kit's model as before. We first took the sign-off
   DRC run to leave MIM.g out and measured it ourselves, but signoff's drc runs
   the kit's extra rules beside the main deck, and they apply MIM.g (design
   review, G7). The own MIM.g and LU.b checks repeated signoff's and are gone.

Core (atten, lshift, gilbert)
-----------------------------

Attenuator gains low under PSP
   The square-law W ratios gave m = 0.371 and 0.114. The ratios were raised to
   2.05 (X) and 0.45 (Y) for 0.4 and 0.14.

Carrier steering at ss_cold
   With the tail pair at W/L 90, Vy/(2 Vovt) reached 0.48 at ss_cold. At W/L 60
   it is 0.29.

Demodulated output 20% low
   The 4.2% relation of the plan holds for peak values, and the cycle mean of an
   in-phase product is half of it, so the output at FS was 37 mV. The quad is now
   W/L 60 (300u/5u, 1500 um2 a device) for 45.6 mV.

X-to-Y gap partly on the X follower's overdrive
   No NMOS follower drop was found that rests on threshold alone, so X moves from
   0.81 V (ss_hot) to 1.44 V (ff_cold). The tail device keeps at least 0.27 V of
   margin over Vdsat at every corner, and the gap stays open, but it is not the
   overdrive-free gap that was planned.

Level-shifter gain of 0.81 to 0.84
   Body effect of the NMOS followers, whose bodies sit on VSS, lowers the gain
   from the planned 0.87. It is left as it is, and the quad size absorbs it.

GN load behind more metal than GP
   The first drawing joined the load segments ABAB on two Metal3 tracks, with
   GN's links on the outer track, its terminal track 13 um longer and its string
   returning to the thin substrate ring 10.5 um further on. With wire
   resistance extracted, the core alone at balance (its bench fixture held at
   the DC levels, tt) gave -115 uV from GP to GN, about -0.25% of FS, which the
   capacitance-only extraction could not show. The loads are now ABBA ABBA BAAB
   BAAB, and GN's string is GP's turned half round about the array's centre,
   with its links, tracks and ends, so both strings see the same metal. Both
   return to VSS at one star in the middle of the array, and GP and GN are
   labelled at the strings' terminals, where the filter senses them. The same
   operating point now gives +0.9 uV, and the core_balance row holds it within
   23 uV at every corner.

Channel
-------

Offset over 10% of FS at the hot corners
   The first channel met the offset limit at tt (3 sigma from -6.9 to 4.7% of
   FS over 20 seeds) but not hot: -11.5% at ss_hot and -11.8% at ff_hot. The
   demodulated gain follows mobility and falls by about 40% hot, while the DC
   offsets of the quad pairs, the loads and the filter amplifier do not. The quad
   devices went from 1500 to 6000 um2 (600u/10u), the rppd loads from 1055 to
   4220 um2 and the filter amplifier's pair from 2000 to 4000 um2, with its Miller
   capacitor raised from 5 to 7 pF to keep the filter loop's margin (54 deg at
   ff_hot with 5 pF, 69 deg with 7 pF). The hot corners then read -6.6% (ss_hot)
   and -6.7% (ff_hot), from ``signoff sim signoff/kindemod.toml offset``.

Noise read at the output
------------------------

Noise of 29.3 nV/rtHz at ss_hot
   Read at OUT - REF instead of at the core's output, the channel missed the
   25 nV/rtHz row at ss_hot. Per-device noise parts at ss_hot showed 18.7 nV/rtHz
   from the filter's 1 Mohm input arms and 14.9 nV/rtHz from its amplifier,
   against 16.9 nV/rtHz for everything ahead of the filter. At 50 kHz the filter
   passes the signal at about 0.2 while its amplifier's noise sees a gain above 1,
   and the 4000 um2 input pair's gate capacitance against 15 pF of filter
   capacitance raised that gain further. The arms went to 250 kohm with 52 pF
   capacitors, so the arms' share halved and the gate capacitance matters less.
   The amplifier's pair now runs at 60 uA a side in weak inversion (2000u/2u, the
   same 4000 um2) with longer, stronger-driven mirror loads, and its output stage
   at 240 uA. The channel reads 19.4 nV/rtHz at ss_hot, the filter's share about
   11 of it.

Filter loop margin of 51.5 deg at ff_hot
   The quieter amplifier has about seven times the first-stage gm. With 25 pF of
   Miller capacitance and a 1.5 kohm nulling resistor the filter loop crossed at
   4.2 MHz with 51.5 deg. A 4 kohm resistor moves the zero into the left half
   plane near the crossing, and the margin is 80 deg or more at every corner.

RANGE switch settling in 2.10 ms at ss_cold
   Going from range hi to range lo at +75% of the high range's FS, the reading
   must settle to 1% of a value four times smaller, which takes 5.7 time
   constants. With tau at 0.367 ms at ss_cold (rhigh and cap_cmim both high and
   rhigh cold) that was 2.10 ms. The filter capacitors went from 60 to 52 pF, for
   tau of 0.2 ms at tt and 0.32 ms at ss_cold, and the switch settles in 1.82 ms.

Bench bridge at 0.91 V of excitation
   The 1.0 V sources dropped 9% across their 50 ohm into the 0.98 kohm bridge,
   so full scale was read at 91% of the specified swing. A fixed raise of
   1080/980 was tried first, but the rhigh arms run from 0.59 kohm (ff_hot) to
   1.43 kohm (ss_cold), so the bridge would have seen 0.95 to 1.03 V. Each
   source is now raised by (Rb + 100 ohm)/Rb, with Rb read from a spare arm at
   0.5 mA in the same deck, and the carrier pins are fed from the bridge
   terminals. Bridge and carrier see 1.000 V peak at every corner, and the demod
   bench prints it for the excitation row.

Excitation parked at its peak by a parameter expression
   The first behavioural excitation source wrote ``{held} + {1-held} * sin(...)``.
   ngspice expands ``{1-held}`` without parentheses, so the line read
   ``0 + 1 - 0 * sin(...)`` and the bridge sat at DC. Every expanded parameter
   in a B-source expression now has its own parentheses.

Range ratio sigma of 0.44% from 42 um2 feedback units
   20 seeds at tt gave a ratio sigma of 0.0174 with 2 um by 21 um units. The
   units are 4 um by 43 um (172 um2) and the sigma is 0.0085, 3 sigma of 0.64%.

Carrier-phase trim
------------------

Signal 6 deg behind the carrier
   A quadrature imbalance read 0.10 of an in-phase one at every corner. The lag
   bench (``signoff sim doc/plots/dsplots.toml lag``) splits it stage by stage
   at 50 kHz. At tt in range hi the X level shifter lags 4.80 deg, because its
   3u/2u follower at 40 uA drives the quad's gates (2 x 6000 um2). The
   amplifier with the bridge's source resistance lags 2.07 deg net (3.07 in the
   loop, 1.00 of lead at the pins), and the X attenuator leads 0.09 deg. On the
   carrier side the tail pair into the quad's common-source node lags 1.01 deg
   and the Y attenuator leads 0.21 deg. The net lag is 4.83 deg with the trim at
   code 0 (which adds 1.10 deg), and 5.98 deg at ss_hot. The trim delays the
   carrier to match, and the follower is left as it is, because the X-to-Y gap
   rests partly on its overdrive.

Trim R C over the corners
   The plan gave rppd and cap_cmim a spread of 0.82 to 1.20 of typical. The
   trim's own bench reads 0.825 (ff_hot) to 1.230 (ss_hot), so the largest step
   is at ss_hot, not ss_cold. With 31 binary units the span at ff_hot and the
   step at ss_hot leave a window of about 0.9% for the unit, and 362 fF sits in
   its middle: 0.797 deg against 0.8 at ss_hot, 16.04 deg against 16 at
   ff_hot (``signoff sim signoff/kindemod.toml phtrim``).

Trim span short at four crossings
   ``make crossings`` on commit f2c322a read the span at 15.65 deg (ff, 3.6 V,
   -40 C), 15.66 (ss, 3.0 V, -40 C, res and cap bcs), 15.79 (tt, res and cap
   bcs) and 15.997 (ff, 3.0 V, 125 C) against 16, while the largest step reached
   0.799 deg at ss, 3.6 V, 125 C. Cold rppd and low passives take R C to about
   0.80 of typical, so it spans 0.80 to 1.23. The angle of one RC is
   atan(w R C), whose steps shrink by cos^2 of the angle, so with 31 equal
   units the span at the low end can't exceed about 31 x 0.97 / 1.54 = 19.5
   times the largest step at the high end, short of the 20 that 16 deg and
   0.8 deg need. A two-section RC ladder, whose second-order term offsets the
   compression, would widen the window. It is not built, and the miss is
   listed in ``signoff/pending``. The locked corners hold.

Trim steps at the bank boundaries
   With pass gates of one size for every bank, the step at each bank boundary
   came out 0.025 deg off. Every switch now grows with its bank in 0.5 um
   fingers, so each unit sees the same resistance and junction load, and the
   fitted lag matches the bench within 0.009 deg.

Testbenches
-----------

Core transfer bench with a DC X input
   A DC level at X averages to zero against the carrier, so the bench drives X
   with a sine in phase with the carrier and steps its amplitude.

ngspice control-language traps
   ``compose`` read ``-0.75 -0.375`` as one sum, ``ln`` cannot be a parameter name
   (it is the log function), vectors made after ``reset`` vanish with their plot,
   and a word such as ``name_$range.dat`` is read as the variable ``range.dat``.
   The measurements moved to Tcl post scripts, and ``wrdata`` files carry no
   extension.

Core operating point after extraction
   The extracted core has its devices split into fingers and renumbered (X0 to
   X353), so the core bench's probes of device currents, gm and Vdsat by
   schematic name have nothing to read there. The bench now holds a replica of
   each device it reads (tail pair, quad, Y triode devices) at its original's
   terminal voltages, taken from the core's nets, and reads the replica. On the
   schematic both ways agree to four digits.

Start-up fault read as a crash
   With the start-up pull-up planted as one device, the start-up branch never
   falls under 1 uA, and the post script stopped with an error instead of giving
   a figure, so the row was reported as not measured rather than missed. A run
   that ends outside the band now reports its whole length after the ramp with
   ``settled_fast`` or ``settled_slow`` at 0, which fails the startup row as a
   measurement.

Start-up bench after the bias was drawn
   The bench read the bias current and the start-up branch from XM1, XMS2A and
   XMS1 by name, which the extraction renumbers. It now reads replicas of XM1,
   XMS3 and XMS1 driven through unity buffers at the bias's own NB, PB and ST
   (``benches/biasreplica.spice``). Once ST is low, XMS3 carries the whole
   pull-up current. On the schematic both ways gave 4.494 us at tt. With the
   extracted bias the fast ramp then stopped at ss_cold on a step too small
   (0.6 us into the ramp, at a largest step of 20 ns). Small changes to the
   extracted junction areas of the shorted dummies cleared it, so the failure
   was numerical. The largest step is now 10 ns on the fast ramp and 110 ns on
   the slow one, and the startup row reads 4.31 to 6.27 us over the locked
   corners.

Sign-off held every transient for the slowest settling
   ``make test`` on commit 389b361 took 20,220 s of CPU on one 8-core machine,
   and its longest run, demod at ss_cold, 938 s. The benches held each level
   until the filter's pole (0.32 ms at ss_cold) had settled far below the
   reading's resolution: 2.6 ms a demod step, 3.2 ms for the offset, 5.8 ms for
   the model's channel runs, and 100 us a step of the core on its rc
   extraction, where the cycle mean settles in 2 us. Each reading is now taken
   from its approach. Three back-to-back means of five whole carrier cycles end
   the hold, and one pole, pooled over the run's steps, extrapolates them to the
   settled value (``kdmeas::approach``, ``pole_ratio`` and ``pole_final``),
   which refuses a run whose approaches are not a settling pole. Balanced runs
   start from the operating point, which is already flat, and the core's runs
   average one cycle after 2 us. The time step is the same, because a larger
   one loses the nonlinearity. The CPU and figures before and after are in
   the table at the end of these notes.

Power-up is not a single pole
   A pooled single-pole fit of the power-up run failed at ff_hot (ratio
   -0.03) and read 0.07% off at ss_cold, because the servo's integrator adds a
   slower part of its own. The final value is the mean of the ten cycles before
   3 ms, which is within 0.006% of the 10 ms run's.

Settling fit at the end of the run
   Fitted at the end of a 2.1 ms settle run, the pole ratio came out 1.38 at
   tt, because the reading had already settled into the carrier ripple. The
   fit is now read 1 ms after the step and pooled over the three ranges, which
   share the filter's pole.

ngspice's meas avg on short windows
   Over a 40 us window of the core's output, ``meas avg`` gave 0.034087 where
   every trapezoid or rectangle integral of the same ``wrdata`` table gave
   0.0340026. The short windows are now read from the tables in Tcl. This alone
   moved the trim's range-x rejection at ff_hot from 62.13 to 60.22 dB on the
   same run, where 0.05 deg of phase residual is 60 dB.

Model
-----

Model gain 1.4% low against the transistors
   The first comparison at tt read -1.37% (range hi) and -1.48% (range lo),
   although the model's amplifier matched the transistors' closed loop to four
   digits in AC and its core gain matched the transistor core's cycle mean. The
   model's filter state averaged 1.8% below the mean of its own input. ngspice
   integrates the model's internal states at the largest step it is allowed, and
   the filter's mean then carries an error of about (w h)^2/4 of the 100 kHz
   product (1.6% at 0.4 us, 0.15% at 0.1 us, 0.014% at 0.02 us, each read from
   the same run with only the step changed). A plain RC driven by a B-source
   showed no such error. The model runs at a 0.02 us step in the comparison, and
   the error is 0.19% to 0.34% over the four corners.

Comparison that never ends on an oscillating amplifier
   With the Miller capacitors returned to VSS (the planted fault), the transistor
   channel's transient ran for more than four minutes of CPU at tt without
   finishing 5.8 ms, where a sound channel takes 25 s. An oscillating loop forces
   tiny steps for as long as it runs. The model bench now reads the phase margin
   of every loop from the stability deck first and skips the long comparison
   when a loop has none or none can be read, so gain_err_pct is not printed and
   the model_gain row fails as not measured. The fitted GBW (1042 MHz in range lo
   with the fault) is printed before that point, and the model_gbw row catches
   the fault in 45 s.

Stability post stopping on the Miller fault
   With the same fault at tt, the differential loops read -1.6 deg (range hi)
   and -5.1 deg (range lo), but the stability bench's post script stops before
   it prints them, because the common-mode loop's phase at the unity crossing
   gives a margin of 354 deg (range hi) and 375 deg (range lo), outside the -180
   to 180 deg that the phase-margin measurement accepts. The stability rows are
   then reported as not measured, which fails CI, but the fault can't be
   registered against them, because signoff counts a crash as no catch. The
   measurement is left strict on purpose. Folding such a margin into -180 to 180
   deg could turn a phase that has wrapped more than once into a margin that
   passes.

Model stalling at exact balance
   With the bench bridge exactly balanced from t = 0, ngspice's step on the
   model collapsed to 0.2 ns (0.5 ms took 5 min of CPU where 1e-6 of FS took
   0.8 s). It needed the model's fast amplifier pole (5 MHz of GBW ran at
   29,000 steps, 56 MHz at 500,000 for 0.05 ms), the four rhigh arms of the
   bench bridge (one ideal arm cleared it) and an imbalance under about 1e-14,
   and a looser charge tolerance (chgtol 1e-12) cleared most of it. The model's
   summing nodes now carry the input pair's gate capacitance (``cin``), which
   they lacked, and that cut the steps tenfold. The 1 Tohm node shunt that the
   channel's operating points need (``rshunt=1e12``) cleared the rest: the model
   bench runs 0.5 ms at exact balance in 25,016 steps of 0.02 us at every
   corner, with or without ``cin`` (``model.balance_steps``).

Model gain constant over supply
   The transistors' gain rises about 20% per volt (E2 of the review), which
   the core bench shows as the multiplier's km at 3.0 and 3.6 V. The model's
   multiplier carries it as ``kvdd`` about the fitting supply, and the bench
   compares model and transistors at both ends of the supply range.

Servo upsetting the amplifier's fit
   The model bench read Rin and Rf from the input current at 10 Hz. With the
   servo in, its return carries part of that current there, and Rf read 565 ohm
   in range hi. They are now read at 50 kHz, where the servo carries none.

Sign-off CPU before and after
-----------------------------

The first table gives each bench's ngspice CPU in seconds, summed over its
corners, seeds and fault reruns, from the same four runs as the README's
sign-off time: ``make test`` on fresh clones of commit 389b361 (first, and
alone) and ``.ci/run`` and ``make test`` on fresh clones of commit dda05f3, on
one machine of 8 cores. Each ngspice process's CPU was read every 5 s, so runs
under 5 s are missing and each run can read up to 5 s low.

.. list-table::
   :header-rows: 1

   * - bench
     - before, first
     - before, alone
     - after, .ci/run
     - after, make test
     - after over before
   * - demod
     - 3,390
     - 3,776
     - 700
     - 733
     - 20%
   * - model
     - 2,874
     - 3,163
     - 1,034
     - 1,108
     - 35%
   * - offsethi
     - 2,543
     - 3,302
     - 843
     - 921
     - 30%
   * - offset
     - 1,756
     - 2,214
     - 752
     - 792
     - 39%
   * - coretran
     - 1,890
     - 2,415
     - 574
     - 634
     - 28%
   * - range
     - 1,390
     - 1,331
     - 679
     - 848
     - 56%
   * - settle
     - 969
     - 931
     - 468
     - 474
     - 50%
   * - startup
     - 688
     - 768
     - 636
     - 670
     - 90%
   * - trim
     - 1,060
     - 925
     - 337
     - 482
     - 41%
   * - ratiox
     - 783
     - 765
     - 209
     - 293
     - 32%
   * - powerup
     - 645
     - 573
     - 172
     - 230
     - 33%
   * - the rest (biasstart, corebal, coreop, lpfac, lpfamp, noise, pgaac, phtrim, stab, supply)
     - 1,085
     - 1,180
     - 1,085
     - 1,040
     - 94%
   * - every ngspice run
     - 19,073
     - 21,343
     - 7,489
     - 8,225
     - 39%

The second table gives each changed bench's figures at ss_cold from the first
run of 389b361 and the ``.ci/run`` of dda05f3 (signoff's ``values.csv`` of
each). Each moved by less than a tenth of its row's margin there. For the
seeded rows the side nearer its limit is given (mean - 3 sigma of 20 seeds),
and the offset bench runs at tt alone.

.. list-table::
   :header-rows: 1

   * - bench
     - row
     - limit
     - before
     - after
     - change
     - a tenth of the margin
   * - demod
     - nl_hi
     - at most 1
     - 0.1313
     - 0.1314
     - +0.0001
     - 0.0869
   * - demod
     - nl_lo
     - at most 1
     - 0.1313
     - 0.1315
     - +0.0002
     - 0.0869
   * - demod
     - nl_x
     - at most 1
     - 0.1312
     - 0.1313
     - +0.0001
     - 0.0869
   * - demod
     - ratio
     - 3.92 to 4.08
     - 3.98827
     - 3.9883
     - +3e-05
     - 0.00683
   * - demod
     - ratio_x
     - 3.92 to 4.08
     - 3.99888
     - 3.99888
     - 0
     - 0.00789
   * - demod
     - function_all
     - 0.5 to 2
     - 1.41896
     - 1.41897
     - +1e-05
     - 0.0581
   * - demod
     - edge
     - at most 5
     - 0.804
     - 0.803
     - -0.001
     - 0.42
   * - demod
     - excitation
     - 0.998 to 1.002
     - 1.00048
     - 1.00048
     - 0
     - 0.000152
   * - settle
     - settle_hi
     - at most 2
     - 1.4724
     - 1.4725
     - +0.0001
     - 0.0528
   * - settle
     - settle_lo
     - at most 2
     - 1.4723
     - 1.4725
     - +0.0002
     - 0.0528
   * - settle
     - settle_x
     - at most 2
     - 1.4724
     - 1.4725
     - +0.0001
     - 0.0528
   * - range
     - range_change
     - at most 2
     - 1.8257
     - 1.8256
     - -0.0001
     - 0.0174
   * - powerup
     - powerup_x
     - at most 2
     - 1.5378
     - 1.5361
     - -0.0017
     - 0.0462
   * - startup
     - startup
     - at most 20
     - 5.09
     - 5.09
     - 0
     - 1.49
   * - offsethi
     - offset_corners
     - -10 to 10
     - -2.5085
     - -2.5002
     - +0.0083
     - 0.749
   * - ratiox
     - ratio_x_mismatch
     - 3.92 to 4.08
     - 3.98629
     - 3.98637
     - +8e-05
     - 0.0066
   * - offset
     - offset (tt)
     - -10 to 10
     - -3.5409
     - -3.5396
     - +0.0013
     - 0.646
   * - offset
     - offset_x (tt)
     - -10 to 10
     - -3.5420
     - -3.5405
     - +0.0015
     - 0.646
   * - model
     - model_gain
     - -2 to 2
     - -0.4688
     - -0.476
     - -0.0072
     - 0.153
   * - model
     - model_vdd
     - -2 to 2
     - -0.5615
     - -0.5686
     - -0.0071
     - 0.144
   * - model
     - model_phase
     - -1 to 1
     - 0.225
     - 0.21
     - -0.015
     - 0.0775
   * - model
     - model_gbw
     - 25 to 130
     - 49.12
     - 49.12
     - 0
     - 2.41
   * - model
     - model_balance
     - at most 500000
     - 25016
     - 25016
     - 0
     - 4.75e+04
   * - trim
     - rejection_hi
     - at least 40
     - 45.75
     - 46.12
     - +0.37
     - 0.575
   * - trim
     - rejection_lo
     - at least 40
     - 52.74
     - 53.31
     - +0.57
     - 1.27
   * - trim
     - rejection_x
     - at least 40
     - 47.75
     - 48.06
     - +0.31
     - 0.775
   * - coretran
     - core_nl
     - at most 0.65
     - 0.1164
     - 0.1164
     - 0
     - 0.0534

At the other corners, the trim's range-x rejection at ff_hot moved from 62.13
to 59.36 dB, more than a tenth of its margin there. About 1.9 dB of that is
``meas avg`` against the table's cycle means (see above), and the rest is the
old run's quadrature level still drifting after the in-phase steps. The best
trim codes are the same at every corner.
