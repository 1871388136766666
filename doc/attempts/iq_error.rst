Attempts at iq_error, duty_i and duty_q
=======================================

The iq bench runs the divider chain at ss_hot with the specification's
mismatch on every transistor over 20 fixed seeds. On 11 of the 20 seeds I and
Q do not divide the 6.4 GHz input by 4, and the bench stops without a figure.
The 9 seeds that divide give at most 1.50 deg of I/Q error and duty cycles from
49.9 to 50.5% (fourth CI run of 2026-12-21, on commit d055b3c). At tt all 20 seeds divide, with at most 1.68 deg (a run at a
3 ps step).

With the mismatch on the CML divider alone, 11 of the 20 seeds fail, and with
it on the clock buffer copy, the Miller divider or the buffers alone none
does. The Miller output reaches the CML clock in two steps. In the half
period when the flip pair drives, the output moves only to about 0.1 V
differential and sags back to about 40 mV for 40 to 60 ps, and it swings to
about 0.4 V only when the hold pair regenerates in the next half period. The
CML divider's 3:1 hold and track switches put each latch's clock threshold
near that shelf, so the latch sits at its threshold for tens of
picoseconds, and a few millivolts of offset then decide its state. Each attempt
below was run by ``signoff sim signoff/seiquad.toml iq --corner ss_hot`` in a
copy of the tree with the change, on 2026-12-21, at both Miller wire settings.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - None: the design as it stands, with a 4 ns start-up.
     - At a 3 ps step 12 of 20 seeds fail at single wire loads and 6 of 20 at
       doubled, and the seeds that divide give at most 1.46 and 1.23 deg. With
       the bench as committed (5 ps step, two periods measured) 11 and 6 fail,
       and the rest give at most 1.50 and 1.21 deg.
   * - 2
     - The same, with a 16 ns start-up, to rule out the CML clock's
       re-bias (about 6 ns) still carrying the start's offset.
     - The same seeds fail (1, 2, 6, 8, 9, 11, 12 and 13 among the first 14
       reported before the run was stopped).
   * - 3
     - CML clock switches 16 and 64 fins (hold 4 times track), which moves
       each latch's threshold further from zero.
     - 3 of 20 fail at single loads and 2 at doubled. The dividing seeds give
       up to 3.27 deg, over the limit, because the threshold now sits on the
       slow part of the Miller's edge.
   * - 4
     - CML clock switches 12 and 60 fins (5 times).
     - 1 of 20 fails at either load. The worst dividing seed gives 4.26 deg.
   * - 5
     - CML clock switches 24 and 48 fins (2 times).
     - Every seed fails at both loads.
   * - 6
     - Miller delay resistors 5 kohm and, in a second copy, 2 kohm instead of
       20 kohm, for a stronger flip phase.
     - Every seed fails at both loads in both copies.
   * - 7
     - CML tails of 45 fins (450 uA) with 667 ohm loads, the same swing
       with faster tracking.
     - Every seed fails at both loads.

None of these meets the rows, so the design is unchanged and iq_error, duty_i
and duty_q stay open. The fault is the shelf in the Miller output together
with the CML divider's clock thresholds. The next attempts are a limiting
stage between the two dividers, which would give the CML clock one fast edge,
or a Miller divider whose flip phase drives the outputs through the zero
crossing to full swing.
