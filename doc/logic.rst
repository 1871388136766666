Control logic
=============

The control logic (``rtl/``, top module ``seiquad_ctrl``) starts the MDLL from
cold, keeps it in lock and trims the static phase offset of the charge pump.
It is clocked by the reference (ref_clk). The feedback clock fb_clk, a sixteenth
of the ring frequency, clocks a second domain that counts fb_clk cycles and
watches the reference for activity. Every other input from the IP passes through
a two-flop synchroniser on ref_clk. The outputs that drive the IP (hold, inj_en,
acq_up, acq_dn, band, trim, sel_code) come straight from flip-flops, so they
never glitch.

After reset the logic holds VCTRL at vmid with injection off and searches for
the band whose ring frequency is nearest 16 times the reference. It then moves
VCTRL until an I-cycle count is on target, aligns the select pulse with the
reference, and enables injection and the pump. Once lock is declared it trims
the pump's offset DAC from the arbiter's decisions and stays in RUN, where it
watches for loss of lock and for a stopped reference.

Sequence
--------

The state is readable in STATUS. From any state the logic returns to RESET when
you write restart or clear enable, and when a stopped reference returns.

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 8 64

   * - Code
     - State
     - hold
     - inj_en
     - What happens
   * - 0
     - RESET
     - 1
     - 0
     - Waits for enable. Starts SEARCH, or ACQUIRE when the band override is set.
   * - 1
     - SEARCH
     - 1
     - 0
     - Waits 16 cycles for hold to settle, then runs the binary band search.
   * - 2
     - ACQUIRE
     - 0
     - 0
     - Counts I cycles and moves VCTRL with acq_up or acq_dn until the count is
       on target. hold is asserted while it waits for VCTRL to return to vmid
       and during a discarded window.
   * - 3
     - CLOSE
     - 0
     - 0
     - Switches the divider's counter to I, samples the ring's position at REF,
       writes sel_code, and enables injection.
   * - 4
     - LOCK
     - 0
     - 1
     - Keeps the pump off for 12 cycles while the injection pulls REF into the
       window, then waits for 16 consecutive reference cycles with no wide
       flag, or for the lock timeout.
   * - 5
     - TRIM
     - 0
     - 1
     - Runs the static-phase-offset trim. Skipped when the trim override is set.
   * - 6
     - RUN
     - 0
     - 1
     - Locked and trimmed. Watches for loss of lock.
   * - 7
     - FAIL
     - 1
     - 0
     - search_fail is set. Left only by restart, by clearing enable, or by a
       stopped reference that returns.

With the reset values, the loop model's cold starts lock in 350 to 890
reference cycles (at most 2.32 us over 350 to 425 MHz at the three corners,
``model --mode summary`` on the committed corner files), most of them in the
acquisition. The trim takes a further 905 cycles (2.6 us at
350 MHz).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Meaning
   * - ref_clk
     - in
     - 1
     - Reference REF, the main clock.
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low. Each clock domain releases it through
       its own two-flop synchroniser.
   * - fb_clk
     - in
     - 1
     - Feedback clock, ring/16. It must rise after div_state has stepped from
       01 to 11, never before.
   * - div_state
     - in
     - 2
     - Divider state in Gray order 00, 01, 11, 10, stepping on each rising edge
       of I while count_i is high, and of the prescaler while it is low.
   * - i_phase, q_phase
     - in
     - 1
     - The IP's I and Q, sampled at REF for the SEL alignment.
   * - early
     - in
     - 1
     - Arbiter decision, high when the arbiter's first input won. It must be
       held from shortly after the REF rising edge until after the next
       falling edge.
   * - wide
     - in
     - 1
     - The PFD's last window exceeded the lock window, held for a reference
       period.
   * - vhi, vlo
     - in
     - 1
     - VCTRL above vref_hi, below vref_lo.
   * - reg_addr, reg_write, reg_wdata
     - in
     - 3, 1, 16
     - Register write port, sampled on the rising edge of ref_clk.
   * - reg_rdata
     - out
     - 16
     - The register at reg_addr, combinational from reg_addr.
   * - band
     - out
     - 4
     - Ring band. Higher bands are faster.
   * - trim
     - out
     - 7
     - Offset DAC code, two's complement. Positive codes add UP current. It is
       0 unless pump_en is high.
   * - hold
     - out
     - 1
     - VCTRL tied to vmid, acquisition currents blocked. pump_en is low
       whenever hold is high.
   * - count_i
     - out
     - 1
     - The divider's counter counts I. Low, it counts the prescaler, which
       divides the ring clock by 4 without the Miller divider.
   * - pump_en
     - out
     - 1
     - The detector's pulses reach VCTRL. Low, the pump is off and VCTRL
       keeps its value unless hold or the acquisition moves it. High only in
       LOCK after the pull-in, TRIM and RUN.
   * - acq_up, acq_dn
     - out
     - 1
     - Acquisition current into or out of VCTRL (ring faster, ring slower).
   * - inj_en
     - out
     - 1
     - Reference injection and the select pulse on.
   * - swap
     - out
     - 1
     - Arbiter inputs swapped. It changes on the falling edge of ref_clk.
   * - sel_code
     - out
     - 4
     - Which of the 16 ring periods of a reference period SEL selects.
   * - lock, lol, search_fail, trim_done, trim_fail
     - out
     - 1
     - Status, also in STATUS.

