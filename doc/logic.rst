Control logic
=============

The control logic is not built yet. This page describes what it must do, so that
the rules found in the reviews of the plan are kept with it. It is clocked by
ref_clk, counts fb_clk in its own domain (Gray-coded and synchronised into
ref_clk), and reads div_state, early, wide, vhi and vlo through two-flop
synchronisers. A reference-activity monitor clocked by fb_clk sees a stopped
reference.

Sequence
--------

After reset the logic holds VCTRL at vmid with injection off and runs the band
search. It then closes the loop with injection on, declares lock, runs the
static-phase-offset trim, and watches for loss of lock and for a stopped
reference. The states are RESET, SEARCH, CLOSE, LOCK, TRIM and RUN.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - band[3:0]
     - ring band
   * - trim[6:0]
     - offset DAC code, two's complement
   * - hold
     - VCTRL held at vmid, loop open
   * - inj_en
     - reference injection on
   * - swap
     - arbiter inputs swapped on alternate decisions
   * - lock, lol, search_fail, trim_done, trim_fail
     - status, also in the registers

Rules the logic must keep
-------------------------

Band search
    Each decision counts I cycles over 64 reference cycles as four times the
    fb_clk count plus the Gray-coded divider state. Five decisions pick the band,
    the last one choosing the nearer of the two bracketing bands.

Closing the loop
    Before injection and the pump are enabled, the logic samples the divider
    state and the I/Q quadrant with REF and moves SEL to the ring cycle nearest
    the REF edge. Without this the natural edge can start more than a select
    window away from REF. REF then lies outside SEL_PD for several periods, the
    PFD sees only one edge and drives VCTRL the wrong way, and the loop runs to a
    VCTRL end and then to a slower band. The model's lock time is swept over the
    starting phase as well as over the reference frequency.

Lock and timeout
    Lock is declared after 16 consecutive cycles with no wide flag, and loss of
    lock after 4 wide flags within 16 cycles or a stopped reference. If lock does
    not come within a timeout, the band steps toward the side where VCTRL sits
    (vhi or vlo) and the loop closes again.

Search failure
    search_fail is set when an end band is reached with VCTRL pinned at the
    matching end. It is also set when the search ends in an end band whose count
    misses the target by more than VCTRL's tuning reach plus the count
    resolution. A reference below range can otherwise leave VCTRL near vmid, with
    as many DN as UP pulses as SEL slips through the REF waveform, so neither vhi
    nor vlo is ever set and the logic retries for ever. The logic bench has a
    reference below range at more than one duty cycle.

Offset trim
    swap is launched, and early is captured, on the falling edge of ref_clk, half
    a reference period away from the SEL_PD window in which the arbiter decides.
    Each decision is paired with the swap value that was applied during its own
    window, at a fixed latency that does not depend on the clock tree. Captured
    on the same rising edge as the window, a decision can be read one cycle late
    at one corner and on time at another, and one cycle of skew reverses every
    correction and drives the trim to an end code.

Arbiter offset
    Swapping cancels the arbiter's own offset only while the offset is smaller
    than the jitter that the arbiter sees. With a larger offset every error
    within about plus or minus that offset splits the decisions evenly, and the
    trim reports balance with the error still there. The arbiter's offset with
    its swap is therefore held to 2 ps over the mismatch seeds, and the model's
    trim runs with the worst seed's offset.

Reference loss
    A stopped reference drops inj_en, asserts hold, clears lock and sets lol.
    The search restarts when the reference returns.
