Closing runs
============

The loop bench's closing runs close the transistor top from the divider pins,
as the sequencer does, and judge REF against the injection stage's reference
enable in the first window with the pump on, and the cycles held in lock at the
end. CI runs one case a corner. ``make closing-sweep`` runs all eight cases at
every corner, outside CI, and its results are kept here, failures too.

The runs
--------

Each case starts the whole top (``blocks/mdll_top.sp``, every block on
transistors) at the corner's lock point in the band that the model trims in at
400 MHz, with the band plates at their settled levels, trim 0, injection off,
and REF at 400 MHz from 100 ohm with 20 ps edges. Its first edge is placed so
that the logic samples the pins three quarters of a ring period into I/Q
quadrant 1. The first closings start the prescaler's Johnson pair in each of
its four states. The retries start it in state 0 and raise injection for a
history that starts 0.2 ns plus zero to three ring periods into the run and
ends at 2.2 ns, as a closing that timed out leaves it. Each case prints where
the divider's state pins step against I's rises, in ring periods, before the
counter counts I.

Before the fix
--------------

The retries are from ``LOOP_RUNS=closing CLOSING_CASES="retry0 retry1 retry2
retry3" signoff sim signoff/seiquad.toml loop --corner CORNER`` at each corner,
on the tree of the commit that added the closing runs. The first closings are
from ``make closing-sweep``, run on that tree before the retries had their
present histories; the first closings' decks were the same. The logic then
sampled the pins with the
counter on the prescaler, as inj_en was low, wrote sel_code as the index plus
sel_offset (14) plus one after a fresh count and plus nothing on a retry, and
enabled injection and the pump together. Each case ran 16 windows after inj_en
rose. The prescaler's phase was read from the waveforms with the bench's own
function.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Prescaler step after I (ring periods)
     - Sample: state, quadrant, sel_code
     - REF in the first window
     - Windows with REF inside, of 16
     - Cycles held at the end
   * - tt
     - first0 to first3
     - 1.89, 0.89, 3.87, 2.87
     - 3, 1, 12; 3, 1, 12; 1, 1, 4; 1, 1, 4
     - trails in all four
     - 1, 15, 15, 15
     - 0, 11, 11, 11
   * - tt
     - retry0 to retry3
     - 2.87, 1.89, 0.89, 3.87
     - 0, 1, 15 in all four
     - trails in all four
     - 3, 1, 3, 3
     - 0, 0, 0, 0
   * - ss_hot
     - first0 to first3
     - 3.01, 2.04, 1.02, 0.00
     - 3, 1, 12; 2, 1, 8; 1, 1, 4; 1, 1, 4
     - trails in all four
     - 15, 2, 15, 15
     - 11, 0, 11, 11
   * - ss_hot
     - retry0 to retry3
     - 0.00, 3.00, 2.04, 1.02
     - 0, 1, 15 in all four
     - trails in all four
     - 13, 13, 1, 13
     - 2, 2, 0, 2
   * - ff_cold
     - first0 to first3
     - 2.76, 1.77, 0.76, 3.76
     - 3, 1, 12; 2, 1, 8; 1, 1, 4; 1, 1, 4
     - trails, trails, inside, trails
     - 1, 1, 16, 1
     - 0, 0, 10, 0
   * - ff_cold
     - retry0 to retry3
     - 1.78, 1.77, 0.76, 3.76
     - 3, 1, 11; 0, 1, 15; 3, 1, 11; 0, 1, 15
     - trails in all four
     - 1 in all four
     - 0, 0, 0, 0