Apart from swap, which changes on the falling edge, every output changes only
on the rising edge of ref_clk. The one exception is the reference monitor. When
it sees a stopped reference it forces hold high and inj_en, acq_up, acq_dn and
lock low, and sets lol, directly from its own flip-flop, because the ref_clk
side has stopped.

Registers
---------

Registers are written on the rising edge of ref_clk while reg_write is high.
Reserved bits read as zero. A write to CTRL, CONFIG0, CONFIG1 or CONFIG2
replaces every field of the register, so you should read, modify and write it.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 18 10 42

   * - Addr
     - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - 0
     - CTRL
     - 0
     - enable
     - 1
     - Run the sequence. Clearing it returns the logic to RESET.
   * -
     -
     - 1
     - restart
     - 0
     - Write 1 to return to RESET and clear lol, the lost flag, search_fail,
       trim_done and trim_fail. It reads as 0.
   * -
     -
     - 2
     - band_override
     - 0
     - Use band_value instead of the searched band. The search is skipped.
   * -
     -
     - 7:4
     - band_value
     - 8
     - Override band.
   * -
     -
     - 8
     - trim_override
     - 0
     - Use trim_value instead of the trimmed code. The trim is skipped.
   * -
     -
     - 15:9
     - trim_value
     - 0
     - Override code, two's complement.
   * - 1
     - BAND
     - 3:0
     - band
     - 8
     - The band in use (searched, or the override). Read only.
   * - 2
     - TRIM
     - 15:0
     - trim
     - 0
     - The code in use, sign-extended to 16 bits. Read only.
   * - 3
     - STATUS
     - 0
     - lock
     - 0
     - Lock declared.
   * -
     -
     - 1
     - lol
     - 0
     - Loss of lock seen, or a stopped reference. Sticky, write 1 to clear.
   * -
     -
     - 2
     - search_fail
     - 0
     - The band search or the acquisition failed at an end band.
   * -
     -
     - 3
     - trim_done
     - 0
     - The trim ended.
   * -
     -
     - 4
     - trim_fail
     - 0
     - The trim ended at an end code (-64 or +63).
   * -
     -
     - 5
     - ref_lost
     - 0
     - The reference stopped. Sticky, write 1 to clear. It is also high while
       the reference is stopped.
   * -
     -
     - 10:8
     - state
     - 0
     - Sequencer state code.
   * - 4
     - CONFIG0
     - 7:0
     - count_window
     - 64
     - Reference cycles in a count window. Use at least 16.
   * -
     -
     - 13:8
     - reach
     - 16
     - VCTRL's reach from vmid, in counts of one window.
   * -
     -
     - 15:14
     - coarse_shift
     - 2
     - The first three search decisions count count_window >> coarse_shift
       cycles. 0 counts every window in full.
   * - 5
     - CONFIG1
     - 7:0
     - decisions
     - 64
     - Arbiter decisions in each trim step. Bit 0 is forced to 0.
   * -
     -
     - 15:8
     - settle_wait
     - 64
     - Reference cycles of settling before each trim step's decisions.
   * - 6
     - CONFIG2
     - 3:0
     - sel_offset
     - 14
     - Added to the sampled ring index to form sel_code.
   * -
     -
     - 7:4
     - acq_step
     - 6
     - Cycles of acquisition current for each count of error.
   * -
     -
     - 12:8
     - lock_cycles
     - 16
     - Consecutive cycles with no wide flag that declare lock.
   * -
     -
     - 15:13
     - timeout_exp
     - 2
     - Lock timeout of 64 << timeout_exp reference cycles (256 at reset).
   * - 7
     - COUNT
     - 11:0
     - count
     - 0
     - The last window's I-cycle count. Read only. A fine window's count is
       over twice count_window.

