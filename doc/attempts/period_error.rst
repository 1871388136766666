Attempts at period_error
========================

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - The first locked loop (attempt 5 of lock_typical), trim code zero
       because the model that finds the code is not built.
     - 6.5 ps peak to peak over the last 10 reference periods at tt
       (``signoff sim signoff/seiquad.toml loop --corner tt``, run before
       commit 9dfce42, which recorded it), with the
       injected error still settling from 5.7 ps to 1.3 ps over the 12 cycles.
   * - 2
     - The trimmed run starts where the model's step mode settles with the
       model's trim code (1), VCTRL preset where the ring holds that error,
       and the spread is taken over reference periods 2 to 4 only, judged
       settled when the injected errors of windows 2 to 5 lie within 0.5 ps of
       their mean (a development run of the loop bench at tt with a 2 ps
       step, made before commit 4b18d0f, which recorded it).
     - 2.80 ps peak to peak, settled (errors 0.21 to 0.33 ps); spur
       -35.1 dBc, power 3.41 mW.
   * - 3
     - The bias started at its operating point in every deck, the spur fed
       periods in seconds (``signoff sim signoff/seiquad.toml loop --corner
       tt``, run before commit 4b18d0f, which recorded it).
     - 2.80 ps peak to peak over periods 2 to 4 (2.54, 2.80, 2.76 ps), errors
       0.14 to 0.40 ps; untrimmed run 2.50 ps. The ckp period that holds the
       injected edge is 2.5 to 2.8 ps longer than the other fifteen, which lie
       within 0.07 ps of each other, while the injected edge itself is within
       0.4 ps of the natural one. The edge after the injected one comes late,
       so the error is made in the half period that follows the injection,
       where the PFD and the trim do not look.
   * - 4
     - The injection mux's feedback branch, the replica and the SEL_PD copy
       rebuilt with the enable next to the output, as the reference branch
       has it, sizes unchanged (``blocks/ring.sp`` changed in a copy of the
       tree of commit 88422e7; ``LOOP_RUNS=trimmed signoff sim
       signoff/seiquad.toml loop --corner tt`` on the copy and on the
       unchanged tree).
     - 1.88 ps peak to peak at tt (1.46, 1.88, 1.87 ps), met by 0.12 ps,
       against 2.80 ps for the unchanged ring in the same copy. The period
       holding the injected edge fell from 158.6 to 158.9 ps to 157.4 to
       157.8 ps; spur -41.7 dBc, power 3.38 mW, model_error_pct 46.1%. The
       half period after the injected edge is now normal; what remains comes
       from the half period before it (the replica's edge 1.25 ps late, and
       about 0.6 ps from the window's opening). The ring is about 7% slower in
       every band, and at ss_hot its highest band reached 6.39 GHz, under the
       6.8 GHz limit (``signoff sim signoff/seiquad.toml ring --corner
       ss_hot`` on the copy).
       Lighter fixed loads on the ring nodes (216 fins to 150 and to 120)
       brought it to 6.97 and 7.28 GHz at ss_hot, but cut the least band
       overlap to 19.0% and 13.5% (the same ring bench on two further
       copies), so the change is not merged. It needs the band ladder
       resized with the lighter load, then every bench at every corner.

   * - 5
     - The rebuilt injection stage of the injection stage attempts record
       (attempt 16 there), with the model's shift table and the VCTRL preset
       from it (``signoff sim signoff/seiquad.toml loop --corner tt`` at
       commit 844a5f4, not merged).
     - No figure: the trimmed run was not settled before its phase step
       (errors -2.92, -2.74, -2.37, -1.98 ps in windows 2 to 5, spread 2.90 ps
       over periods 2 to 4). Untrimmed 3.19 ps. After the 10 ps step the
       errors fall without alternating (-10.0, -1.57, +0.30, +0.16, +0.13 ps),
       so the loop now settles, but the VCTRL preset starts it about 3 ps off.
   * - 6
     - The trimmed and untrimmed presets lowered by VCTRL's offset in the
       closed loop, taken from a two-cycle run at the trimmed start (its
       error moved from -0.17 to -2.85 ps in one cycle, so VCTRL was lowered
       by 1.9 mV) (``signoff sim signoff/seiquad.toml loop --corner tt`` on
       commit 09980cb with the loop bench of commit 314b515).
     - 0.77 ps peak to peak over periods 2 to 4 at tt, met; errors -0.17,
       +0.11, -0.30, -0.30, -0.24, -0.21 ps before the step. Spur
       -44.6 dBc. After the 10 ps step -9.04, -0.13, +1.24, +0.88, +0.77,
       +0.65, +0.55, +0.47 ps, with no wide cycle after the step's own.
   * - 7
     - The loop bench starts the band plates at their settled levels, found
       by bisection on their drift in short free-running runs, and fits the
       lock point again with them (``signoff sim signoff/seiquad.toml loop
       --corner C`` for tt, ss_hot and ff_cold at commit 9013088).
     - 2.82 ps peak to peak at ss_hot, missed, where before there was no
       figure: the trimmed run now holds at -1.58 to -1.76 ps before the step
       and at -0.76 to -0.87 ps after it, with VCTRL flat at each, and the
       period holding the injected edge is 158.5 ps before and 157.65 ps after
       the step against 156.12 ps for the others. 0.50 ps at tt and 0.31 ps
       at ff_cold, met. Spur -35.8, -46.8 and -58.3 dBc at ss_hot, tt and
       ff_cold. The two resting points at ss_hot show a dead band in the
       detector and pump of at least 0.9 ps, which the model lacks, so the
       model's trim code leaves the error there.
