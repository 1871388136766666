Design notes
============

Each entry is a failure met while the loop was built, with its cause and the
fix that is in the design now, or a plain statement that it is still open. The
development decks named here are in ``benches/dev/``.

Ring
----

Plan's band span cannot cover the corners
    With the plan's 4.6 to 8.5 GHz at tt (4.2% steps), ss_hot runs at 0.67 to
    0.76 of tt and ff_cold at 1.25 to 1.5 of tt, because the band capacitors
    move with the capacitor corner while device capacitance does not. The span
    at tt was widened to about 3.4 to 9.4 GHz (6.2% steps at vmid) and each
    band's reach over VCTRL to 11.5 to 13%, measured in ``ring_dev.sp``.

Loop gain twice the plan's
    The wider reach gives about 96 ps/V at 6.4 GHz (tt, band 10, ``loop``
    bench), against the plan's 35 ps/V. With 200 uA into 1 pF the loop gain G
    would be about 0.3. The loop capacitor was 2.5 pF, which put G near 0.14
    (it is now 2 pF, with a pump current scaled to match).

Output duty cycle
    With only the NMOS side starved, ckp ran at 36% duty. A tap inverter with a
    high switching threshold (3 n-fins, 8 p-fins) brings it to 47 to 53%.

SEL landed beside the edge it replaces
    The first closed-loop alignment run at tt showed SEL rising 20 ps after the
    feedback's rising edge and falling after its falling edge. Every divider,
    and so every SEL edge, is timed from ckp, so the place of SEL against the
    ring is set by where ckp taps the ring. ckp now taps the mux output, one
    stage earlier than before, and the replica output carries an equal dummy
    tap so that the natural edge still matches the injected one. The delay
    chain that then timed the TSPC gate was replaced later by the select gate
    (see "Select window from a fixed delay chain").

Select reached the mux 60 ps late
    The select receiver drove the 360 fins of mux and copy gates from 8-fin
    inverters through a slow overlap network, so the ref side opened 62 ps after
    SEL and the feedback side was off for only 10 ps. The receiver is resized
    (4, 16 and 32 fins) and the feedback select is the inverse of the early
    select, with the reference select the union of early and late copies. At tt
    the feedback side is now off from 28 ps before the replaced edge to 32 ps
    after it, and both selects still overlap high when SEL falls.

Ring slowed while REF was high
    The first injection stage was an AOI22 whose pull-up had the reference and
    select devices in parallel. With SEL low, a low REF added a second pull-up
    path, so the ring ran at 156.5 ps with REF low and 173 ps with REF high
    (tt, band 10). The closed loop then saw a 17 ps period step in every
    reference period and lost lock. Each branch is now a series pair like a
    clocked inverter, with the reference branch's enable next to the output.
    The period is 159.7 ps with REF either way, to within 0.01 ps.

Double SEL pulse from a distorted ckp
    A tap with the wrong inverter threshold gave ckp a 66% duty cycle, a 53 ps
    SEL, and in one trial two SEL pulses a ring period apart. The tap inverter
    (3 n-fins, 8 p-fins) is matched to the node that it taps, which gives about
    51% duty.

Operating point at ff_cold
    The ring's DC operating point does not converge at ff_cold. Every ring run
    starts with ``uic``.

Injected ring period 2.5 to 2.8 ps long
    The feedback branch of the mux had its data device next to the output and
    its enable at the rail. Feedback rises about 18 ps before the injected
    edge while the enable is still off, so its device charged the inner node
    ``mux_fb`` from ``inject`` to about 0.29 V, and that charge flowed back
    while ``inject`` fell. The slow tail of the fall delayed the next two
    stages by about 1.6 ps, so the half period after the injected edge came
    late (the stretch). Every branch of the mux, the replica and the SEL_PD
    copy now has its enable next to the output (attempt 4 of the period_error
    record was the first step of this change).

Injection error carried into the next period
    Each ps that the injected edge came late lengthened the next half period by
    about 0.44 ps (the transfer k), because the feedback branch stayed off until
    SEL fell, 20 to 40 ps after the edge, while the ring's other nodes were
    still moving. The feedback branch is now released by the injected edge
    itself. A latch is set when ``inj_edge`` has risen with feedback high
    inside the stage's window (``win``), and it turns the reference branch
    off and the feedback branch on until the window closes, so the mux cannot
    inject twice.

Latch load on the mux output
    The first latch had a 32-fin PMOS gate on ``inject``. Its gate capacitance
    followed the latch's state, which differs after an injected edge, and it
    lengthened the half period after the injection by about 3.3 ps at tt. That
    hid a stretch of the opposite sign. The latch now sits on ``inj_edge`` as
    an NMOS stack, with a matching gate on ``nat_edge``.

Feedback pull-up inner node
    With the enable beside the output in the PMOS feedback branch, its inner
    node was discharged by every natural fall of ``inject`` but stayed at vdd
    through an injected fall, when the enable is off. The rise after an
    injected edge then came 1.6 to 2.6 ps early (stretch -3.4 ps at tt, -4.9
    ps at ss_hot). The PMOS feedback branch has its data device beside the
    output, so its inner node sits at vdd whatever the enable did. The model
    bench at commit 8374cee gave a stretch of 0.14 ps at tt and 0.26 ps at
    ff_cold.

Feedback pull-up fought an early reference
    The PMOS feedback branch was turned off by a four-device guard once REF
    arrived with feedback low. The guard was too slow, so an edge forced at the
    window's opening fought the pull-up and the window opened only 3 to 8 ps
    before the natural edge at tt. The enable is now the NOR of ``sel_fb`` and
    ``ref_bar``, which turns the pull-up off together with the reference branch
    turning on. The chain step at commit 8374cee gives a window from 42.3 ps
    before to 67.1 ps after the natural edge at tt and 57.2 to 51.7 ps at
    ff_cold.

Reference edges kicked the ring's foot
    The reference branch's data device sits on the ring's starved foot, so
    every REF edge coupled into the foot. A REF fall in the third period after
    an injection shortened that period by 0.56 ps at tt, and the ring ran about
    0.1% slower with REF high. A device of the same size with its gate on the
    inverse of ``ref_in`` now sits on the foot, which cancels most of the kick
    and loads the foot alike with REF high or low. A foot of its own for the
    reference branch was tried first and moved the stretch to +1.8 ps at tt
    (+4.6 ps with a third-size foot), so it was not kept.