The reset value of sel_offset is the one that the present blocks need at every
corner (see Closing the loop). The counts in reach and COUNT are those of a
window of count_window cycles, whose target is four times count_window (256 at
reset).

Counting I cycles
-----------------

The search and the acquisition measure frequency as the number of I cycles in
count_window reference cycles. In both the counter counts the prescaler, whose
steps come at the rate of I's without passing the Miller divider, which does
not divide in every band that the search visits. The fb_clk domain counts fb_clk rising edges in
binary and keeps a registered Gray copy of the count. A second Gray register,
loaded on the falling edge of fb_clk, holds the count as it stood through the
high half of fb_clk. Both Gray buses pass to ref_clk through two flops, beside
div_state, so all three are sampled at the same REF edge. The logic then forms
the I-cycle position

    position = 4 * rises + ((step + 2) mod 4)

where step is the Gray position of div_state (00, 01, 11, 10 are 0 to 3). The
offset of 2 is there because fb_clk rises on the step 01 to 11, so rises
increments when step enters 2.

The two counts are needed because a sample taken just after an fb_clk edge can
see div_state already at 11 while the rising count has not yet settled at its
sampling flops. That sample would read four I cycles short. So in step 2 the
logic takes the held count plus one, which last changed two I cycles earlier. In
steps 3, 0 and 1 it takes the rising count, which last changed at least one I
cycle earlier. A sample taken as div_state steps reads either the old state or
the new one (Gray code). With the old state the rising count has not moved yet
either, because it moves after fb_clk, so the position reads one behind and
never four. The count of a window is the difference of two positions modulo
4096, so it is exact to one count. This relies on fb_clk and the count following
div_state by less than one I period, at least 340 ps in every band.

Band search
-----------

The search is a binary search over bands 0 to 15. Each of the first four
decisions sets the trial band, waits 8 cycles, counts one window and keeps the
trial bit when the count is not above the target. The fifth decision picks the
nearer of the two bands that bracket the target, using the counts already
taken. When every trial was too fast, band 0 has not been counted yet, and the
fifth decision counts it first.

The first three decisions only have to tell bands a whole step or more apart,
so they count a coarse window of count_window >> coarse_shift cycles (16 at
reset) and scale the error back to counts of a full window. A coarse error is
then good to one coarse count, four full counts at reset. The fourth decision
counts a full window. When the two bracketing bands' distances from the target
differ by less than both resolutions together, the fifth decision first counts
the coarsely counted band again over a full window.

If the chosen band is band 0 and its count lies more than reach + 1 above the
target, or band 15 and more than reach + 1 below, search_fail is set at once.
VCTRL cannot pull that band onto the target.

Frequency acquisition
---------------------

The acquisition starts from the chosen band's count. For each window that is not
on target it drives acq_up (count low) or acq_dn (count high) for acq_step
cycles per count of error, scaled by a gain and limited to 255 cycles. It then
waits 8 cycles and counts again. The gain starts at 1 and halves when a pulse
overshot by more than a count, and doubles when a pulse removed less than half
of the error, within 1/8 to 8, so that one setting of acq_step serves every
corner. An error from a coarse search count only sets the first pulse and is not
used to judge the gain. Once a count is within one of the target, it counts one
fine window of twice the length. It corrects once from that count, at half a
pulse per fine count, and closes the loop. A fine window resolves 0.2%, which is
5.6 ps of error a reference period at 350 MHz. The detector gives a pulse of the
right sign for a lead of the injected edge up to at least 70 ps, and for a lag
up to 16 ps (tt) to 31 ps (ss_hot). A longer lag leaves the natural edge's DN
pulse alone.

