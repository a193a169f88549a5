Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan and working concrete cases through it. A second reading of the plan found
four more cases (R1 to R4), each of which was then simulated on the channel as
built. A review of the first channel (C1 to C5) read its netlists, benches and a
full sign-off run. The repairs of C1 to C4 changed the filter, its amplifier and
the bench, and a fresh reviewer then read only the specification and the changed
plan (N1 to N3). That review came after the change had been simulated, not
before it. The signed-off channel was then read as a user would (E1 to E9), the
plan of the later work was reviewed before it was built (L1 to L5), and a fresh
reviewer read only the specification and that plan with the changes made while
building it (L6 to L8). L6 to L8 came after those changes had been simulated.
The channel with range x, the trim and the drawn bias and filter was read and
run at commit 389b361 (G1 to G7), and the plan's section on work beyond the
specification was read by a reviewer with no part in it (the second table's R1
to R5, which are not the first table's R1 to R4).

The table gives the failing case, its severity, what was done and the row,
bench figure or test that covers it. Rows are those of the signoff
configuration of the channel, judged at tt, ss_cold, ss_hot and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The noise bench drove ``.noise`` from the excitation-scaling imbalance
       source, which has no AC part when the excitation is held at DC, so the
       noise row could not run.
     - high
     - An independent AC source in series with one bridge output is the noise
       input (``vnz`` in the noise bench); the imbalance stays at zero there.
     - noise row at every corner
   * - DR2
     - At ss_cold the tail pair fully steers near the carrier peak, so one quad
       pair starves at every peak (0.6 to 0.8% NL).
     - high
     - Y attenuation of 0.14 (0.12 V peak at the tail pair), tail pair at W/L 60.
       Vy/(2 Vovt) is 0.29 at ss_cold and 0.23 at tt.
     - steer and steer_typ rows (``coreop.vy_over_2vovt``),
       ``coreop.tail_split_peak`` printed at every corner, nl_hi and nl_lo at
       ss_cold. The model bench takes the multiplier's gain from a core
       transient with the full carrier, and model_gain holds at ss_cold (0.24%,
       ``make model-params`` on commit 630284e).
   * - DR3
     - The ratio budget left out the amplifier's DC gain. At 65 dB the ratio
       falls to 3.907.
     - high
     - A0 of 88 dB or more at every corner with the feedback string as load.
     - ratio row at every corner, ``stab.a0_db`` printed at every corner
   * - DR4
     - At ss_cold the conducting tail device has no saturation margin at the
       carrier peak, and the quad's body effect costs 0.24 V.
     - high
     - Each quad pair and the tail pair sit in their own n-well on their common
       source. The X-to-Y gap still rests partly on the X follower's overdrive
       (see the failure notes), and the tail keeps 2.1 Vovt of Vsd or more.
     - tail_headroom row (``coreop.tail_vsd_over_vovt``), nl rows at ss_cold and
       ss_hot
   * - DR5
     - One quad pair's offset was budgeted, where the output follows the
       pair-to-pair difference of four devices (mean plus 3 sigma about 9.2%).
     - medium
     - Quad devices of 6000 um2, rppd loads of 4220 um2, filter amplifier pair of
       4000 um2.
     - offset row (20 seeds at tt) and offset_corners row (20 seeds at each
       other corner)
   * - DR6
     - With 0.5 mA in each bench arm, the kit's rhigh flicker noise exceeds the
       row for arms narrower than about 6.7 um.
     - medium
     - Bench arms are 20 um wide with ``mm_ok=0``.
     - noise row at every corner; the kit test that a 1 kohm rhigh gives
       4.07 nV/rtHz at 27 C (``tests/kit.test``)
   * - DR7
     - At ss_cold a 1.2 V span at tt becomes 1.9 V, near function_all's 2.0 V,
       and OUT reaches 2.77 V at 3.0 V.
     - medium
     - Span aimed lower (1.03 V at tt), filter amplifier sourcing its load up to
       2.9 V at ss_cold.
     - function_typ, function_all, out_swing (``lpfac.out_max_v``), settle rows
       at ss_cold
   * - DR8
     - The start-up row passed a start-up that never lets go, did not look at
       current peaking, and could not see a failed operating point replaced by a
       transient.
     - medium
     - The start-up figure needs the branch under 1 uA as well as the bias in its
       band. ``ipeak_ratio`` is printed. Every bench turns the transient fallback
       off (``optran 1 1 1 0 0 0``) with strict error handling.
     - startup row at every corner; ``tests/ngspice.test`` runs a deck whose
       operating point fails and checks that the run stops. The planted start-up
       fault is not built yet.
   * - R1
     - Offset was simulated at tt only, and by the plan's own scaling it misses
       10% hot.
     - high
     - It did miss (-11.5% at ss_hot, -11.8% at ff_hot). Fixed by the DR5 sizes.
     - offset_corners row
   * - R2
     - A beta multiplier stuck in its zero-current state passes the start-up row,
       because its final current is near zero.
     - high
     - The band is taken around the conducting-state current from the bench's
       own operating point at the same corner, which must lie between half and
       twice its tt value, and a run that ends outside the band fails.
     - startup row; ``tests/posts.test`` (a bias that never starts fails)
   * - R3
     - A common-mode probe at OUTP and OUTN leaves the inner CMFB loop closed and
       cannot show its margin.
     - high
     - fdamp brings out CMS (the sense tap) and CMI (the error amplifier's
       input), joined in pga. The stability bench breaks the loop between them.
     - pm_cm row at every corner
   * - R4
     - A 2 uA REF divider is pulled down by the filter's positive arm, so at
       ss_cold OUT would clip at -FS with the allowed offset, where no bench looked.
     - medium
     - The REF divider draws 20 uA. The demod bench also steps to +-110% FS.
     - edge row (readings at +-110% FS against the fitted line), at every corner
   * - C1
     - The noise bench read ``.noise`` at the core's output and left the filter
       out. Read at OUT - REF the channel gave 29.3 nV/rtHz at ss_hot.
     - high
     - The bench reads OUT - REF and prints the filter's share
       (``noise.filter_share_nv``) from the per-device noise parts. Filter arms
       of 250 kohm with 52 pF, and a filter amplifier with its pair at 60 uA a
       side in weak inversion (see the failure notes).
     - noise row at every corner; ``tests/posts.test`` (noise-1 to noise-5)
   * - C2
     - The bench bridge took 0.91 V of excitation, so FS was read at 91% of the
       specified swing.
     - medium
     - The sources are raised by 1080/980 for their 50 ohm, and the carrier is
       taken from the bridge terminals through 1 kohm.
     - nl_hi, nl_lo and edge at every corner
   * - C3
     - 42 um2 feedback units gave a ratio sigma of 0.44% (20 seeds at tt), and
       no row ran the ratio with mismatch.
     - medium
     - Units of 172 um2 (sigma 0.0085 at ss_hot).
     - ratio_mismatch row (``pgaac.ratio_ac``, 20 seeds, 3 sigma, every corner)
   * - C4
     - No bench switched RANGE while the channel ran.
     - low
     - The range bench switches RANGE from 1 to 0 and back at +75% of the high
       range's FS. It missed 2 ms at ss_cold (2.10 ms) until tau went to 0.2 ms.
     - range_change row (``range.t_switch_ms``) at every corner;
       ``tests/posts.test`` (range-1 to range-5)
   * - C5
     - ``make demo`` wrote over the committed transfer-curve plot.
     - low
     - The demo writes under ``build/demo``, and ``make doc-plots`` remakes the
       committed plots.
     - ``make demo`` run once on a fresh clone, after which ``git status`` showed
       no change
   * - N1
     - The fixed 1080/980 raise of the excitation sources gives 1.0 V at the
       bridge only at tt, because the rhigh arms move with corner: 1.032 V at
       ss_cold and 0.946 V at ff_hot, so readings were 6.5% high and 10.6% low
       there.
     - medium
     - Each source is raised by (Rb + 100 ohm)/Rb with Rb read from a spare arm
       in the same deck. The bridge and the carrier get 1.000 V at every corner.
     - excitation row (``demod.excitation_v`` within 0.998 to 1.002 V) at every
       corner
   * - N2
     - By the plan's own scaling, 0.30 of Vy/(2 Vovt) at tt becomes 0.476 at
       ss_cold, over the 0.45 cap, and an ideal square-law quad then gives 0.40%
       of nonlinearity against 0.35% budgeted.
     - low
     - None needed in the circuit. The built core reads 0.227 at tt and 0.287 at
       ss_cold, because the tail overdrive does not shrink as far as the plan
       assumed, and the channel's nonlinearity is 0.14% at ss_cold.
     - steer and steer_typ rows, nl_hi and nl_lo at ss_cold
   * - N3
     - The filter resistors' share of the offset needs arms larger than the plan
       stated (1 um arms give 0.77% of FS sigma, 0.5 um arms 1.63%).
     - low
     - The filter netlist sizes them. The 250 kohm arms are 4 um by 690 um
       (2760 um2) and the 1 Mohm pieces 2 um by 1350 um, beyond the 2 um and
       1 um that the review asked for.
     - offset row (20 seeds at tt) and offset_corners row (20 seeds at each
       other corner)
   * - E1
     - A quadrature imbalance reads 18 to 20 dB below an in-phase one at every
       corner. The signal path lags the carrier path by about 6 deg at tt in
       range hi, of which the amplifier explains about 2 deg.
     - medium
     - The lag bench splits it by stage: the X level shifter's follower into
       the quad's gates lags 4.8 deg (see the failure notes). A carrier-phase
       trim (phtrim, an rppd and cap_cmim lag, PH4..PH0) delays the carrier.
       The trim bench finds the best code of each range at each corner. The
       model carries the core's lag and the trim.
     - rejection_hi, rejection_lo and rejection_x rows (``trim.rej_*_db``,
       at least 40 dB at every corner); model_phase row (model against
       transistors within 1 deg); ``make datasheet-figures`` (``lag`` bench)
   * - E2
     - The gain follows the supply by about 20% per volt, and the model's gain
       was a constant.
     - medium
     - The model bench fits the multiplier at 3.0 and 3.6 V and the model
       carries ``kvdd`` about the fitting supply. The datasheet gives the
       coefficient. A gain that does not follow the supply is left to later
       design work.
     - model_vdd row (range hi at 3.0 and 3.6 V, model within 2% of the
       transistors at each corner's process and temperature)
   * - E3
     - The datasheet gave no number for the gain's dependence on bridge
       resistance, temperature, supply and carrier, and said that a carrier
       shifted by phi reads low by cos(phi).
     - low
     - A gain section in the datasheet, each figure from the gain bench at tt
       and at the ends of temperature and supply, and the phase behaviour from
       the lag and trim benches.
     - ``make datasheet-figures`` (``doc/records/gain.txt``, ``lag.txt``,
       ``trim.txt``)
   * - E4
     - The datasheet's block diagram had been rewrapped as prose.
     - low
     - The diagram is a literal block again.
     - reading of the datasheet
   * - E5
     - The GN load is wired through about 3 ohm more metal than GP, about
       -0.3% of FS of offset that a capacitance-only extraction cannot show.
     - medium
     - Fixed. GN's string is GP's turned half round about the load array's
       centre, both return to VSS at one star in its middle, and GP and GN are
       labelled at the strings' terminals. The core's configuration extracts
       wire resistance and simulates that netlist. At tt the core alone at
       balance went from -115 uV to +0.9 uV (see the failure notes). The
       channel's range-hi offset at tt without mismatch is -0.354% of FS with
       the resistance extraction of the core and -0.357% with the
       capacitance-only one (``signoff sim signoff/kindemod.toml offsethi
       --corner tt --samples 0``, the first with ``-D
       netlist=build/extracted/core_rc.spice``).
     - core_balance row (GP - GN at balance on the rc extraction, within
       23 uV at every corner); core_nl row on the same netlist
   * - E6
     - The loads are interdigitated ABAB, not common centroid.
     - low
     - Fixed. Eight segments a side in the order ABBA ABBA BAAB BAAB, whose
       centroids coincide, with a shorted dummy at each end.
     - ``load_order`` and ``load_path_a`` in ``layout/core.tcl``; the script
       stops if the path leaves string A
   * - E7
     - No substrate tie ring around the quad wells, and no well capacitance in
       the simulated netlist.
     - medium
     - Fixed, with the capacitance estimated. A substrate ring on VSS runs
       around both quad wells and across the gap between them. Magic's
       extraction gives no well-to-substrate capacitance, so
       ``layout/well_caps.tcl`` adds 1.60 pF to SA and to SB (18,648 um2 and
       624 um of well each, at the kit's zero-bias NWell junction
       coefficients) to the netlists that the core's and the channel's
       benches simulate. With it the core rows read core_nl 0.116% and
       core_balance 1.37 uV at worst, and the channel rows as the README's
       Results give them.
     - core rows and every channel row, on netlists with the well
       capacitance; listed in ``signoff/pending`` (kit_well_cap)
   * - E8
     - Devices fill 37% of the 99,765 um2 core.
     - low
     - Fixed. The channel's tracks run over the small blocks and the top of
       the quad, GP and GN need no track, and the well gap holds the ring's
       middle strip: 260 um by 268 um, 69,614 um2, with devices on about 53%.
     - core.area_um2, printed by the core's sign-off run
   * - E9
     - The model stalls with the bridge exactly balanced from t = 0.
     - low
     - The configuration gives every node a 1 Tohm shunt (``rshunt``), which
       the channel's operating points needed too, and the model's summing
       nodes carry the amplifier's input capacitance (``cin``). 0.5 ms at exact
       balance takes 25,016 steps of 0.02 us at every corner, against a stall
       of millions before. The datasheet tells users of the model to set the
       same shunt.
     - model_balance row (``model.balance_steps`` at most 500,000)
   * - L1
     - Range x's in-phase loss is cos^2(phi) whether trimmed or not, so 70 MHz
       of GBW gives a ratio of 3.916.
     - high
     - In range x a switch takes 2.4 pF of fdamp's 3.3 pF Miller capacitance
       out (151 MHz or more at 50 kHz), and A0 is 91 dB or more.
     - ratio_x row; gbw_x and a0 rows; pm_x row
   * - L2
     - rhigh and cap_cmim make the trim's R C span 0.54 to 1.60 of typical.
     - high
     - rppd series resistors, 31 binary cap_cmim units of 362 fF a side. The
       spread reads 0.825 to 1.23.
     - trim_span, trim_step and trim_monotonic rows at every corner
   * - L3
     - In range x the amplifier's offset reaches X 161 times and compresses the
       quad's gain.
     - high
     - A DC servo integrates AOP - AON and returns it through 1 Mohm into SP.
     - ratio_x_mismatch row (channel, 20 seeds at ss_cold); pm_servo row
   * - L4
     - A serial register needs stdcells, a level shifter and a 1.2 V supply.
     - medium
     - No register and no logic. RNG1, RNG0 and PH4..PH0 are 3.3 V pins into
       sg13_hv decoders, and with all at 0 the channel is the two-range one.
     - every channel bench runs through the pins; ``pgaac`` prints the gains of
       codes 01 and 10 beside those of RANGE
   * - L5
     - A register that reads back its error bit blocks read-modify-write.
     - low
     - Moot with L4.
     - none
   * - L6
     - Every bench starts from a solved operating point, so the servo's
       integrator is never seen starting discharged. By hand analysis it starts
       about 1.2 V off, which puts 0.29 V at AOP - AON in range x at ss_cold,
       decaying with 1.27 ms.
     - medium
     - A power-up bench ramps the supply with every capacitor discharged in
       range x at +75% FS. The reading is within 1% 1.54 ms after the ramp at
       ss_cold. Ranges hi and lo take longer for the servo (18 and 45 ms by the
       same analysis), but their X offsets compress the quad by under 1%.
     - powerup_x row (``powerup.t_powerup_ms`` at most 2 ms at every corner)
   * - L7
     - With its reference at 4/11 of VDD, the servo had 0.89 V of downward
       room at 3.0 V, against 0.77 V needed in range lo for a 3 sigma offset
       of 1.05 mV, and about 3.5 sigma of reach.
     - low
     - The reference is now VDD/2, about 1.3 V of room either way at 3.0 V.
       Its 0.3 to 0.6 V above the summing nodes puts under 0.6 uA of common
       mode into each.
     - pm_servo row; offset and offset_x rows (20 seeds); no row yet runs a
       4 sigma offset
   * - L8
     - The trim meets its step and span rows with 0.3% to spare (0.797 deg at
       ss_hot, 16.04 deg at ff_hot), for the benches' 1 kohm carrier source
       only.
     - low
     - None in the circuit: with 31 units the two rows leave a window of
       about 0.9% for the unit. The datasheet states the carrier source that
       the trim is specified for.
     - trim_step and trim_span rows at every corner
   * - G1
     - The sign-off outgrew its machine. ``.ci/run`` took 34.9 min on one
       8-core machine and 77 min on another, about 230 min of ngspice CPU,
       mostly demod, the model bench, offsethi, the core's rc coretran, offset,
       range and settle. CI stops at 120 min, and a 2-core machine could not
       finish.
     - high
     - The benches spend less simulated time on the same methods: short holds
       read by a single-pole extrapolation of whole-cycle means, settled
       starts, and shorter model and core runs. Each changed figure moves by
       under a tenth of its row's margin at ss_cold.
     - ``make test``'s CPU in the README beside commit 389b361's on the same
       machine; the before and after table in the failure notes; the ci_time
       row of ``signoff/pending`` until CI holds 30 min
   * - G2
     - The rejection is lost hot when the part is trimmed once at 27 C. With
       the codes best at tt held at 125 C, range hi reads 38.9 dB and range x
       37.8 dB. The untrimmed lag moves from 4.33 deg at -40 C to 5.25 deg at
       125 C, because it comes from the X level shifter's follower driving the
       quad's gates, whose gm follows mobility, while the trim follows rppd and
       cap_cmim.
     - high
     - Open, later design work: a faster X follower with an X-to-Y gap that
       does not rest on its overdrive, a six-bit trim, and rows holding the tt
       code at 125 C and -40 C to 40 dB in every range.
     - none yet (listed in ``signoff/pending``)
   * - G3
     - The five-bit trim's window is too narrow: span at 0.80 of typical R C
       and largest step at 1.23 need 20 steps of span per largest step, and
       the bank gives 19.5, so four crossings miss the span.
     - medium
     - Open, later design work: six bits, 63 codes of about 0.33 deg at tt.
     - trim_span and trim_step at every corner, ``make crossings``; the
       trim_span_crossings row of ``signoff/pending``
   * - G4
     - The gain is not a number a system can hold: 89 to 189 V a unit of
       imbalance in range hi over the corners, -0.4% per K and +20% per V, and
       it follows the carrier.
     - medium
     - Open, later design work: a gain-calibration step from the carrier by
       resistors (CAL pin), so that the system's ratio cancels the multiplier.
     - none yet (listed in ``signoff/pending``)
   * - G5
     - The README was 503 lines, with layout notes and model tables between
       the top and the commands, and ``make layout`` and ``make rules`` named
       only two blocks.
     - low
     - The README keeps what the IP is, its diagram, its results and its
       commands. The block notes moved to ``doc/layout.rst`` and the model's
       to ``doc/model.rst``.
     - the README
   * - G6
     - Only the core had a layout plot, and the datasheet's layout figure
       showed the core alone.
     - low
     - ``make layout-plot`` plots all four drawn blocks, and the datasheet
       shows them.
     - ``doc/*_layout.png`` and the datasheet's Layout figure
   * - G7
     - The pending row kit_mim_area was not true. signoff's drc runs the
       kit's extra rules beside the main deck, and they apply MIM.g. LU.b is in
       the main deck, which signoff runs too. The own MIM.g and LU.b checks
       repeated signoff's.
     - medium
     - The row and both own checks are gone. The own wide-metal check, where
       the kit_wide_metal row stands, is now Magic's DRC with the kit's
       widespacing rules (M1.e, M1.f, M2.e to M5.f, TM2.bR) on each drawn
       block.
     - ``make rules``; ``tests/rules.test`` on small planted layouts

Review of the plan beyond the specification
-------------------------------------------

A reviewer with no part in the plan read the specification, the plan with its
section on work beyond the specification (then a one-sided calibration step
and a six-bit trim), the earlier reviews, the locked limits, the netlists, the
datasheet and the kit's resistor cards, and worked the cases by hand. The plan
was changed as below. None of it is built yet, so every row is open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - R1
     - A calibration step of +50% FS that always adds reads the slope near
       d + d_cal/2, so the quad's cubic term (0.0066 of FS at tt, 0.0103 at
       ss_cold) bows the calibrated reading by +1.26% of FS at +75% at tt and
       +2.0% at ss_cold. At +FS the calibration asks 2.92 V of OUT at 3.0 V.
     - high
     - A sign pin (CALS) steps toward zero, which leaves 0.12 to 0.20% of FS
       and keeps OUT within +-FS. The calibrated reading's row is 0.25% of FS
       at -40 and 125 C.
     - open: a calibrated-reading row at -75, 0 and +75% FS
   * - R2
     - With rppd input and rhigh feedback resistors the gain ratio spans 0.73
       (ff_hot) to 1.20 (ss_cold) of today's, so function_all falls to about
       0.53 V at ff_hot. The calibration strings load the carrier pins behind
       1 kohm and lower the carrier by 0.66% in range lo.
     - medium
     - Input, feedback and calibration resistors of one material, and each
       pin's load equal in every range and CAL state (dummy units to MID).
     - open: every row with CAL at 0; the ratio rows; pm_servo and the
       ratio's mismatch rows rerun
   * - R3
     - d_cal follows the bridge arms at a weight of a third for 1 kohm arms,
       so with the bench's rhigh arms it moves -7.3% at 125 C and +5.8% at
       -40 C.
     - medium
     - The calibration rows run with a bench bridge of fixed arms, and the
       datasheet gives the arms' weight.
     - open: d_cal rows with fixed arms
   * - R4
     - A 2.4 Mohm rppd string for range x lags 9.3 deg at 50 kHz into a
       virtual ground, so the step's reading moves 0.28% a degree of the
       channel's residual phase and about 6% over the trim's span.
     - medium
     - T networks of equal units with the same transresistance, about
       0.15 deg of lag, and rows on the step's phase and on d_cal against the
       trim code.
     - open: a step phase row; d_cal over the trim codes
   * - R5
     - The CPU cut comes before the calibration rows and every leaf's
       extraction, which will add to the sign-off again.
     - medium
     - Every later step keeps CI within the cut's budget, the step is read
       within the demod bench's own 0% FS hold, and the calibrated reading
       over the whole range is a record on the model.
     - open: CI time at every landing