Replica edge early against the injected one
    The replica's copy of stage 2 drove only its wire, while ``ring2`` carries
    the band units, the fixed loads and stage 3, so the natural edge came
    about 1.25 ps late and the trim aligned the loop to it. The band units are
    now spread over ``inject``, ``ring2`` and ``feedback``, with copies on the
    replica's ``natural`` and ``natural_load``, and the replica carries a copy
    of stage 3, the same fixed loads and a small trim gate. The model bench at
    commit 8374cee gives -0.07, -0.26 and -0.12 ps at tt (lock band, band 0,
    band 15) and 0.03, -0.13 and -0.05 ps at ff_cold.

SEL_PD copy no longer framed the gated edges
    With band units on ``inject`` the mux delay follows the band, from about
    48 ps at 6.8 GHz to 58 ps at 5.6 GHz (``search`` bench, tt), while the
    SEL_PD copy ran on the supply and kept about 36 ps. The detector window
    then closed before late natural edges (sel_margin -7.4 ps at ss_hot). The
    copy now has a foot of its own from VCTRL and band units of a sixth of the
    mux's on ``sel_copy``, so that the window opens with the mux delay. The
    window closes when feedback falls, half a ring period after the replaced
    edge, through a gate that holds SEL_PD high from the copy's opening until
    that fall, because a copy alone could not give both a fall late enough at
    ff_cold and early enough at ss_hot.

Reference delay set by the band
    The benches that place REF from a delay measured with SEL held high used
    band 0. With band units on ``inject`` the delay from REF to ``inject``
    runs from 66 ps at ff_cold to 141 ps at ss_hot in band 0, and 59 to 92 ps
    in the bands near 5.6 and 6.8 GHz, so the ``search`` bench placed REF 21 to
    25 ps early at tt. The ``search`` and ``loop`` benches now take the delay
    in the band that they run. With SEL held high the release latch is held
    clear by the bench and the mux output starts high, as the ring leaves it
    before a window.

Second select pulse at ss_hot and 6.8 GHz
    The quadrant window closed on the next rise of ``sel_gate`` after an early
    injected edge, so the window latch let a second SEL pulse through one ring
    period after the first. The decode delay inverters in the TSPC block were
    made stronger, which moves the quadrant window earlier against the gate.

Stage window against its slot at 6.8 GHz
    The mux delay from feedback to the natural edge is 48 ps at 6.8 GHz, about
    two thirds of the half period, because the band units on ``inject`` make
    the mux the slowest stage. The stage's window must stay open past the
    natural edge for late references and close 20 ps before feedback falls.
    It closed at SEL's fall delayed by four ``sel_late`` inverters, about
    71 ps at ss_hot, so there it closed 93 to 96 ps after the replaced edge,
    a margin of -20.4 ps (commit c7723a0). Moving the band units off
    ``inject`` made the ring faster in every band (ring_low 6.82 GHz at
    ff_cold with the stage-2 and stage-3 units scaled by 1.5) and moved the
    select window against the ring, so it was not kept.
    The window is now a latch that SEL sets and that, once SEL has fallen,
    the replica's natural edge or the injected edge clears, so its close
    follows the ring at every corner (attempts 18 to 24 of the injection
    stage record). A gate with a PMOS on the slow ``natural`` closed 26 ps
    after the natural edge at ss_hot, so ``natural`` is read through a
    high-threshold inverter driving an NMOS pull-down. A fixed backup delay
    short enough for tt closed the window before the natural edge at ff_cold
    and 5.6 GHz, and one long enough stalled the ring for about 100 ps when
    an early REF swallowed feedback's rise, hence the clear from the injected
    edge. A faster select gate tap clocked the divider's window latch early
    enough after a short, early-injected period to give a second SEL pulse at
    ss_hot, and a faster opening turned on the reference branch's pull-up
    while ``inject`` was still rising, which moved the replaced edge by
    2.3 ps at ff_cold; neither was kept. SEL_PD's opening is set by
    feedback's rise through ``feedback_pd`` as well as by the copy.

Reference placed early in the search bench's window run
    The search bench times REF to ``inject`` with the reference branch
    selected and places REF by that delay. With SEL held high from the start
    of that deck the delay reads 77.5 ps at ss_hot and band 14, about 13 ps
    longer than in a window, where the stage opens just before REF. The first
    window's edge then came 15 to 16 ps early and SEL_PD's opening margin
    read 15.0 ps, while the second window, with REF 1.2 ps early, gave at
    least 20.1 ps on every edge (attempt 24 of the injection stage record).
    Starting REF 25 or 40 ps into the deck instead of 100 ps, or with
    feedback high as in lock, left the delay within 0.3 ps of 77.5 ps, and
    SEL rising 40 ps before REF let the ring's own edge come first, so the
    delay read 37.5 ps and every window closed before its injected edge
    (ss_hot, commit 5b2e730). The bench now runs the window deck a second
    time from the start that worked, with REF moved by the first window's
    miss (12.5 and 16.6 ps at ss_hot, under 3.4 ps at tt and ff_cold).

Transfer of early injections (open)
    The injection step's error is t_natural - t_injected, so a positive error
    is an early injected edge. At tt the transfer is 0.05 near zero error and
    about 0.3 up to 13 ps early, but 0.66 to 0.93 from 14 to 22 ps early
    (attempts 10 and 14 of the injection stage record). An edge that early
    falls while ``ring2`` and ``feedback`` have not finished their previous
    transitions, so the next two stages start from part way and their edges
    come early as well. Sharper stage edges or a window that opens later would
    reduce it, and neither has been tried.

Clock tap and the chain bench
    ``inject`` falls only to the starved foot, 0.14 to 0.19 V, so the clock
    tap's threshold sets the ckp duty. With a tap of 4 n-fins and 6 p-fins
    the CML divider followed its clock at 5.6 GHz at ss_hot, and with 6 and 4
    ckp stayed high there. The tap is now 5 and 5 fins (ckp 71.5% at ss_hot,
    65.1% at tt and 63.3% at ff_cold at 6.4 GHz, ``chain_select.sp``). The
    ``chain`` bench drew ``inject`` rail to rail at 50% duty, which inverted
    the tap's duty against the ring's. It now draws ``inject`` like the mux
    output, from 0.23 of the supply, rising over 0.36 of the period and falling
    over 0.38. The chain bench at ss_hot then divides from 5.20 to 7.25 GHz
    at both Miller wire loads (commit c7723a0).