When the count asks for more in a direction where VCTRL is already pinned (vhi
with a low count, vlo with a high count), the band steps one toward that side,
hold pulls VCTRL back to vmid for 16 cycles, and the acquisition restarts. At an
end band this sets search_fail. After 15 coarse windows the loop is closed in
any case. When the acquisition is entered with count_i just turned off, the
first window is discarded, because the divider changes its clock source.

Closing the loop
----------------

CLOSE first sets count_i, which clocks the divider's counter from I instead of
the prescaler, and waits four cycles. The select decoder compares sel_code with
the counter's state and the I/Q quadrant, so the sample must be taken in the
frame that the decoder uses once injection is on. The prescaler's phase against
I is set at power-up and again each time count_i falls, and the switch can add
a count, so a sample taken with the counter on the prescaler can name a ring
period four periods from the one that the decoder selects.

CLOSE then reads the synchronised div_state, i_phase and q_phase and forms the
index of the ring period that contains REF:

    index = 4 * k + m

Here k is the Gray position of div_state, and m the I/Q quadrant counted from
I's rising edge ((i, q) = (1, 0), (1, 1), (0, 1), (0, 0) are 0 to 3).
sel_code is written as (index + sel_offset) mod 16, and inj_en rises two cycles
later with pump_en still low. Because the ring runs 16 periods per reference
period once it is on target, the index does not move by a whole period between
the sample and the first injection.

In quadrant 0 div_state may not have stepped yet, so k can be one behind and the
index four short. The logic therefore does not close on a quadrant-0 sample.
Instead it walks the ring's phase away and samples again. A walk is 8 cycles of
acq_up, 8 cycles of pause and 8 cycles of acq_dn, which moves the phase by about
one ring period. Because acq_dn is 13 to 23% stronger than acq_up over the
corners, a walk leaves VCTRL 2 to 3 mV low whatever its sign, so after the first
walk the logic returns to ACQUIRE for one fine window and its correction before
it samples again. The counter stays on I for that window. Successive walks
alternate in sign, so the residual frequency error cannot cancel two of them.
It closes anyway after three walks.

