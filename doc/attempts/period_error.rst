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
