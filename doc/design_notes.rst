Design notes
============

Each entry is a failure met while the first loop was built, with its cause and
the fix that is in the design now. The development decks named here are in
``benches/``.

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
    would be about 0.3. The loop capacitor is 2.5 pF, which puts G near 0.14.

Output duty cycle
    With only the NMOS side starved, ckp ran at 36% duty. A tap inverter with a
    high switching threshold (3 n-fins, 8 p-fins) brings it to 47 to 53%.

SEL landed beside the edge it replaces
    The first closed-loop alignment run at tt showed SEL rising 20 ps after the
    feedback's rising edge and falling after its falling edge. Every divider,
    and so every SEL edge, is timed from ckp, so the place of SEL against the
    ring is set by where ckp taps the ring. ckp now taps the mux output, one
    stage earlier than before, and the replica output carries an equal dummy
    tap so that the natural edge still matches the injected one. The TSPC gate
    is taken from tap c15 of its ckp delay chain.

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

Miller divider
--------------

Quad gates tied straight to the outputs never divided
    The outputs were the cell's only differential state, and a symmetric
    one-state circuit cannot change sign, so only 5 to 30 mV of input
    feedthrough appeared. The flip pair now takes its gates from the outputs
    through a 20 kohm RC delay, while the hold pair is cross-coupled directly.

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

TSPC divider and select generator
---------------------------------

No operating point
    The TSPC dynamic nodes float at DC, so a transient from the operating point
    failed. Benches start with ``uic`` and initial conditions on those nodes,
    which also serves as the start-up test from arbitrary states.

Gate opened too early
    With a 9-stage ckp delay chain the gate opened only 27 ps after the
    quadrant window at tt. The chain is tapped at its eleventh stage.

Enable could cut a select pulse
    In lock the reference edge sits inside the SEL window, so an enable from the
    reference domain can change in it. inj_en is retimed by a TSPC flop on I.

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
    (about 6.5 ps at tt and 8.5 ps at ss_hot). At ss_hot the flag still reads
    "not wide" at -14 ps while it reads wide at -12 ps, which is open.

PFD missed edges early in the window
    In the closed loop an injected edge 20 ps after SEL_PD opened gave no UP
    pulse, because the set flops recharge their first node only after the
    window reset is released. The loop saw DN alone and ran away. SEL_PD is now
    taken from the early select and opens about 37 ps before the edges at tt.
    A PFD that catches an edge 8 ps after the window opens was simulated but is
    not merged.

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
    its working point. The loop bench now starts the pump's internal nodes at
    the operating point for the start voltage. The slow start is on the
    pending list for the design itself.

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
    the chain then counts right from the first nanosecond.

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
