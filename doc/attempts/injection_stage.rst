Attempts at the injection stage
===============================

These attempts aim at the rows injection_stretch (at most 0.5 ps either way),
injection_transfer (at most 0.5 over 20 ps late to 20 ps early) and
replica_offset (within 0.2 ps), while ring_low, ring_high, band_overlap,
search_path and sel_margin stay met. Unless a commit alone is named, a run was
made on the working tree of the named commit with the change of its row
applied. The model bench is ``signoff sim signoff/seiquad.toml model --corner
C``, the search bench ``signoff sim signoff/seiquad.toml search --corner C``
and the ring bench ``signoff sim signoff/seiquad.toml ring --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - Every branch of the mux, replica and SEL_PD copy with its enable beside
       the output, a latch that releases the feedback branch after the
       injected edge, band units on ``inject``, ``ring2``, ``feedback`` and the
       replica, and the band ladder resized (commit e6897de).
     - ``benches/dev/injection_sweep.sp`` at tt, ss_hot and ff_cold, lock
       band and VCTRL (commit e6897de): stretch 0.26, 0.25 and -0.02 ps, k
       from -0.02 to 0.28, -0.05 to 0.05 and -0.01 to 0.30. Ring bench
       (commit f1f1ca8): 3.31 to 10.02 GHz at tt, 2.13 to 7.35 at ss_hot,
       5.18 to 13.28 at ff_cold, least overlap 48.5, 38.8 and 57.7%. The
       search and model benches stopped: no reference delay with SEL held
       high at tt, sel_margin -7.4 ps at ss_hot, and no natural edge inside
       the detector window in the model's chain step.
   * - 2
     - The SEL_PD copy on a foot of its own with band units, its window held
       until feedback falls; the search and loop benches take the reference
       delay in their own band and hold the release latch clear with SEL
       high (working tree of commit f1f1ca8).
     - Search bench: sel_margin 19.9 ps at tt and 19.6 ps at ff_cold, both
       at 6.8 GHz and from the detector window's fall, and -8.8 ps at ss_hot,
       where a second SEL pulse came one ring period after the first.
   * - 3
     - A stronger guard on the feedback pull-up, a stronger reference
       pull-up and a longer ``sel_late`` (commit d0be05b).
     - Model bench: window from 3.0 ps before to 80.5 ps after the natural
       edge at tt, so the sweep could not reach 20 ps early; at ss_hot the
       chain step found no select window with REF high across the opening.
   * - 4
     - The feedback pull-up's enable made the NOR of ``sel_fb`` and
       ``ref_bar``, a stronger reference receiver, the reference pull-up back
       to 8 fins (working tree of commit d0be05b).
     - Model bench: window from 38.4 ps before to 80.1 ps after the natural
       edge at tt, 28.3 to 104.9 ps at ss_hot, 53.6 to 60.9 ps at ff_cold. At
       tt stretch -0.54 ps, transfer largest 0.42 at 17 ps, and the shift
       still moving 0.15 ps a period, because the ring ran about 0.1% slower
       with REF high.
   * - 5
     - A foot of its own for the reference branch, at a third of the ring
       foot's size (working tree of commit d0be05b).
     - Model bench: stretch 4.58, 3.22 and 3.71 ps at tt, ss_hot and
       ff_cold, transfer largest 0.63, 0.71 and 0.47, replica offset at band 0
       -0.96, -1.35 and -0.61 ps.
   * - 6
     - That foot at the ring foot's size, a trim gate on the replica's
       ``natural`` and its band units 1.4% larger (working tree of commit
       d0be05b).
     - Model bench: stretch 1.82, -0.73 and 2.52 ps at tt, ss_hot and
       ff_cold, transfer largest 0.51, 0.36 and 0.36, replica offset -0.27,
       -0.39 and -0.27 ps at tt (lock band, band 0, band 15).
   * - 7
     - The reference branch back on the ring foot with an opposite dummy
       device beside it, a larger trim gate (working tree of commit d0be05b).
     - Model bench: stretch -0.13, -3.46 and 0.74 ps at tt, ss_hot and
       ff_cold, transfer largest 0.69, 0.51 and 0.58.
   * - 8
     - The release latch moved from a PMOS gate on ``inject`` to an NMOS
       stack on ``inj_edge`` (working tree of commit d0be05b).
     - Model bench: stretch -3.43, -4.85 and 0.21 ps, so the first latch's
       load had hidden about 3.3 ps at tt. Replica offset 0.09, 0.24 and
       -0.09 ps at tt.
   * - 9
     - The reference receiver back to 8 fins, the dummy driven from the
       inverse of ``ref_in``, the reference data device at the feedback
       branch's 84 fins (working tree of commit d0be05b).
     - Model bench: stretch -3.09 ps at tt, -4.36 to -4.53 ps at ss_hot.
   * - 10
     - The PMOS feedback branch with its data device beside the output, and
       the sweep reading the shift three periods after the injected edge
       (commit 8374cee).
     - Model bench: stretch 0.14 ps at tt and 0.26 ps at ff_cold, transfer
       0.045 and 0.185 at zero error and largest 0.66 (at 19.5 ps) and 0.46,
       shift settled to 0.022 and 0.019 ps a period
       later; replica offset -0.07, -0.26 and -0.12 ps at tt, 0.03, -0.13 and
       -0.05 ps at ff_cold. The chain step at ss_hot gave no select pulse, so
       ss_hot has no figure. Search bench at tt: 21.2 ps at 5.6 GHz and 4.3 ps
       at 6.8 GHz, where the stage's window closes 4.3 ps before feedback
       falls.
   * - 11
     - The band units taken off ``inject``, ``natural`` and the SEL_PD copy,
       and the units on ``ring2``, ``feedback`` and the replica's
       ``natural_load`` scaled by 1.5 and then by 2.2 (working tree of commit
       939ac6d and of commit 8374cee).
     - Ring bench at ff_cold: ring_low 6.82 GHz with 1.5 and 5.56 GHz with
       2.2. With 2.2 the model's chain step gave no select window at tt and
       ss_hot, because the select window moved against the ring. Not kept.
   * - 12
     - The replica's band units 1% above the mux's (commit d782465).
     - Model bench: replica offset 0.055, 0.051 and -0.118 ps at tt (lock
       band, band 0, band 15), all within 0.2 ps; stretch and transfer as in
       attempt 10.
   * - 13
     - ``sel_late`` from four inverters to two, so that the stage's window
       closes earlier (commit cff3473).
     - Search bench: sel_margin 19.6 ps at tt (6.8 GHz, the window's close);
       at ff_cold no window held an injected edge, because the window closed
       before it. Model bench at tt: window from 42.3 ps before to 53.7 ps
       after the natural edge, transfer largest 0.67. Reverted.
   * - 14
     - The mux's and replica's NMOS enables doubled to 64 fins and the SEL_PD
       copy's to 21, with the two-inverter ``sel_late`` (commit f245504).
     - Mux delay from feedback 31.6 ps at 6.8 GHz and 38.3 ps at 5.6 GHz at
       tt (48 and 58 before). Ring bench: 3.52 to 10.66 GHz at tt, 5.51 to
       14.13 GHz at ff_cold. Search bench: sel_margin 19.2 ps at tt and 22.0
       ps at ff_cold. Model bench: stretch 0.28 and -0.14 ps at tt and
       ff_cold, but transfer largest 0.93 and 0.65, replica offset -0.31 ps at
       band 15 at tt and 0.23 ps at band 0 at ff_cold, and no select pulse in
       the chain step at ss_hot. Reverted.
   * - 15
     - The clock tap at 5 and 5 fins, the divider state pins balanced, the
       decode delay inverters at 6 and 8 fins, and the ``chain`` bench's
       ``inject`` drawn like the mux output (commit c7723a0).
     - Chain bench at ss_hot: 5.20 to 7.25 GHz at both Miller wire loads.
       Model bench: the chain step passes at ss_hot (window from 23.5 ps
       before to 90.4 ps after the natural edge) and ff_cold (56.5 to 51.9
       ps). Search bench: sel_margin 4.25 ps at tt and -20.4 ps at ss_hot,
       both at 6.8 GHz and from the stage's window, which closes 93 to 96 ps
       after the replaced edge at ss_hot.
   * - 16
     - The chain step runs every chain deck to its stop and leaves out the
       pin edges of a stretched ring period (commit 2e3ac42).
     - Model bench at tt, whole: stretch 0.14 ps, transfer 0.045 at zero
       error and at most 0.65 (missed), replica offset 0.044, 0.040 and
       -0.129 ps, lock_time 2.70 us, trim_time 2.59 us, bandwidth 9.10 MHz,
       jitter 0.178 ps. At ss_hot the injection sweep reached only 18.9 ps
       early, because the window opens 23.5 ps before the natural edge.
   * - 17
     - The feedback select's pull-down and the reference select's driver
       sized up, for an earlier opening (commit cba8bb8).
     - Model bench at ss_hot: the chain step stopped with "the replaced edge
       is not among the counted ring edges". Not traced, and reverted.
   * - 18
     - The stage's window made SEL or (``sel_late`` and the replica's
       ``natural``), so that it closes two gates after the natural edge, the
       feedback select driven from ``win`` instead of ``sel_late``, and the
       replica's trim gate cut from 10 to 2 fins for the window gate's 8
       (commit c5006fc).
     - Search bench at ss_hot, tt and ff_cold (commit c5006fc): sel_margin
       4.74, 19.31 and 23.55 ps, band_miscounts 0. At ss_hot and 6.8 GHz the
       window fell 26 ps after the natural edge, because the gate's PMOS
       follows the slow fall of ``natural``, for a window fall margin of
       7.7 ps. At ff_cold and 5.6 GHz ``sel_late`` closed one window before
       its injected edge.
   * - 19
     - The window made a latch that SEL sets and the natural edge clears,
       through a high-threshold inverter on ``natural`` and an NMOS pull-down
       on ``win``. ``sel_late`` inverted and slowed, so that it only ends a
       window that REF stalls (commit 34dad44).
     - Search bench at ss_hot, tt and ff_cold (commit 34dad44): sel_margin
       4.77, 25.25 and 23.87 ps, band_miscounts 0. The window closes 12.5 ps
       after the natural edge at ss_hot and 6.8 GHz (fall margin 21.9 ps),
       and the release comes at least 6.2 ps after the injected edge. At
       ss_hot the least margins are the SEL_PD opening (4.77 ps at 6.8 GHz,
       19.99 ps at 5.6 GHz) and the window's opening (18.6 ps at 6.8 GHz).
       There the injected edge came 14.9 ps ahead of the natural edge,
       because the bench places REF by a reference delay of 77.5 ps, taken
       with SEL high for 100 ps before REF, in which ``mux_ref`` charges to
       0.53 V through the enable (that deck rerun with its nodes written, on
       commit a12a0ac); in the window run the stage opens just before REF.
   * - 20
     - Attempt 19 with a faster opening: the select gate tap at 6 and 12
       fins, the divider's select stack at 16 fins and its SEL pull-up at 36,
       the feedback select's pull-down at 28 fins and its copy at 9 (commit
       6fe772f).
     - Search bench (commit 6fe772f): sel_margin 24.78 ps at tt. At ss_hot
       the bench stopped at 6.8 GHz: the injected edge came 18 ps early,
       feedback fell 16 ps early and the divider's window latch gave a second
       SEL pulse one ring period later, which REF stalled. At ff_cold it
       stopped at 5.6 GHz with the replaced edge 2.3 ps ahead of the
       predicted one, because the reference branch's pull-up now helps
       ``inject`` rise. Reverted.
   * - 21
     - Attempt 20 with the select gate tap back at 5 and 4 fins and the SEL_PD
       copy's stage-2 load halved (commit a12a0ac).
     - Search bench (commit a12a0ac): sel_margin 25.06 ps at tt and 23.51 ps
       at ff_cold. At ss_hot 26.2 ps at 5.6 GHz, then the second SEL pulse of
       attempt 20 at 6.8 GHz, after which the tool stopped with the release
       after feedback's fall. Reverted.
   * - 22
     - The window latch of attempt 19 with the select path as on main and the
       SEL_PD copy's stage-2 load halved (commit 92d460c).
     - Search bench (commit 92d460c): sel_margin 9.56 ps at ss_hot, 25.24 ps
       at tt and 23.88 ps at ff_cold, band_miscounts 0. At ss_hot and 6.8 GHz
       the SEL_PD opening gives 9.56 ps in the first window, whose injected
       edge is 14.9 ps early; in the second, where REF comes 15 ps later
       against the ring, the edge is 2.8 ps early and SEL_PD opens 21.0 ps
       ahead of it. ``sel_ref`` rises 18.6 ps ahead of the replaced edge
       there, and the window's fall margin is 21.9 ps. Model bench (commit
       92d460c): at ss_hot stretch 0.452 ps, transfer 0.486, replica offset
       -0.211, -0.224 and -0.276 ps (lock band 13, band 0, band 15), lock_time
       2.04 us, trim_time 2.59 us. At ff_cold stretch -0.171 ps, transfer
       0.457, replica offset 0.181, 0.074 and -0.090 ps (lock band 2, band 0,
       band 15), but two cold starts of the loop model at 350 MHz did not
       lock, so lock_time and trim_time have no figure. At tt the injection
       sweep stopped: REF aimed 23 ps early gave an edge 36.8 ps early, before
       feedback had risen, so the done latch could not fire and the ring
       stalled about 100 ps until the delayed select cleared the window. The
       same point gave a 59 ps shift at ff_cold.
   * - 23
     - The window latch cleared by ``inj_edge`` as well as by the natural
       edge, the delayed select chain removed, and a matching load on
       ``nat_edge`` (commit f65234f).
     - Search bench (commit f65234f): sel_margin 10.53 ps at ss_hot (SEL_PD
       opening in the first window at 6.8 GHz, ``sel_ref``'s rise 18.7 ps
       ahead of the replaced edge in the second), 25.29 ps at tt and 24.67 ps
       at ff_cold, band_miscounts 0. Model bench (commit f65234f): stretch
       -0.193, 0.492 and -0.171 ps at tt, ss_hot and ff_cold, transfer 0.643,
       0.440 and 0.465, replica offset -0.166, -0.282 and 0.165 ps, lock_time
       4.39, 1.89 and 1.89 us. The chain step passes at each corner, the
       23 ps early sweep point at tt now stalls the ring for 33 ps, and the
       window reaches 57.6 ps after the natural edge at tt (66.7 ps on
       commit 09980cb in the same bench). One cold start of the loop model at
       tt (350 MHz, place 0.75, phase 0.35) took three closings; the model
       run on the parameter file alone gives 1.99 us with commit 09980cb's
       parameters, 4.39 us with only its window_late replaced by 57.6 ps, and
       2.80 us with only its ring period table replaced, so the figure turns
       on single cold starts.
   * - 24
     - The feedback select's pull-down at 22 fins and the reference select's
       pull-up at 30, with the SEL_PD copy's select gates at 7 and 10 fins,
       the copy's stage-2 load removed and its enable at 20 fins (commit
       cd69508).
     - Search bench (commit cd69508): sel_margin 14.99 ps at ss_hot, 25.25 ps
       at tt and 24.63 ps at ff_cold, band_miscounts 0. At ss_hot and 6.8 GHz
       the SEL_PD opening gives 14.99 ps in the first window, whose injected
       edge is 16.1 ps early. In the second, where it is 1.2 ps early, the
       least margin is the window's opening at 20.1 ps. The opening margin is
       20.15 ps and the window's fall margin 22.7 ps. Model bench on the same
       blocks (commit ba076df): stretch -0.158 and 0.682 ps at tt and ss_hot,
       transfer 0.626 and 0.286, replica offset -0.164 and -0.300 ps,
       lock_time 1.80 and 1.98 us, and the chain step passes at all three
       corners. At ff_cold the injection sweep stopped, because its late
       errors reached 19.96 ps of the 20 ps it needs. Ring bench (commit
       88d4dda): 3.26 to 10.10 GHz at tt, 2.10 to 7.43 GHz at ss_hot and 5.09
       to 13.31 GHz at ff_cold, least overlap 48.3, 38.5 and 57.3%. Chain
       bench at ss_hot (commit 88d4dda): 5.20 to 7.25 GHz at both Miller wire
       loads.
   * - 25
     - The SEL_PD copy's enable at 28 fins and its restoring branches at 10
       and 6 fins, for a lighter ``sel_copy`` (commit e0d36b1).
     - Search bench (commit e0d36b1): sel_margin 15.01 ps at ss_hot, 25.25 ps
       at tt and 24.67 ps at ff_cold, as in attempt 24, because SEL_PD opens
       only once feedback has risen: its pull-up stack takes
       ``feedback_pd``, and SEL_PD rises 17.3 ps after feedback at ss_hot and
       6.8 GHz. Reverted (commit ba076df).
   * - 26
     - The stage of attempt 24 with a faster opening: the feedback select's
       pull-down at 26 fins, the reference select's pull-up at 36 and the
       SEL_PD copy's at 8 and 12 (commit 0b7405e), with the search bench's
       second window run that moves REF by the first window's miss (commit
       3a01cc6's bench).
     - Search bench at ss_hot, tt and ff_cold (commit 0b7405e): sel_margin
       19.43, 25.24 and 26.73 ps, against 19.54, 25.29 and 26.73 ps for the
       stage of attempt 24 with the same bench (commit 3a01cc6). At ss_hot
       and 6.8 GHz ``sel_ref`` still rises 19.4 ps before the replaced edge,
       so the opening is set ahead of these gates, by SEL itself. Reverted.
