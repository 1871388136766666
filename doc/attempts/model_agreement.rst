Attempts at model_agreement
===========================

The row compares VCTRL in the trimmed transistor run with the model's, sampled
once a reference period, after a 10 ps reference phase step at cycle 6. The
transistor's injected errors alternate in sign after the step (-10.5, +5.8,
-2.5, +2.0 ps at tt in both CI runs of 2026-12-21), because the injected edge
carries part of its error into the ring's later edges (the transfer k), which
the model did not have in those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - The injection mux's feedback branch, the replica and the SEL_PD copy
       rebuilt with the enable next to the output (attempt 4 of the
       period_error record, same runs, not merged).
     - 46.1% at tt against 66.5% for the unchanged ring. The errors after
       the step still alternate (-10.3, +6.2, -1.9, +2.3 ps), so the
       transfer is reduced but not removed. A model term for it needs its own
       block measurement of the transfer.
   * - 2
     - The rebuilt injection stage (attempt 16 of the injection stage record),
       and the model's shift table s(e) from the injection step
       (``signoff sim signoff/seiquad.toml loop --corner tt`` at commit
       844a5f4, not merged).
     - 36.5% at tt. The transistor errors after the step no longer alternate
       (-10.0, -1.57, +0.30, +0.16 ps). Not run at ss_hot and ff_cold, where
       the characterisation does not complete on this stage.
   * - 3
     - The trimmed run started settled, its preset lowered by VCTRL's offset
       in the closed loop (attempt 6 of the period_error record, same run,
       ``signoff sim signoff/seiquad.toml loop --corner tt`` on commit
       09980cb with the loop bench of commit 314b515).
     - 21.4% at tt, 1.4 points over the limit. The transistor's VCTRL moves
       0.83 mV at the step against the model's 0.99 mV, and its error in the
       cycle after the step is -0.13 ps against the model's +1.43 ps, so the
       transistor answers one cycle later than the model. The step cycle
       itself reads -9.04 ps in the transistor and -10.17 ps in the model.
   * - 4
     - The model places a REF edge inside the window at its time plus a delay
       that moves with REF's error, from a table ``injection_delay`` that the
       injection sweep now writes (the aimed error against the error it
       gave). The model of commit 54ab4ca was run by hand
       (``model --mode step`` and ``agreement``, as the loop bench runs them)
       on the parameters of the tt run of attempt 3 with the table added from
       that run's sweep.
     - 14.0% at tt, met: the model gives -8.88, -0.05, +1.16, +0.86 ps after
       the step against the transistor's -9.04, -0.13, +1.24, +0.88 ps, and a
       VCTRL step of 0.86 mV against 0.83 mV. The whole loop bench on this
       model is the CI run.
   * - 5
     - The loop bench starts the band plates at their settled levels and fits
       the lock point with them (``signoff sim signoff/seiquad.toml loop
       --corner C`` for tt, ss_hot and ff_cold at commit 9013088).
     - 3.96% at tt and 7.15% at ff_cold, met; 37.2% at ss_hot, missed (from
       135.8%). At ss_hot the transistor's step starts from a static error
       of -1.76 ps, so its step error is -11.6 ps against the model's -10 ps,
       and its VCTRL peak is 1.08 mV against the model's 0.90 mV.
