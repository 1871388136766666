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
       (``signoff sim signoff/seiquad.toml loop --corner tt``), with the
       injected error still settling from 5.7 ps to 1.3 ps over the 12 cycles.
   * - 2
     - The trimmed run starts where the model's step mode settles with the
       model's trim code (1), VCTRL preset where the ring holds that error,
       and the spread is taken over reference periods 2 to 4 only, judged
       settled when the injected errors of windows 2 to 5 lie within 0.5 ps of
       their mean (development run ``/tmp/runs/loop/d6_tt``, 2 ps step).
     - 2.80 ps peak to peak, settled (errors 0.21 to 0.33 ps); spur
       -35.1 dBc, power 3.41 mW.
   * - 3
     - The bias started at its operating point in every deck, the spur fed
       periods in seconds (``signoff sim signoff/seiquad.toml loop --corner
       tt``, run ``build/signoff/seiquad.sim.loop/spec/loop/tt``).
     - 2.80 ps peak to peak over periods 2 to 4 (2.54, 2.80, 2.76 ps), errors
       0.14 to 0.40 ps; untrimmed run 2.50 ps. The ckp period that holds the
       injected edge is 2.5 to 2.8 ps longer than the other fifteen, which lie
       within 0.07 ps of each other, while the injected edge itself is within
       0.4 ps of the natural one. The edge after the injected one comes late,
       so the error is made in the half period that follows the injection,
       where the PFD and the trim do not look.
