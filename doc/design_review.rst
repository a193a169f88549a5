Design review
=============

The plan was reviewed before design work by reading the requirements and the
plan and working concrete cases through it. A second reading of the plan found
four more cases (R1 to R4), each of which was then simulated on the channel as
built. The table gives the failing case, its severity, what was done and the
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
       ss_cold. The model's gain from a core transient is not built yet.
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