Divider state pins read across a step
    The four edges of the divider state pins came 103.7 to 137.5 ps after the
    I rise at ss_hot, because bit 1 passes one more inverter and the TSPC
    outputs rise more slowly than they fall. The chain step read the slowest
    one, which opens the code-0 window, before it had changed. The state
    drivers were resized and ``s0b`` carries a matching load, which brings the
    four edges within 3.6 ps of each other at ss_hot (``tspc_state.sp``,
    commit c7723a0).

Chain step at the window
    The chain step estimates the divider pins' delays from their edges. The
    late edge at the window's close lengthens one ring period, and the pins
    follow it a chain delay later, so the step leaves out pin edges from a
    stretched ring period to two periods after it.

NAND injection mux too slow for the range
    The specification names a NAND reference-injection mux. Built of NAND2
    gates with the clocked-inverter stage's load on ``feedback`` and its drive
    into ``inject``, plus the inverter that keeps the loop odd, and with the
    same stages 2 and 3, band ladder, fixed loads and foot
    (``nand_mux.sp``), its ring reaches 5.60 GHz at ss_hot in band 15 with
    VCTRL at the supply, against 7.46 GHz for the clocked-inverter stage,
    and it does not reach 6.4 GHz there at all. The second gate level and the
    extra inversion cost about a quarter of the top frequency at every corner
    (10.08 to 7.64 GHz at tt, 13.15 to 10.04 GHz at ff_cold), and band 15
    switches no band capacitor in, so the ladder cannot win it back. With the
    extra inverter sized like stages 2 and 3 the top at ss_hot is 6.19 GHz
    and the bottom at ff_cold rises to 5.63 GHz. At 6.4 GHz the NAND ring
    draws slightly less (1.36 against 1.45 mA at tt), so the reason is range,
    not power. The ring keeps the clocked-inverter stage.

Miller divider
--------------

Quad gates tied straight to the outputs never divided
    The outputs were the cell's only differential state, and a symmetric
    one-state circuit cannot change sign, so only 5 to 30 mV of input
    feedthrough appeared. The flip pair now takes its gates from the outputs
    through a 20 kohm RC delay, while the hold pair is cross-coupled directly.

Free-running at rest near 8.5 GHz
    With its inputs held at mid-supply through the ring's drivers, the Miller
    divider oscillates at 8.54 GHz with 0.36 V of differential swing at tt and
    8.84 GHz at ff_cold, and rests at ss_hot (``make miller-curves``). At rest
    both switching devices conduct, and the cross-coupled pairs with the RC
    delay then have a loop of their own; the mechanism was not traced further.
    The ring has no stop, so in operation the divider is never at rest, and
    this is left as it is.

Stack starved at first sizes
    With lvt devices of 16 and 8 fins and 290 ohm loads the three-high stack
    drew 0.4 mA with the output common mode at 0.64 V. Wide slvt devices with
    340 ohm loads fixed it.

CML divider and buffers
-----------------------

State flipped at the clock crossing
    With equal track and hold switches, a slow clock left both latches partly
    tracking at the crossing and the master flipped. The hold switch is now
    three times the track switch.

Weak regeneration at ss_hot
    24-fin pairs at 750 ohm had a pair gain of 1.2 to 1.4. 32-fin pairs at
    1 kohm and 300 uA, a lower current density, regenerate at every corner.

No division at a high clock common mode
    At ss_hot with a 0.55 V common mode the tails rose until the latch pairs
    were in triode. The clock is now coupled through capacitors and re-biased at
    0.6 of the supply.

CML divider stops dividing below 5.3 GHz at ss_hot
    The chain bench sweeps the ring-like clock down from 7.8 GHz. At ss_hot the
    CML divider follows its clock instead of halving it below 5.34 GHz (a
    divide by 2 where 4 is due, fourth CI run of 2026-12-21), and in a wider
    development sweep it ran free near its own frequency below about 4.9 GHz.
    Following the clock is what both latches do when they track together at
    the clock crossing (the first entry above), so the 3:1 hold switch holds
    that off only down to a clock of about 2.7 GHz at the slow corner. The row
    division_low is met with 0.26 GHz to spare. With the Miller wire loads
    doubled the chain divides down to the sweep's end at 5.2 GHz; the cause is
    not traced. A larger hold switch was not tried for this limit.

CML divider fails with mismatch at ss_hot
    With the specification's mismatch on every device, 11 of 20 seeds of the
    ``iq`` bench do not divide by 4 at ss_hot. The Miller output reaches the
    CML clock in two steps: in the flip half period it moves only to about
    0.1 V differential and sags back to about 40 mV for 40 to 60 ps, and it
    swings to 0.4 V only when the hold pair regenerates. The CML latches' clock
    thresholds, set off zero by the 3:1 hold and track switches, lie near that
    shelf, so a latch waits at its threshold and a few millivolts of offset
    decide its state. In development runs of the iq bench with mismatch on one
    block at a time, the CML divider alone failed 11 seeds and every other
    block alone none. Seven changes were tried (iq_error attempts
    record). Wider ratios cut the failures to 1 to 3 seeds but move the
    threshold onto the slow part of the edge, where the dividing seeds reach
    3.3 to 4.3 deg. This is open.

TSPC divider and select generator
---------------------------------

No operating point
    The TSPC dynamic nodes float at DC, so a transient from the operating point
    failed. Benches start with ``uic`` and initial conditions on those nodes,
    which also serves as the start-up test from arbitrary states.

Gate opened too early
    With a 9-stage ckp delay chain the gate opened only 27 ps after the
    quadrant window at tt. The chain was tapped at its eleventh stage, and was
    later replaced by the select gate.

Select window from a fixed delay chain
    SEL's ring-rate gate came from a chain of 15 inverters (about 112 ps at tt)
    behind ckp, so the window did not follow the ring period over corners and at
    ss_hot the first window of the loop bench held no feedback edge. The ring
    now gives the divider ``sel_gate``, its feedback node inverted once, and a
    latch in the divider holds the decoded window while ``sel_gate`` is high.
    SEL therefore rises with feedback's fall and falls with the replaced edge,
    half a ring period wide at every corner. Four gates of absolute delay remain
    on the way to the feedback select and five to the reference select. The
    ``search`` bench measured sel_margin of 25.8 ps at tt, 21.4 ps at ss_hot and
    21.5 ps at ff_cold, the least of the 5.6 and 6.8 GHz bands (CI run of
    2026-12-21). At ff_cold the short delay limits the margin and at ss_hot
    the long delay at the fastest band does.