REF trailed the window at the first injection in 23 of the 24 closings, and
only 7 held lock by the end, all of them first closings. Where the prescaler
had not stepped at the sample, the pins read a state one short, so sel_code
named a ring period four periods early. In those windows, and in every retry,
REF trailed the window, the stage made the replaced edge at the window's close
(an injected error of -58.4 ps at tt, -64.6 ps at ss_hot and -55.0 ps at
ff_cold), and the natural edge's DN pulse took VCTRL down by about 5 mV in
each window (from 0.3717 to 0.3164 V over the 16 windows of tt first0). REF
then crossed the window in one or two windows and led its opening, which stalls
the ring until REF falls, and trailed again after the stall. At ff_cold two histories left the prescaler in the same phase
(1.77 and 1.78 ring periods), so the retries there cover three of its four
phases.

After the fix
-------------

``make closing-sweep`` on the tree of the commit that switched the counter to I
before the sample and held the pump off for the pull-in (the commit after the
one that added the closing runs). CLOSE raises count_i two cycles before the
sample, writes sel_code as the index plus sel_offset (14), raises inj_en two
cycles later with pump_en low, and pump_en follows 12 windows after inj_en.
Each case runs 12 windows with the pump on. The lock points are band 8 at
0.3725 V (tt), band 13 at 0.4114 V (ss_hot) and band 2 at 0.3708 V (ff_cold),
and the stage's window runs from 48.3 ps before to 58.4 ps after the natural
edge at tt, from 28.6 to 65.4 ps at ss_hot and from 60.9 to 55.1 ps at ff_cold
(the characterisation of the same runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Prescaler step after I (ring periods)
     - Sample: state, quadrant, sel_code
     - First window with REF inside, pump off
     - REF in the first window with the pump on
     - Errors with the pump on, first and last (ps)
     - Cycles held at the end, of 12
   * - tt
     - first0 to first3
     - 1.89, 0.89, 3.87, 2.87
     - 0, 1, 15; 3, 1, 11; 1, 1, 3; 1, 1, 3
     - 5 in all four
     - inside in all four
     - -1.28, -0.78
     - 12 in all four
   * - tt
     - retry0 to retry3
     - 2.87, 1.89, 0.89, 3.87
     - 0, 1, 15; 1, 1, 3; 0, 1, 15; 0, 1, 15
     - 5 in all four
     - inside in all four
     - -1.28, -0.78
     - 12 in all four
   * - ss_hot
     - first0 to first3
     - 3.01, 2.04, 1.03, 0.01
     - 3, 1, 11; 3, 1, 11; 1, 1, 3; 1, 1, 3
     - 5 in all four
     - inside in all four
     - -0.57, -0.79
     - 12 in all four
   * - ss_hot
     - retry0 to retry3
     - 0.01, 3.01, 2.05, 1.03
     - 0, 1, 15; 0, 1, 15; 1, 1, 3; 0, 1, 15
     - 5 in all four
     - inside in all four
     - -0.57, -0.79
     - 12 in all four
   * - ff_cold
     - first0 to first3
     - 2.75, 1.76, 0.76, 3.75
     - 3, 1, 11; 3, 1, 11; 1, 1, 3; 1, 1, 3
     - 5 in all four
     - inside in all four
     - -1.32, -0.34
     - 12 in all four
   * - ff_cold
     - retry0 to retry3
     - 2.75, 1.77, 0.76, 3.75
     - 0, 1, 15; 1, 1, 3; 3, 1, 11; 0, 1, 15
     - 4, 5, 5, 5
     - inside in all four
     - -1.32, -0.34
     - 12 in all four

Every closing has REF inside the first window with the pump on and holds lock
through its 12 windows. The prescaler's phase now sets only the counter's state
at the sample, which the select decoder shares, so the windows that follow are
the same in every case of a corner to within 0.01 ps. With the pump off REF
trailed the first four windows (three in one retry at ff_cold) and was inside
from the fifth, so the 12 windows of the pull-in leave seven to spare. VCTRL
moved by 0.23 mV at most over the pull-in (first0 at each corner), against the
5 mV a window that the natural edge's DN pulse took before the fix. The retries cover the prescaler's four phases
at every corner. The sweep took 3992, 3733 and 4040 s of CPU for the eight
cases at tt, ss_hot and ff_cold, at three cases at a time.