sel_offset resets to 14, which names the last ring edge that the pins had
counted at REF. SEL of sel_code s replaces the ring edge after which the pins
show s + 2. The pins lag the ring, and REF's own path to the injection stage
adds to that lag, so REF trails the counted edge by the lag and up to a ring
period more. It never leads the window's opening, which matters because with
REF high when SEL opens, the injection stage holds the replaced edge, SEL
(which is ended by the ring's own feedback) never ends, and the ring stops until
REF falls.

A quadrant sample places REF only within one ring period, and the stage's
window is narrower than a ring period, so REF often trails the window at the
first injection. In such a window the stage makes the replaced edge when the
window closes, which delays the ring by the window's late reach. The pump stays
off (pump_en low) for the first 12 windows of LOCK, so each window that REF
trails moves the ring one late reach towards REF (58.4, 65.4 and 55.1 ps at tt,
ss_hot and ff_cold) while VCTRL keeps the value that the acquisition left. In
the closing runs REF was inside from the fifth window or earlier. Once REF is
inside the window, the stage takes REF's edge and REF stays inside from cycle
to cycle. pump_en and the trim code then
reach the pump together, and lock detection starts after a blank of 4 cycles.
With the pump on from the first injection, the natural edge's DN pulse in every
window that REF trails would slow the ring further each cycle, so that REF
crossed the window in one step and then led its opening.

A reference that stops high stops the ring at the next window. fb_clk then
stops too, and with it the reference monitor, so the logic cannot see the loss.
This is a limit of the present select generator, not of the logic.

Lock, loss of lock and timeouts
-------------------------------

Lock is declared after lock_cycles consecutive reference cycles with no wide
flag. Counting starts after a blank of 4 cycles when the loop is closed. Loss of
lock is 4 wide flags within the last 16 cycles. It is counted only in RUN,
clears lock, sets lol and returns to LOCK, so the trim runs again after the next
lock.

In LOCK, a timeout ends the wait: timeout_exp's cycles without lock, or VCTRL
pinned at vhi or vlo for 16 consecutive cycles. A closing that missed the PFD's
capture runs VCTRL to a rail within a few tens of cycles, so the pinned VCTRL
ends the wait early. The first timeout re-acquires in the same band, after
discarding one window. A second timeout in a row, with VCTRL pinned, steps the
band toward the side where VCTRL sits and acquires there. At an end band it
acquires again instead, because the acquisition has already shown that the band
reaches the target. Only the acquisition sets search_fail there.

Offset trim
-----------

The offset DAC adds a steady current to VCTRL, about 20 nA a code, which moves
the static offset by about 0.22 ps a code over a 2.5 ns reference period. The
trim output is therefore 0 unless pump_en is high, because with the pump off the
DAC's current would only drift VCTRL and bias the acquisition's counts. The
trimmed code is kept and applies again whenever the pump closes the loop.

The trim is a binary search over the 7-bit code in seven steps, starting at code
0. Each step applies its trial code, waits settle_wait cycles and then counts
decisions cycles of arbiter decisions. It keeps the trial bit when more than
half of them say that the injected edge came first. That means the ring is slow
at its balance point, and more UP current moves the balance back. The final code
is held, and an end code (-64 or +63) sets trim_fail.

swap alternates on every falling edge of ref_clk throughout the trim. early is
captured on the same falling edge, half a reference period after the window in
which the arbiter decided, and passes through two flops. Beside it the swap
value of that window passes through two flops of its own. The decision is
early XOR that swap value (the injected edge first). Each decision is thus
paired with its own window's swap value at a fixed latency, whatever the clock
tree. Because decisions is even, both swap values count equally, which cancels
the arbiter's own offset only while that offset is smaller than the jitter it
sees (see Arbiter offset).

Trial codes far from the balance move the loop's static error past the lock
window. Wide flags during the trim are therefore not taken for a loss of lock. A
real loss during the trim is caught within 16 cycles of entering RUN.

Reference loss
--------------

A Gray counter clocked by ref_clk is watched from fb_clk through two flops. If
it has not moved for 8 fb_clk cycles, the monitor's flag forces the outputs to
the safe state (hold high, inj_en, acq_up, acq_dn and lock low, lol high). The
flag arms at the first movement after reset. While the reference runs, the
3-bit count moves at least once in any 3 fb_clk cycles in every band, so 8
still cycles mean a stopped reference. When the reference returns, the ref_clk
side sees the synchronised flag, enters RESET and sets lol and ref_lost. Once
its own outputs are in the safe state it acknowledges, and only then does the
monitor release the flag, so no stale inj_en or lock can reach the IP. The
search then restarts. The logic bench stops the reference high and low.

Rules from the reviews
----------------------

Each rule below comes from a failing case found in a review of the plan or of
the first loop, and the logic keeps it.

Band search
    Each decision counts I cycles over 64 reference cycles, as four times the
    fb_clk count plus the Gray-coded divider state. Five decisions pick the
    band, and the last one chooses the nearer of the two bracketing bands.

Frequency acquisition
    The search's nearer band can leave up to half a band step of error, far
    beyond the PFD's capture. A ring slow by more than about 0.5% then gets DN
    alone and runs to vref_lo. So the acquisition brings the error well inside
    the capture range before the loop is closed.

Closing the loop (second review, S1)
    Before injection and the pump are enabled, the logic samples the divider
    state and the I/Q quadrant with REF, with the counter on I, and moves SEL to
    the last ring edge counted at REF, which REF trails and cannot lead past the
    window's opening. The pump stays off while the injection pulls REF into the
    window. Without this, the natural edge can start more than a select window
    away from REF. REF then lies outside SEL_PD for several periods, the PFD
    sees only one edge and drives VCTRL the wrong way, and the loop runs to a
    VCTRL end and then to a slower band. The model's lock time is swept over the
    starting phase and the prescaler's phase against I as well as over the
    reference frequency.

Lock and timeout
    Lock is declared after 16 consecutive cycles with no wide flag. Loss of
    lock is 4 wide flags within 16 cycles, or a stopped reference. If lock does
    not come within a timeout, the band steps toward the side where VCTRL sits
    (vhi or vlo) and the loop closes again. In this logic the step comes at the
    second timeout in a row, and the first re-acquires in the same band. The
    model showed why: a closing that misses the capture pins VCTRL even when
    the band is right, and a step at once sends the loop the wrong way.

Search failure (second review, S4)
    search_fail is set when an end band is reached with VCTRL pinned at the
    matching end. It is also set when the search ends in an end band whose
    count misses the target by more than VCTRL's reach plus the count
    resolution. Without the second condition, a reference below range can leave
    VCTRL near vmid, with as many DN as UP pulses as SEL slips through the REF
    waveform. Neither vhi nor vlo is then ever set, and the logic retries for
    ever. The logic bench has a reference below range at more than one duty
    cycle.

Offset trim (second review, S2)
    swap is launched, and early is captured, on the falling edge of ref_clk,
    half a reference period away from the SEL_PD window in which the arbiter
    decides. Each decision is paired with the swap value that was applied
    during its own window, at a fixed latency that does not depend on the clock
    tree. Captured on the same rising edge as the window, a decision can be
    read one cycle late at one corner and on time at another. One cycle of skew
    reverses every correction and drives the trim to an end code.

Arbiter offset (second review, S3)
    Swapping cancels the arbiter's own offset only while the offset is smaller
    than the jitter that the arbiter sees. With a larger offset, every error
    within about plus or minus that offset splits the decisions evenly, and the
    trim reports balance with the error still there. The arbiter's offset with
    its swap is therefore held to 2 ps over the mismatch seeds, and the model's
    trim runs with the worst seed's offset.

Reference loss
    A stopped reference drops inj_en, asserts hold, clears lock and sets lol.
    The search restarts when the reference returns.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Command
     - What it checks
   * - ``make -C rtl lint``
     - Verilator lint with every warning on. There are no warnings and no
       waivers.
   * - ``make -C rtl tb``
     - The directed testbench in Icarus against a clocked stand-in of the IP
       (``rtl/tb/``). It ends in ``checks = N``, ``listed misses = N`` and
       ``failures = N`` and exits non-zero on a failure. A listed miss is a
       check that fails at the stand-in's seed and stays in, printed as
       ``MISS (listed)``. ``TRACE=1`` prints every state change.
   * - ``make -C rtl reset``
     - The reset test, as the sign-off bench ``reset`` runs it
       (``benches/reset.sh``). It prints ``unknown_outputs = N``.
   * - ``make -C rtl synth``
     - Generic Yosys synthesis. It fails on a latch, a combinational loop or
       a cell that is not a plain gate or flip-flop.
   * - ``bash benches/logic.sh``
     - The sign-off logic bench. It closes the Verilated logic around the loop
       model at each corner, on the parameters in ``model/params`` that
       ``make params`` characterises, and runs the reference range, the band
       edges, both ends of the ring's range, a reference below range, a stopped
       reference, the starting phase, the prescaler's phase against I,
       clock-tree delays of early and swap, the worst arbiter seed and noise
       seeds. It lists every miss and ends in ``failures = N``. A case that
       fails and stays in as a listed miss is printed as ``MISS (listed)`` and
       counted in ``listed_misses = N``.

The directed testbench is development collateral, not a sign-off bench. Its
stand-in has an ideal ring with exponential band steps, a linear tuning law, a
first-order loop, a PFD that either captures or runs away, and an arbiter with
offset and Gaussian noise. It covers cold starts at 350, 400 and 425 MHz
(lock and trim within their cycle budgets, trim code within two LSB), a coarse
trim step, loss of lock in RUN, a reference stopped high and low, two
below-range references (end-band miss, VCTRL pinned at band 0), a PFD that
never captures, the overrides and the register reset values. Its divider
steps with the prescaler two ring periods after I while count_i is low. It also
compares the I-cycle position with the stand-in's count of divider steps at
every cycle. It does not
model SEL windows, pull-in or pump kicks at the first injection. Those are the
loop model's.
