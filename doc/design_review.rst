Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan and working concrete cases through it. A second reading of the plan found
four more cases (R1 to R4), each of which was then simulated on the channel as
built. A review of the first channel (C1 to C5) read its netlists, benches and a
full sign-off run. The repairs of C1 to C4 changed the filter, its amplifier and
the bench, and a fresh reviewer then read only the specification and the changed
plan (N1 to N3). That review came after the change had been simulated, not
before it. The table gives the failing case, its severity, what was done and the
row, bench figure or test that covers it. Rows are those of the signoff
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