Band count lost below the Miller divider's range
    The search counted I cycles through the Miller and CML dividers, which stop
    dividing below about 3.7 GHz at tt and 5.2 GHz at ss_hot, so the ``search``
    bench miscounted 2 bands at tt and 13 at ss_hot. While count_i is low, ckp
    is now gated and divided by four in two TSPC flops, and an AOI22 mux clocks
    the Johnson counter from this prescaler instead of from I. The band count
    no longer passes the Miller divider, and no band miscounts at any corner.
    The prescaler draws 5.4 uA in lock and 24.6 uA during the search at tt
    (``lock_power.sp`` with probes on its sources). A count window in which
    count_i changes can be off by one state, so the logic discards it.

Select window held open by a high reference
    If REF is already high when the select window opens, the injection stage
    makes one edge and then holds the ring. Feedback cannot rise, so
    ``sel_gate`` stays high and the window latch keeps SEL high until REF
    falls. A reference that stops high then stops the ring and fb_clk, and the
    reference-activity monitor, clocked by fb_clk, never sees the loss (logic
    bench case stopped_high failed at every corner). A watchdog in the select
    generator now clears the held window: an RC (60 kohm and 10 fF, both with
    the corner's spread) discharges while SEL is high and pulls the latch low
    after about 0.6 ns at tt, 0.8 ns at ss_hot and 0.44 ns at ff_cold, at least
    3.6 times the widest normal window at each corner (``ref_stall.sp`` and
    ``tspc_dev.sp``). With REF stuck high the ring now stalls for at most the
    watchdog time once a reference period, so fb_clk keeps running. The loop
    model ends a stall at the earlier of REF's fall and ``stall_limit_s``,
    which the characterisation measures with REF held high.

SEL_PD copy stretched one ring period in sixteen
    The replica's load and the SEL_PD copy pulled down through the ring's own
    foot, so the copy's switching once a reference period moved the foot node.
    Both now pull down through a foot of their own (220 fins on VCTRL, 90 on the
    supply, as the ring's), which carries 70 uA at 6.4 GHz at tt. That current
    ran through the ring's foot before, so it is moved rather than added.

Enable could cut a select pulse
    In lock the reference edge sits inside the SEL window, so an enable from the
    reference domain can change in it. inj_en is retimed by a TSPC flop on I.

Closing on the counted edge walked in and stalled
    The pins lag the ring by about a ring period, so REF trailed the last edge
    they had counted at REF by 110 to 313 ps at tt, beyond the window's 58 ps
    late reach. Two to five windows then injected at their close with
    saturated DN pulses, which left the ring up to 25 ps a reference period
    slow, and REF then slipped past the window's opening and stalled the ring.
    At tt 12 of 48 cold starts closed two to four times, and lock took
    5.25 us. CLOSE then replaced the next edge when the frequency had just been
    counted (commit ef7846f), which the closing runs below showed to be no
    cure. The pump is now off while REF walks in.

Closing sampled the prescaler's frame
    With injection off the divider's counter counted the prescaler, whose
    phase against I is set at power-up and each time inj_en fell, and inj_en
    switched the counter to I as it enabled the select. Where the prescaler
    had not stepped at the sample, the pins read a state one short and SEL
    replaced a ring edge four periods early. The loop model set the pins from
    the ring count as if I always clocked the counter, so its cold starts
    never showed it. With the prescaler modelled, the logic of commit ade784b
    closed two or three times from every prescaler state on the hand-written
    tt parameters, and on the parameters of ``make params`` it closed more than
    once in 14, 4 and 12 of 48 cold starts at tt, ss_hot and ff_cold, with
    lock times of 6.44, 4.06 and 7.07 us (``model --mode summary``). With this
    logic every cold start closes once, in 2.21, 2.32 and 2.32 us. The counter now has its own select, count_i, which CLOSE
    raises two cycles before it samples the pins.

Walk-in with the pump on missed REF
    A quadrant sample places REF within a ring period, and the stage's window
    is narrower than that (94 to 116 ps at 6.4 GHz, characterisation of the
    closing sweep), so REF trails the window
    at many first injections. With the pump on, the natural edge's DN pulse in
    each window that REF trailed took VCTRL down by about 5 mV, and REF crossed
    the window in one or two windows and then led its opening. In the closing
    runs before the fix REF trailed the first window in 23 of 24 closings and
    no retry held lock (closing runs record). The logic now replaces the
    counted edge, which REF never leads, and keeps the pump off for 12 windows,
    in which each window that REF trails delays the ring by the window's late
    reach (58.4, 65.4 and 55.1 ps at tt, ss_hot and ff_cold) with VCTRL held.
    In ``make closing-sweep`` REF was inside from the fifth window or earlier
    in all 24 closings, inside the first window with the pump on, and every
    closing held lock (closing runs record).

A walk in quadrant 0 changed the frequency
    acq_dn is 13 to 23% stronger than acq_up, so every walk left VCTRL 2 to
    3 mV low whatever its sign, and after two walks at ff_cold the ring was
    20 ps a reference period slow at closing. After the first walk the logic
    now counts once more over a fine window and corrects.

PFD and arbiter
---------------

Kit flip-flops too slow to simulate
    One DFFHQNx1 of the kit's extracted netlist costs about 1.2 s of CPU per ns
    of transient, which would make the closed loop several times slower. The
    PFD and arbiter use hand-written transistor flops and gates of the same
    function.

Wide sample lost its charge
    The dynamic wide sample shared charge with the capture flop's master node.
    It is buffered by an inverter.

Arbiter capture too early
    The latch let go when SEL_PD fell, before its output had settled. The
    capture is taken two inverters later, with the gate held open past it.

Arbiter lost a decision at ss_hot
    The capture clock came two inverters after window close, but at ss_hot the
    latch decided after the master had closed, and the latch reset on the
    ring's falling edge. The latch inputs now hold themselves until the gate
    closes, and the master closes four inverters after window close.

Lock window drifted over the corners
    The wide flag's window was set by rvt gate delays and grew from 9 ps at tt to
    over 18 ps at ss_hot. An RC between two gate-matched paths sets it now
    (about 6.5 ps at tt and 8.5 ps at ss_hot). At ss_hot the flag then read
    "not wide" at -14 ps while it read wide at -12 ps, because the flag and the
    window close arrived together. The PFD that replaced it presets the flag to
    wide as the window opens and samples it when the later edge arrives, so the
    flag no longer races the window close. It is monotonic in the error, with a
    lock window of about 7, 8 and 5.5 ps at tt, ss_hot and ff_cold
    (``pfd_dev.sp``).

PFD missed edges early in the window
    In the closed loop an injected edge 20 ps after SEL_PD opened gave no UP
    pulse, because the set flops recharge their first node only after the
    window reset is released. The loop saw DN alone and ran away. SEL_PD is now
    taken from the early select and opens about 37 ps before the edges at tt.
    In the PFD now in the design the set flops' first node precharges whenever
    the input is low, even in reset, so an edge is caught as soon as SEL_PD
    rises, and an input already high at the opening sets the flop there. It
    gives a
    correctly signed pulse for errors from -150 to +70 ps (``pfd_dev.sp`` at
    the three corners).

Slow precharge at ss_hot
    The set flops recovered too slowly after the window opened, so the earlier
    edge was cut and a 1 ps input read as about 6 ps. The precharge PMOS and the
    reset NAND are 3 fins.

Charge pump and bias
--------------------

Pump started with its UP source off
    In the first closed-loop runs every window lowered VCTRL by about 4 mV,
    even when only UP fired. Started from zero, the replica amplifier's output
    (pbias) sat near the supply, so the UP source was off and the dump node
    at ground. The amplifier's tail of a few microamperes slews the 3 pF
    compensation capacitor at about 2 mV/ns, so it needs over 100 ns to reach
    its working point. The loop bench starts the pump's internal nodes at the
    operating point for the start voltage, and the amplifier's tail now carries
    20 uA, which slews the compensation in about 10 ns. From a dead supply with
    hold asserted, the dump node tracks VCTRL within 1 mV after 24.8 ns at tt,
    43.9 ns at ss_hot and 15.6 ns at ff_cold (``pump_dev.sp``), well inside
    the 5 times 64 reference cycles of the band search that come before the
    pump first acts. Leaving hold moves pbias by at most 0.26 mV.

Settle runs stopped at the bias core's nodes
    At ff_cold the settling runs stopped with a timestep too small at the
    PTAT core's diode node ``ptn``, its start-up node ``kick``, the pump's
    bias line ``ibias_cp`` or ``inj_edge``, at times from 1.1 to 43.6 ns. The
    bias alone is quiet at ff_cold (20 ns transient from its operating point,
    ``ptn`` and ``kick`` constant). A 0.1 pF capacitor on ``ptn``, Gear's
    method, trtol 1, gmin raised, itl4 at 100, looser absolute tolerances and
    step limits of 10 to 25 ps each moved the stops without removing them,
    and Gear's method also moved the stand-in's select window at ss_hot by
    2.4 ps. With the step limit at 5 ps, against 20 ps before, the run from
    +20 ps held 10 cycles in 51 CPU s, and at 2 ps in 93 CPU s, as the loop
    bench's runs at 2 ps do. The settle runs now take a 5 ps limit, and 2 ps
    after a stop; at commit 4d1b373 they held 10 cycles from both starts at
    every corner at the first limit. The 0.1 pF capacitor stays, as a pole
    near 0.1 GHz on the core's diode node.

Replica loop gain too low
    With the OTA current fed into a PMOS diode the dump node settled 21 mV below
    VCTRL. A five-transistor OTA drives the PMOS gate directly, compensated by
    2 kohm and 3 pF.

Comparators 46 mV off
    The first stage rested well above the second inverter's trip point. A second
    stage that copies the load device puts the trip points within 2 mV of the
    references at tt.

Steering switches leaked at 125 C
    slvt switches leaked about 100 nA onto VCTRL. lvt switches cut it to 37 nA.

Offset DAC step three times the plan's
    The first offset DAC added its current only during the pump's on-time, so
    its step rode on the pulse width and came to 0.55 to 0.7 ps a code. The DAC
    is now a steady current into VCTRL of about 20 nA a code (l=60n units
    mirrored from 0.625 uA), which the loop balances with a static phase
    offset. Over all 128 codes at vref_lo, vmid and vref_hi the step is 0.16
    to 0.26 ps at tt and ff_cold and 0.18 to 0.57 ps at ss_hot, with no code
    out of order at any corner (``pump_trim.sp``). At ss_hot the sink units
    lose their binary weighting (unit 0 gives 12.8 nA against a mean of
    18.9 nA), which is open.

Operating point lost at ff_cold for some trim codes
    The trim decode used stacked NAND and NOR gates, which left a node between
    two off devices for many codes. At ff_cold such a node is held only by
    leakage, the first Newton step drove the device model to NaN, and gmin and
    source stepping then failed too. The sign bit now passes the inverted code
    bit through transmission gates with a pull to the off level, so every
    decode node has an on path at every code. The 1 Mohm from dump to VCTRL,
    added earlier for the same failure, did not cure it and put 1 to 3 nA onto
    VCTRL, so it is removed. With VCTRL exactly at a reference, where a
    comparator sits at its trip point, 3 of 384 operating points still fail
    at ff_cold (``pump_op.sp``).

Hold settling with the larger loop capacitor
    Hold settling was first measured with a 1 pF loop capacitor. With 2.5 pF
    and the present reference ladder, VCTRL reaches vmid within 1 mV from
    either reference in 13.3 ns at tt, 18.8 ns at ss_hot and 9.0 ns at ff_cold
    (``pump_dev.sp``), inside the 20 ns goal. The loop capacitor is now 2 pF
    (see "Loop gain followed the passives").

Loop gain followed the passives
    The pump's current was mirrored from a resistor reference, so it followed
    1/rscale while the loop capacitor followed cscale. ICP/C was 0.73 of tt at
    ss_hot and 1.45 at ff_cold, and with the ring's gain G ran from 0.070 at
    ss_hot to 0.248 at ff_cold, under the plan's floor at one end and near the
    bandwidth limit at the other. The pump now runs from a PTAT core in the
    bias block (kT/q ln 8 across 27.5 kohm), whose current rises from ff_cold
    to ss_hot about as the resistor and capacitor product does, so ICP/C is
    within 11% over the corners. The CML and ring bias currents still come
    from the resistor reference. With the old ring, G at the trim point became
    0.094, 0.092 and 0.194 (model bench at ss_hot, tt and ff_cold). At ff,
    125 C and 0.665 V the PTAT current moves G the wrong way, to 0.244 at that
    crossing's lock point.

UP headroom at ss_hot
    With the PTAT current at full level the UP path ran out near vref_hi at
    ss_hot: the dump node sat 27.8 mV below VCTRL, with 11% mismatch and
    -2.3 ps of offset. The pump current and the loop capacitor are both scaled
    to 0.8 (2 pF), and the UP switches and source are wider (24 and 140 fins).

Core start-up at ff_cold
    The PTAT core has a second solution with no current, so a subthreshold
    PMOS lifts a start node that pulls the core's PMOS gate down. With that
    PMOS gated from pref, the pump's comparator edges coupled into the stiff
    resistor reference and the hold run at ff_cold stopped with a timestep too
    small. Its gate is on vref_hi. From rest the pump current is within 1% in
    59, 35 and 80 ns at tt, ss_hot and ff_cold (``bias_dev.sp``). The pump
    decks' operating points at ff_cold remain fragile: plain Newton from zero
    gives NaN and gmin stepping completes only for some bias variants, which
    is open.

Simulator traps
---------------

Uneven start of the coupled clock skewed I against Q
    The CML divider's clock is AC-coupled and re-biased through 50 kohm, and the
    CML-to-CMOS inputs are coupled too, with time constants of 2 to 5 ns. Started
    from zero, or from unequal initial voltages, the coupling capacitors carried
    a 0.1 V offset for several ns. Q then lagged I by 70 ps instead of 152 ps,
    and at low bands the chain divided by 2 instead of 4 (the first ``search``
    run at tt miscounted bands 0 to 7). The closed-loop and search decks now
    start these nodes at their operating points, balanced to within 30 mV, and
    the chain then counts right from the first nanosecond. The first version of
    the ``miller`` bench kicked the Miller outputs 0.1 V apart to start them,
    which its operating point copied onto the CML clock's coupling capacitors,
    and at ss_hot the CML divider then followed its clock for the whole run at
    5.6 GHz. The kick is now 30 mV, with the CML clock nodes started balanced.

``.param`` inside ``.if`` is not conditional
    ngspice takes the last definition whatever the condition, so a bench ran at
    the wrong supply. Benches select a corner by explicit lines, and the command
    benches take every corner value from the sign-off header.

Supply step under uic
    With ``uic`` every node without an initial condition starts at zero, the
    supply node included, so the supply's first step coupled 0.7 V into every
    capacitor to vdd and threw the pump's compensation node above the supply.
    The closed-loop deck gives the supply node its level as an initial
    condition.

Title line of an included block
    ngspice reads the first line of an included file as a device when it is not
    a comment. Every block file starts with a ``*`` title line.

Vectors lost between transients
    Each ``tran`` in a control block makes a new plot, and a ``let`` vector of
    the previous plot is gone from it ("no such variable"). The injection step
    carries values from one run to the next as strings (``set x = "$&v"``).

awk names that are built in
    ``-v close=...`` stops awk at run time, because ``close`` is a built-in
    function, and mawk reads ``printf ..., a > b ? c : d`` as an output
    redirection. The scripts use other names and parenthesise conditionals in
    ``printf``. In the phase-domain stand-in, new nodes named ``qa`` and ``qb``
    met the subcircuit's port ``qb``, so they are now ``shifted_a`` and
    ``shifted_b``.

Held operating points at ff_cold
    The ring noise deck holds ``inject``, ``ring2`` and ``feedback`` at each of
    ten phases and solves the rest of the ring. At ff_cold the operating point
    failed at two phases, after gmin stepping, source stepping and a transient
    operating point, so the deck gave 88 of its 110 rows and the model bench
    stopped. With 1 Tohm from every node to ground (``rshunt``) one phase still
    failed. With 10 Gohm all ten solved, with no noise row moved by more than
    2 ppm, until the bias block changed: then phase 0.9 was found by the
    transient fallback and gave 400 times its neighbours' noise, flat over
    frequency, where 100 Gohm or no shunt gave a normal row. The phases now
    run plainly in one deck, and a phase whose operating point fails or
    needs the fallback there runs again in a deck of its own, with 100 Gohm
    and then 10 Gohm shunts. VCTRL's gate current and load, which the shunts would swamp
    (about 40 pA a node), are taken without them.

Loop model and characterisation
-------------------------------

Band plates pumped through their off switches
    A band capacitor's plate under a high node started at 0 V and was pumped up
    through its off switch for tens of periods, so the ring ran 0.3% slow in
    the first nanoseconds of every ring-table run. The characterisation now
    starts each plate at its node's level, and the second period is then
    within 0.001% of the settled one, and ``ring_table.sh`` starts them so
    too.

Band plates drifting through the transistor runs
    At ss_hot the trimmed run drifted before its phase step and held about
    4.8 ps late after it, while VCTRL rose by 0.5 mV a cycle. The ring itself
    slowed by 0.37 ps a period over 30 ns. The lower plates of the off band
    units leak down through their switches until their lowest point nears
    -0.1 V, where the switch conducts backwards, and at 125 C that takes
    hundreds of nanoseconds from the levels above. The loop tracked the ramp
    with an error of the ramp over G. The loop bench now finds each plate's
    settled level by bisection on its drift in short free-running runs,
    starts its transistor runs there and fits the lock point again with
    them. At ss_hot the lock point moved from 0.4005 to 0.4114 V, and the
    trimmed run then held within 0.2 ps before and after the step. The
    characterisation still starts the plates at their node's level, which
    is on the pending list. In the chip the plates settle during the band
    search and acquisition.

Lock point off by 25 mV
    A three-point fit over the band's whole tuning range missed the 6.4 GHz
    voltage by 25 mV because the tuning curve bends. The lock point is now
    measured 20 mV either side of the first guess and solved through the
    nearest three points.

Operating points at ff_cold
    The ring at band 15, the reference path with SEL high, the offset DAC at
    its most negative code and the PFD on its own had no DC operating point at
    ff_cold. These runs start from zero, and the DAC's currents come from one
    transient that steps through the codes.

Injection sweep short of 20 ps early at ss_hot
    At ss_hot the select window at ``inject`` opens 23.7 ps before the natural
    edge, so with the sweep's 5 ps guard the edge aimed 23 ps early came
    18.9 ps early and the sweep stopped short of its span. The sweep now widens
    the window about any edge that comes within the guard of its opening, as
    it already did at its close, and the window's own reach is left to the
    select margin and lock rows.

Settle bench's sweep in a window of another ring
    Without a chain step of its own the settle bench placed its injection
    sweep in a fixed window from an older ring at tt (46.7 ps early, 19.9 ps
    late). At ss_hot, where SEL's fall reaches the window's close 118 ps later,
    that left SEL a 19 ps pulse, no window opened, and two points of the sweep
    gave the same error. The settle bench now runs the chain step and places
    the sweep in its window, as the model bench does. Its own band search
    took band 14 at 0.27 V at ss_hot, where the characterisation takes band
    13 at 0.40 V, and there the chain step found no edge at the window
    opening on the latch-window stage (CI run on commit 3ed9514). The settle
    bench now takes the characterisation's band and runs the chain step and
    the sweep at its lock point; at ss_hot it then started at 20.2 and
    -19.8 ps and held 10 cycles from each (commit 3ed9514 with this change).

Stand-in's select fit at ff_cold
    The settle bench moves the stand-in's six window edges by their misses
    until each lies within 0.5 ps of the transistor's. At ff_cold the mux
    opening moved by up to 1.7 ps from pass to pass while the fit moved it by
    0.3 ps, so four passes gave 2.66, 0.67, 0.96 and 0.72 ps. The fit now runs
    up to six passes and takes the best if it lies within 1 ps. At ss_hot
    (band 14, 0.27 V) the transistor's mux window closes 89.2 ps after the
    replaced feedback edge, past the next feedback fall, and the stand-in's
    close stayed at 87.6 to 87.7 ps however its parameter moved, so the fit
    ended 1.43 ps off and the settle bench stopped there. That was the stage
    before the window latch, whose close missed ``sel_margin`` at ss_hot;
    with the latch and the characterisation's band the fit converges there.

Trim step read as 0.02 ps a code
    The trim fit took the DAC's charge in one window, which suited the first
    DAC that switched with the pump. The present DAC is a steady current, so
    its offset is fitted as the current's change over a reference period
    against the pump's charge per unit error, about -0.23 ps a code at tt.

Reference high at the window's opening stops the ring
    With the select gate taken from the ring's feedback, SEL ends with the
    replaced edge. When REF is already high as the window opens, the injection
    stage makes one edge at the opening and the ring then stands still until
    REF falls, with SEL held high. The detector sees the injected edge alone and
    pumps UP for about 1.4 ns (about 0.1 V). The model follows this with stall
    figures measured at each corner. A reference that stops high also stops
    fb_clk, so the reference-activity monitor cannot see the loss (logic bench
    case stopped_high).

Select code off by two
    The model took sel_code s to replace the edge after which the divider's
    pins show s, but the present divider replaces the edge after which they
    show s + 2, at every corner. The model has a ``replaced_shift`` figure
    measured from the blocks, and the logic's default sel_offset is 14, which
    places SEL on the last edge counted at REF so that REF trails the opening
    and never leads it. With 15 a reference of 215 MHz at tt stalled the ring
    and took 5.6 us to lock.

Reference timed with the window elsewhere
    The reference's delay to ``inject`` depends on where the window lies and on
    the error itself (a local slope of up to 1.6 at ss_hot), so aiming the
    injection sweep from a run with the window elsewhere put both inner points
    on one side of zero. Each point is now aimed with the window in place, by
    two runs and a secant.

Stretch read 0.26 ps low
    Interpolated between points at -2.5 and +2.5 ps, the stretch at zero error
    read 0.26 ps low at tt, because the curve bends near zero. The inner points
    of the sweep are aimed at -1 and +1 ps.

Shift taken one period after the injection
    One ring period after the injected edge the ring's shift has not settled
    (up to 0.56 ps off at tt), while two to five periods after it agree within
    0.001 ps. The step takes the shift two periods after the injection and
    checks at the sweep's ends that a third moves it by under 0.05 ps. The
    first replica edge after the start also lies 0.065 ps off the settled ones,
    so the replica offset takes the last rise of its run.

Reference path noise held by a floating node
    ``mux_ref`` floats near vdd less a threshold before the reference edge, so
    a charge kicked onto it stays until the edge (0.4 to 0.7 ps per fC). Its
    noise is bounded by kT/C rather than by the edge's window, and the first
    edge after a ``uic`` start lies 0.08 ps off the later ones, so the quiet
    reference is taken from later edges.

Acquisition pumped the wrong way at large leads
    The model's detector rule pumped DN for an edge that led the window by more
    than the capture range, while the PFD gives a correctly signed pulse for
    leads up to 70 ps. At ss_hot the lowest band then never locked in the
    model. The model now uses the pulse table measured on the PFD.

Transistor loop
---------------

Injected error alternated from cycle to cycle
    The injected edge carries part of its error into the ring's later edges
    (the transfer k). At tt the half period after the injected edge moves by
    0.56 to 0.78 ps for each ps of error, and the next period by a further 0.3 to 0.5 ps, so the next error
    falls by k times this one, with k about 0.6 near lock and above 1 between
    10 and 17 ps. Started at the lock window's edge the errors alternate (8.1,
    13.5, 5.4, 13.2, 3.3 ps) and the even cycles stay wide for about ten cycles.
    The ring's injection stage and its select timing set k; the bench presets
    VCTRL where the ring itself would hold the start error (k = 0.7), so that a
    dead pump keeps its error and a live one must correct it.

First reference edge placed 2.7 to 4.4 ps off
    The edge was placed from the mux's feedback delay and from a reference deck
    that holds SEL high, while the PFD compares the replica's edge and in the
    loop SEL rises about 20 ps ahead of the reference, whose edge also couples
    into the ring. Each run now places the edge by two short runs up to its
    first window with the edge in place; above about 10 ps the reference meets
    SEL still opening and the window moves by 1.2 to 4 times the edge.

A window with REF held low kicked VCTRL
    The alignment window at 1.44 ns saw the natural edge alone and moved VCTRL
    by 1.7 mV, about 2 ps of error a cycle, before the first reference edge at
    3.95 ns. Runs now start the reference at the first window after 1 ns, which
    also saves 2.5 ns a run.

Model agreement sampled ckp
    The VCTRL samples for the phase-step comparison took column 7 of a wave
    whose VCTRL is column 8. Columns are now found by name.

Reference deck stopped at ff_cold
    From zero (uic) the bias diode node pref stalled the first step, and the
    ring's own operating point does not converge at ff_cold. The deck and every
    loop deck now start the bias nodes at the operating point of the pump deck.

Integration step
    Against 1 ps, a 2 ps step moves a free-running ring period by 0.07 ps and
    the first injected error by 0.01 ps, 3 ps moves the period by 0.17 ps, and
    at 5 ps the dividers start wrongly (first window at 0.82 ns, period
    160.2 ps). The loop runs use 2 ps.

A dead pump still corrected a positive start
    With both main pump sources tied off, VCTRL still rose by about 1.1 mV at
    every window, at the fall of SEL_PD (tt, the dead-pump record),
    about 1.2 ps of error a cycle. From +9 ps that kick alone gave a
    correction of 76% and 9 held cycles, so the fault was not caught. The edge
    run now starts at -9 ps, where the kick works against the correction, and
    the kick itself is listed for the ring and pump owners.

Lock at ss_hot took more than 15 cycles
    With G about 0.07 at ss_hot, the error from -9 ps first grew to -10.8 ps
    and the wide flag cleared only at cycle 8, so the edge run of 15 cycles
    held lock for 8. The edge run now goes on until it has held lock for 10
    cycles, as the logic counts it, or has run 20; at ss_hot it held 10 by
    cycle 17 (attempt 6 of the lock attempts record). The low G itself is on
    the pending list.

First window at 3.4 ns at ss_hot
    Every transistor run waits with REF low for its first select window after
    a start time. At ss_hot the dividers' first window after 1 ns came at
    3.4 ns, one whole reference period after a window at 0.86 ns, so each of
    the ten runs of the bench there paid 2.5 ns for nothing. The start time is
    now 0.8 ns, which moves only the ss_hot runs.

Trimmed run not settled before its phase step
    The loop bench presets VCTRL where the period table's free-running ring
    would hold the start error. In the closed loop the select windows and
    REF's high halves slow the ring, so at tt the trimmed run's error moved
    from -0.17 to -2.92 ps in its first cycle and was still at -1.7 ps at the
    step, and ``period_error`` had no figure. A two-cycle run at the trimmed
    start now gives that move, and the trimmed and untrimmed presets are
    lowered by it (1.9 mV at tt). The trimmed run then held -0.17 to
    -0.30 ps before the step, with a period error of 0.77 ps. The edge run
    keeps the table's preset, so that a fault that moves VCTRL still shows in
    the lock rows.

Behavioural loop
----------------

Ring stand-in remembered the injected edge
    A stand-in stage whose RC time constant (53 ps) exceeded its delay (26 ps)
    ran on from unsettled nodes after an early injected edge, and the loop lost
    a window. Each stage now ramps afresh at every edge. The transistor ring
    obeys the same rule: each stage settles within half a period less the
    injected error.

Wide flag missed errors up to 17 ps
    A flag on pulses longer than the reset delay plus 8 ps never fired, because
    the window reset and the reset delay end both pulses at about the same time.
    The flag compares the UP and DN leading edges instead.

Stand-in select window misplaced
    From -20 ps the reference arrived after the stand-in's window had closed,
    because the behavioural ring derived its mux select and SEL_PD from SEL
    through one of its own stages. The stand-in's mux window, SEL_PD and SEL
    are now placed about its feedback's edges at the offsets that a transistor
    run of the ring and dividers measures at each corner (``select_fit.sp`` in
    the settle bench), and moved by their misses until every edge lies within
    0.5 ps of the transistor's.

Reference placed tens of picoseconds off
    The VCTRL preset for a 20 ps start moves the ring's phase by about 1.25 ps
    a period, so an alignment run at the lock voltage placed the reference
    tens of picoseconds off by the first window. A run with REF low now finds
    that window's natural and replaced edges at the preset VCTRL, and the
    reference is placed the error ahead of the replaced edge and corrected
    once. The transistor run's first error still lands 0.8 to 1.5 ps from the
    placed value at every corner.

Settling deck without an operating point at ff_cold
    The settling deck's operating point did not converge at ff_cold. Every
    settling deck starts with ``uic``, with bias, PFD, arbiter and pump taken
    from their own operating point.

SEL blended reference and feedback
    The analog-to-digital bridges' unknown band from 0.45 to 0.55 of the supply
    left the stand-in's SEL at mid-rail for about 2 ps at each edge. The
    bridges now switch at mid-rail with no unknown band.

Settling run's cost
    The ring stand-in of three behavioural stages needed a truncation tolerance
    of 0.3, which forced steps of about 1 ps, and each step cost about 17 ms
    with the transistor PFD, arbiter and pump: 23 to 35 CPU-minutes a corner
    (first CI run of 2026-12-21). The ring and dividers are now one stand-in in the
    phase domain (``model/behavioural/ring_phase.sp``): an integrator counts
    ring periods from each injected edge, and the windows and edges are smooth
    functions of that count, so the simulator steps finely only around each
    window. In development runs of the settle bench (``signoff sim ... settle``
    on this landing's blocks) a settling run took 96 and 95 CPU seconds at tt,
    121 and 121 at ss_hot and 71 and 71 at ff_cold, against 700 to 1200 before,
    with 10 cycles held from +20 and -20 ps at every corner. The stand-in's
    injected edge then reset the phase fully (it now takes the measured shift
    of the injection step). The transistor run
    that the stand-in's window is fitted to now takes a 2 ps step, which moved
    its window edges by at most 0.2 ps against 1 ps at ff_cold and halved its
    cost to about 60 CPU seconds.

Phase stand-in: release timed by a bridge
    The first version released the next integrator from a digital flip-flop
    clocked through an analog-to-digital bridge, which sees an edge at the
    first time point past it. The release moved by up to a step, and the
    steady injected error wandered by 2 ps from cycle to cycle at a fixed
    VCTRL. The mux's own analog level now releases the integrator, and the
    logic only takes over once the edge is in.

Phase stand-in: a cleared count crossed the windows
    Clearing an integrator from 17 periods back to zero swept its count through
    the window at 16, which made a second injected edge and a false natural
    edge. Each integrator's windows now count only while it counts, and it is
    cleared from 5 ps after its count ends.

Phase stand-in: sharp edges into the output buffers
    Output edges of 0.3 ps into 8 ps buffers were timed by the step at which
    the simulator met them: at a fixed VCTRL the error came 1.2 ps short of 16
    periods less 2.5 ns for a positive error and not for a negative one. Every
    edge is now a smooth function of the count (about 5 ps from 10 to 90%)
    into a 4 ps buffer, at a truncation tolerance of 0.3. In a development
    deck of the stand-in alone at tt's lock point, the injected error at a
    fixed VCTRL held within 0.05 ps from cycle to cycle and lay within 0.05 ps
    of 16 periods less 2.5 ns at the lock voltage and 10 mV either side.
