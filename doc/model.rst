Loop model parameters
=====================

The loop model (``model/``) runs the Verilated logic against an event-driven MDLL
whose ring, dividers, detector, pump and arbiter are described by one parameter
file per corner. ``benches/characterise.sh`` measures every figure from the
schematic blocks at the corner that signoff sets, one step a file under
``benches/characterise/``, and the model and loop benches run it before the
model. The logic bench reads the committed files
``model/params/CORNER.txt``. Regenerate them with ``make params`` after any block
change. Each file's first line names the command and the run that made it, and
its second line the modification times of the block netlists.

Characterisation
----------------

The steps run in this order at the corner's header and netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 56 22

   * - Step
     - What is run
     - Gives
   * - Ring periods
     - The ring loaded by the Miller divider and copies of the divider's gates,
       free-running with SEL low. Every band at vmid, and vref_lo and vref_hi at
       bands 0, 5, 10, 15 and the lock band and its neighbours. Three more points
       around the lock point of the band nearest 6.4 GHz.
     - ring_period, lock point
   * - Select window
     - The ring and divider chain at the lock point with injection on and
       sel_code 0, once with REF low and once with REF rising 100 ps before the
       window opens and falling 150 ps after the natural edge. The reference
       path delay with SEL held high. The chain again with injection off and
       the counter on the prescaler.
     - window_*, divider_delay_s, state_delay_s, prescaler_delay_s,
       replaced_shift, sel_offset, stall_*
   * - Injection stage
     - The ring alone at the lock point with REF and SEL from sources, SEL
       placed by the select window's figures. Twelve reference edges aimed
       from 28 ps late to 28 ps early against the natural edge, each against
       a run with SEL low, and the replica's edge against the injected one
       with SEL low at bands 0 and 15 and the lock band.
     - injection_shift, injection_delay, injection_stretch_s,
       injection_transfer, replica_offset_s
   * - Reference path noise (model bench at tt)
     - Charge kicks on the reference receiver, the reference branch and
       inject through the reference edge with SEL held high, then .noise at
       the edge's bias points.
     - reference_jitter_s, reference_noise
   * - Ring sensitivity and noise
     - Charge kicks on three ring nodes at six phases, then .noise at eight
       bias points of the cycle.
     - ring_jitter_s, ring_noise
   * - Pump
     - Detector windows at vmid (0 and 6 ps of each sign) and at each end of
       the range, the offset DAC's current at five codes, hold and acquisition
       with VCTRL floating, and the pump's noise into a held VCTRL.
     - pump_*, trim_offset, acq_*, hold_tau_s, leak_v_per_s, pump_noise
   * - Detector
     - The detector alone over 29 errors from 76 ps of lag to 78 ps of lead.
     - detector_pulse, capture_*, lock_window_*
   * - Arbiter
     - Four fixed mismatch seeds, each threshold bisected to 0.1 ps with and
       without the input swap.
     - arbiter_offset_s, arbiter_offset_raw_s

The ring runs start from zero with the ring nodes set apart and every band
capacitor's lower plate at the level of the ring node above it. A plate that
starts at 0 V under a high node is pumped up through its off switch for tens of
periods, and the ring runs about 0.3% slow meanwhile. With the plates set, the
second period is within 0.001% of the settled one, so each point runs for a
little over three periods at 50 steps a period.

Conventions
-----------

Times of ring edges are taken in the time of the REF edge that would make them,
that is the edge at inj_edge less the reference path delay. I and Q lag that
time by divider_delay_s. The divide-by-4 counter steps as I rises while count_i
is high, and its state pins follow by state_delay_s. While count_i is low it
steps when the prescaler, which counts ring edges, wraps, and its pins follow
by prescaler_delay_s. The prescaler keeps its state while count_i is high, and a
run sets its phase against I at power-up (--prescaler-phase, 0 to 3 ring
periods). A switch of count_i that takes the counter's clock from low to high
steps the counter once more. SEL of sel_code s replaces the ring edge after
which the counter's state and the quadrant show s + replaced_shift. sel_offset
is the register value that the model writes, which names the last edge that
the pins had counted at REF, the edge that the logic replaces.

The window is placed by window_early_s and window_late_s around the natural edge
at 6.4 GHz and scales with the ring period. With REF low through the window the
edge comes at its close. The pump acts on VCTRL only while pump_en is high, so
the windows of a closing's pull-in move the ring but not VCTRL. With REF high at its opening the edge comes at the
opening, and when ref_high_stall is 1 the ring then stops until REF falls. Its
next two edges follow the fall by stall_restart_s and stall_second_s, and the
detector, which has seen only the injected edge, pumps UP until its window ends
stall_window_end_s after the fall.

The detector's net pulse (UP less DN) is a table against the injected edge's
lead, scaled with the ring period like the window. An error outside the table
leaves the natural edge's DN pulse alone until the window ends.

The offset DAC is a steady current. Its offset is taken over a 2.5 ns reference
period as -(I(code) - I(0)) T_ref / (dQ/de), with dQ/de the window charge's
slope against error at vmid. The pump's static offset against VCTRL takes the
window charge at zero error and the change of the idle current from vmid. The
idle current at vmid itself is in leak_v_per_s, which the model applies all
the time.

Transfer of the injection error
-------------------------------

