Attempts at spur
================

The spur comes from the ring periods of the trimmed run's settled reference
periods, through the model, so it moves with the period error. Each attempt of
the period_error record also gave a spur figure; they are listed here with the
run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - Attempt 2 of the period_error record: the trimmed run from the model's
       settled point with its trim code, periods 2 to 4 judged settled.
     - -35.1 dBc at tt.
   * - 2
     - Attempt 3 of the period_error record: the bias started at its
       operating point, the spur fed periods in seconds.
     - -35.25 dBc at tt. In the second CI run of 2026-12-21 the same bench
       gave -35.22 dBc at tt and -37.54 dBc at ss_hot, both met, and no
       figure at ff_cold, where the trimmed run is not settled.
   * - 3
     - Attempt 4 of the period_error record: the injection mux's feedback
       branch, the replica and the SEL_PD copy rebuilt with the enable next to
       the output (not merged).
     - -41.7 dBc at tt.