The injected edge carries part of its error into the ring's later edges. After an injected edge
with error e (t_natural - t_injected, positive when the injected edge is early)
the ring's later edges come s(e) after the place that a full reset would give
them. The table ``injection_shift ERROR_S SHIFT_S`` holds s(e), and
``injection_transfer`` holds k, minus its slope at zero error. A late injected
edge delays the ring, so k is positive on today's ring. With a loop gain G a
reference cycle the error then follows

.. math::

   e[n+1] = (1 - G - k)\,e[n] + k\,e[n-1]

after any disturbance, and s(0) moves only the lock point, which the model
finds from 16 T(V) + s(e) = T_ref + e. The slow mode settles at G/(1 + k) a
cycle (``g_settle`` in the model's output), and the alternating mode decays as
k^n and grows for k > 1 - G/2. The model interpolates the table and holds it at
its ends. It adds no shift after the restart edges of a stalled ring, because
those were measured with the whole stall.

The injected edge itself follows REF by a delay that moves with the error. A
late REF meets an ``inject`` node that has waited longer with the feedback
branch off, and an early one meets it still rising, so at tt REF aimed 12 ps
late gives its edge 1.7 ps early and REF aimed 23 ps early gives it 13.8 ps
early. The table ``injection_delay REF_ERROR_S DELAY_S`` holds that delay
against its value at zero error, over REF's error t_natural - t_REF, from the
same sweep, and the model places a REF edge inside the window at its time plus
the delay, held inside the window. Without the table the delay is zero. Against
the trimmed transistor run at tt (``signoff sim signoff/seiquad.toml loop
--corner tt`` on commit 09980cb with the loop bench of commit 314b515) the model
then gives -8.88, -0.05, +1.16 and +0.86 ps after the 10 ps step where the
transistor gives -9.04, -0.13, +1.24 and +0.88 ps, and ``model_agreement``
falls from 21.4% to 14.0%, taken by the model of this tree on that run's
parameters with the table added from its sweep. The settle bench's stand-in has
no such delay.

The model fails on a parameter file without the table or without
``injection_transfer``. The table needs at least 9 rows from -15 ps or less to
+15 ps or more, and ``injection_transfer`` must agree with the table's slope at
zero within 0.1. ``injection_stretch_s`` and ``replica_offset_s`` are read for
the record and not used. Until the characterisation measures the table, the
committed parameter files carry rows written by hand for today's ring at tt
(s(e) = 2.5 ps - 0.44 e) at every corner, under a comment that says so, and
``make params`` replaces them.

The settle bench's phase-domain stand-in (``model/behavioural/ring_phase.sp``)
takes the same table as ``.func injection_shift(e)``. The bench measures the
table at its own lock point through the characterisation's ``char_injection``,
or reads it from a parameter file named in ``SETTLE_INJECTION_TABLE`` when you
develop, and then says so in its log. Its ring check takes the period from two
windows in a row as (T_ref + e[n+1] - s(e[n])) / 16, and fails when two such
periods differ by 0.02 ps or more.

Settling waits
--------------

Every wait that depends on the loop's speed is sized from G/(1 + k), which the
plan keeps at 0.06 or more at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Wait
     - Value
     - Sizing
   * - Trim settling (settle_wait)
     - 64 cycles
     - A trim step moves the static error by at most 32 codes (about 6 ps). At
       0.06 a cycle, 64 cycles leave 1.9% of it (about 0.12 ps, under one code)
       when the decisions start.
   * - Lock timeout
     - 256 cycles
     - The error falls from the detector's 46 ps capture into the 7.5 ps lock
       window in 30 cycles at 0.06, and lock needs 16 more.
   * - Settle bench stop
     - 28 cycles
     - Cycles to enter the 8 ps window from the largest start error at 0.06 (15
       from 20 ps), the 10 held cycles and 3 spare. Starts of 40 ps give 40.
   * - Loop bench edge run
     - 20 cycles
     - From 9 ps the error enters the 8 ps window within 2 cycles at 0.06, and
       10 held cycles follow.
   * - Model tracking run
     - both modes to e^-20
     - The larger root of z^2 - (1 - G - k) z - k, at least 50 cycles.

Jitter estimate
---------------

``model/jitter.cpp`` carries k into every source's path to the output through
A(z) = 1 - (1 - G - k) z^-1 - k z^-2, and prints each source apart:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Source
   * - jitter_ring_ps
     - The ring's white and flicker noise. With k the ring's accumulated noise
       is carried into the next reference period by -k.
   * - jitter_pump_ps
     - The pump's and the bias's current noise into VCTRL.
   * - jitter_reference_ps
     - The reference receiver and the injection stage's reference branch,
       which the reference edge passes through. Their noise passes at low
       offsets and is raised by about (1 + k)/(1 - k) near 200 MHz.

The reference path's noise comes from the parameter file's
``reference_noise`` table and ``reference_jitter_s`` when they are there. The
step that measures them is ``char_reference_noise`` in
``benches/characterise/reference_noise.sh``: charge kicks on ref_bar, ref_in,
mux_ref and inject through the edge with SEL held high, then .noise at the
edge's bias points, weighted by the kicks' sensitivities. The white part is
taken once a reference period, and the excess over it as if fully correlated
across the edge, which bounds the flicker share from above. Without the table
the estimate takes 0.103 ps of white jitter an edge, from one development run of
that step at tt, and says so. The estimate leaves out the reference source's own
noise, supply and substrate noise, the select path, the detector and arbiter,
the divider chain and output buffers, and the change of the shift with error
beyond its slope at zero. The phase-noise table has a column for each source.
