Design review
=============

The findings below come from the design review of the plan, which read only the
specification and the plan, before any circuit work. Each finding is a case
worked through the plan, and the plan was changed to answer it. A second reading
of the plan added the cases S1 to S4, and the review of the first locked loop
added L1 to L7. The divider benches added D1 to D3, and the closing runs C1. The last column names the test or run that covers the case today, and says
so plainly where none exists yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - A single SEL both switched the injection stage and windowed the PFD. The
       gated edges leave the injection stage one stage (26 ps) later, so a centred
       SEL left a 12 ps pulse and at its early limit none. A lost edge then held the
       tri-state PFD for a whole reference period.
     - high
     - The PFD and arbiter take SEL_PD, which is SEL delayed through a copy of the
       injection stage. The PFD resets both outputs when SEL_PD falls.
     - ``search`` bench row sel_margin at every corner, SEL at the injection
       stage's inputs and SEL_PD at the gated edges, at the bands that serve
       5.6 and 6.8 GHz: 25.8 ps at tt, 21.4 ps at ss_hot and 21.5 ps at
       ff_cold (CI run of 2026-12-21).
   * - R2
     - A 32-cycle count of fb_clk resolves 3.1%, close to the 4% band step, so the
       search could keep a band that needs VCTRL outside its range and never lock
       while search_fail stays low.
     - high
     - Count I cycles (four times fb_clk plus the Gray-coded divider state) over 64
       cycles, 0.4% a count, with a fifth decision between the two bracketing
       bands. vmid sits at the centre of the usable range.
     - ``logic`` bench cases mid_rail and below_mid_rail (a target at a band's
       mid-rail frequency and 0.7 of a step below it) at the fitted parameters
       of each corner, which expect the band and lock.
   * - R3
     - Binary-weighted band capacitors give unequal steps (5.7% at the slow end,
       3.2% at the fast end), so the fast bands do not overlap and no band covers a
       400 MHz reference at ss_hot.
     - high
     - 15 thermometer units with geometrically growing capacitors, each band's
       reach sized from the largest step at ss_hot.
     - ``ring`` bench rows ring_low, ring_high and band_overlap at every corner.
       The crossings are not run yet.
   * - R4
     - UP/DN mismatch with VCTRL away from mid-rail gives 6 to 15 ps of static
       offset, beyond a small subthreshold DAC, and a nominal loop run never shows
       it.
     - high
     - Replica-bias UP/DN matching with the dump node following VCTRL, and a 7-bit
       DAC of about 1 uA per LSB acting during the pump's on-time. An end code is
       a trim failure. The DAC was later made a steady current of about 20 nA a
       code (design notes).
     - Pump development bench (UP/DN mismatch over VCTRL at three corners), and
       ``pump_trim.sp`` over all 128 codes at three corners (range about
       +-13 to 16 ps, no code out of order). The trim range against mismatch
       seeds and the crossing loop run at ss_hot are not built yet.
   * - R5
     - A bare cross-coupled NAND2 arbiter holds its decision only while both inputs
       are high, so the synchroniser reads the idle level and the trim runs to an
       end code.
     - high
     - A capture flop inside the arbiter holds early for the whole reference
       period, and the inputs are swapped on alternate decisions.
     - Arbiter development bench with +-1 ps inputs in both orders and both swap
       states. The read through the logic's synchroniser is not built yet.
   * - R6
     - A full transistor loop of about 170 reference cycles is beyond 25 minutes
       on one core, and a fault on a loop row reruns it at every corner.
     - high
     - G near 0.12 shortens settling. The 10-cycle run time is recorded and the
       two-run form is used if the whole run exceeds 25 minutes a corner. Faults go
       on rows of short benches.
     - Run times recorded in the README. The loop bench uses the two-run form:
       the ``settle`` bench settles with a phase-domain stand-in of the ring
       and dividers, and the ``loop`` bench's transistor runs last 5 to 20
       reference cycles (the edge run goes on until 10 cycles hold). The
       circuit faults sit on the ``model`` bench's bandwidth row and on a
       recorded loop run.
   * - R7
     - Judging the end bands at vmid fails references inside the range (at ss_hot
       band 0 reaches 6.8 GHz only near 0.5 V) and lets a reference below range
       lock.
     - high
     - A lock timeout steps the band toward the side where VCTRL sits, and
       search_fail is set only with an end band and VCTRL pinned at that end.
     - ``logic`` bench cases range_low and range_high (both ends of the ring's
       range lock) and below_range_duty_0.45 and 0.55 (search_fail set, no
       lock) at each corner's fitted parameters.
   * - R8
     - The search visits bands far from 6.4 GHz (3.7 to 10.4 GHz over the
       corners), where the dividers were never checked, so a miscount ends the
       search at an end band.
     - medium
     - The divider chain must count right at every band's mid-rail frequency at
       its corner.
     - ``search`` bench row search_path at every corner, met with no band
       miscounted since the band count bypasses the Miller divider (L6).
   * - R9
     - A reference that stops in RUN freezes the ref_clk logic with lock asserted
       while VCTRL runs to a rail.
     - medium
     - A reference-activity monitor clocked by fb_clk clears lock, sets lol,
       drops inj_en, asserts hold and restarts the search when the reference
       returns.
     - ``logic`` bench cases stopped_high and stopped_low at each corner's
       fitted parameters (lol, inj_en dropped, relock within 3 us when the
       reference returns). stopped_high needed the select window's watchdog
       (design notes).
   * - R10
     - With the ring's first noise budget the arbiter saw 3.7 ps rms, so 64
       decisions placed the balance only to three LSBs, and the trim wait had no
       floor on G.
     - medium
     - The ring's jitter accumulated over 16 cycles is budgeted at 0.8 ps rms, and
       G has a floor of 0.06 at ss_hot that sizes the settling wait.
     - ``logic`` bench cases noise_seed_1 to 8 at each corner (every trim ends,
       the spread of the code is printed). The ``model`` bench prints G
       (g_lock) at each corner: 0.090 at tt, 0.070 at ss_hot and 0.248 at
       ff_cold.
   * - S1
     - Nothing aligns SEL with the reference when the loop closes. With a band 2%
       slow and the natural edge 1200 ps ahead of REF at CLOSE, REF stays outside
       the window for several periods, the PFD sees one edge and pumps VCTRL to
       its slow end, and the timeout picks a still slower band.
     - high
     - Before injection and the pump are enabled, the logic samples the divider
       state and quadrant with REF and moves SEL to the ring cycle nearest the
       REF edge. The model's lock time is swept over the starting phase.
     - ``logic`` bench cases start_phase (the reference's starting phase
       against the ring swept) at each corner's fitted parameters. The
       transistor ``loop`` bench places REF against SEL itself and does not
       test this.
   * - S2
     - The arbiter's decision and the swap state that produced it can be paired
       one cycle apart, depending on the clock tree, and every correction then
       has the wrong sign, so the trim runs to an end code.
     - high
     - swap is launched and early captured on ref_clk's falling edge, half a
       period from the window, and each decision is paired with its own swap
       value at a fixed latency.
     - ``logic`` bench cases delay_early and delay_swap (the clock-tree delays
       of early and swap varied; the trim code must not move), and the planted
       fault ``logic_swap_pairing``, which the logic bench catches.
   * - S3
     - Chopping cannot cancel an arbiter offset larger than the jitter that the
       arbiter sees: every error within about the offset splits the decisions
       evenly, and the trim reports balance with up to 2.2 ps left.
     - high
     - The arbiter's offset with its swap is held to 2 ps over the mismatch
       seeds, and the model's trim runs with the worst seed's offset.
     - Arbiter offset over fixed mismatch seeds in ``arbiter_offset.sp`` (worst
       after chopping 0.35 ps at tt, 0.70 ps at ss_hot and 0.25 ps at ff_cold),
       and ``logic`` bench case arbiter_worst_seed, whose trimmed error must
       stay within 1 ps at each corner.
   * - S4
     - A reference below range, such as 250 MHz with 55% duty, leaves VCTRL near
       vmid because SEL slips through the REF waveform and gives as many DN as
       UP pulses. Neither vhi nor vlo is set, so search_fail never comes.
     - medium
     - search_fail is also set when the search ends in an end band whose count
       misses the target by more than VCTRL's reach plus the count resolution.
     - ``logic`` bench cases below_range_duty_0.45 and 0.55 at each corner's
       fitted parameters.
   * - L1
     - The transistor lock rows could not fail for a dead pump: the run started
       5 ps off lock inside an 8 ps lock window, so a dead pump repeated the
       error and every cycle counted as held.
     - high
     - Lock is counted from the PFD's wide flag and the injected error, as the
       logic counts it. The loop bench's edge run starts at the lock window's
       edge with VCTRL preset where the ring would hold that error, and prints
       first_error_ps, correction_pct and miscounted_cycles. The edge run
       starts at -9 ps, because every window lifts VCTRL by about 1.1 mV even
       with the pump off, which from +9 ps reads as a correction.
     - Rows lock, lock_start, lock_correction and lock_count of the ``loop``
       bench at every corner. The recorded dead-pump run at tt (the dead-pump
       record, ``tests/faults/pump_dead.patch``) fails lock_correction with
       -93.5%. In the second CI run of 2026-12-21 all four rows are met at
       every corner; the edge run, which goes on until lock has held for 10
       cycles, held them by cycle 15 at tt, 17 at ss_hot and 13 at ff_cold.
   * - L2
     - SEL's ring-rate gate was ckp delayed through 15 inverters, a fixed delay
       against a slot set by the ring period, so at ss_hot the first window held
       no feedback edge.
     - high
     - The ring gives the divider ``sel_gate``, its feedback node inverted
       once, and SEL follows it through four or five gates (design notes).
     - ``search`` bench row sel_margin at every corner at the 5.6 and 6.8 GHz
       bands (25.8, 21.4 and 21.5 ps at tt, ss_hot and ff_cold, CI run of 2026-12-21), and the
       transistor ``loop`` bench at ss_hot and ff_cold.
   * - L3
     - The PFD caught about 12 ps of lead while the search leaves up to half a
       band step, so a ring slow by more than about 0.5% got DN alone and ran
       the wrong way.
     - high
     - An acquisition step between SEARCH and CLOSE with injection off, moving
       VCTRL by the sign of the I-cycle count through the pump's acquisition
       inputs (``acq_up``, ``acq_dn`` on ``mdll_top``), and a PFD that catches
       an edge at the window's opening with a correctly signed pulse from
       -150 to +70 ps.
     - ``settle`` bench rows settle_start and settle_lock from +20 and -20 ps at
       every corner. The model's lock time swept over the target's place in
       its band and the starting phase (``model`` bench), and ``logic`` bench
       cases band_edge_low and band_edge_high. At tt the runs from +40 and -40 ps
       (``make settle-wide``) both hold lock, but from -40 ps the reference
       arrives after the mux has closed, so the first error reads -26.9 ps;
       the pending list records both runs.
   * - L4
     - The binding period error was the spread of a run still settling from
       its preset start, and the same number filled the untrimmed row.
     - high
     - A trimmed transistor run started where the model settles with its trim
       code, its spread taken over periods 2 to 4, which count as settled
       when the errors of windows 2 to 5 lie within 0.5 ps of their mean, and
       an untrimmed run of its own with trim zero.
     - Rows period_error and period_error_untrimmed of the ``loop`` bench,
       each from its own run. period_error is missed (2.80 ps at tt and 2.23 ps
       at ss_hot, and the trimmed run not settled at ff_cold, in the second CI
       run of 2026-12-21) and has its attempts record.
   * - L5
     - The SEL_PD copy and the replica's load pulled down through the ring's
       own foot, so the copy's switching once a reference period stretched
       one ring period in sixteen.
     - medium
     - The copy and the replica's load have a foot of their own biased by
       VCTRL (design notes).
     - The trimmed run's per-cycle period spread at every corner (``loop``
       bench). What remains at tt is the period holding the injected edge,
       2.5 to 2.8 ps longer than the other fifteen, which agree within
       0.07 ps; it comes from the injection itself (pending list,
       ring_injection_transfer and period_error).
   * - L6
     - The Miller divider stops dividing below about 3.7 GHz at tt and 5.2 GHz
       at ss_hot, while the search visits bands down to 2.2 GHz.
     - high
     - While count_i is low the band count runs from a prescaler on ckp that
       bypasses the Miller and CML dividers (5.4 uA in lock and 24.6 uA in the
       search at tt, design notes).
     - ``search`` bench row search_path at every corner, with no band
       miscounted.
   * - L7
     - CI took 150 CPU-minutes with three benches, too long for a machine with
       two cores and a 120-minute stop.
     - high
     - A budget of 200 CPU-minutes for the whole CI, no ngspice run over 20
       CPU-minutes, the loop's transistor runs at a 2 ps step, and longer
       sweeps as make targets with recorded results.
     - The CPU time of the landing's CI run, recorded in the README. The
       settle bench's phase-domain stand-in brought it from 23 to 35
       CPU-minutes a corner to about 5; the loop bench still costs more than
       planned (pending list, loop_cost). With the divider benches CI took
       210.1 CPU-minutes, and 192.7 once the untrimmed loop run, whose row has
       no limit, was cut to tt (third and fourth CI runs of 2026-12-21).
   * - D1
     - With the specification's mismatch at ss_hot, I and Q do not divide the
       6.4 GHz ring clock by 4 on 11 of 20 fixed seeds. The Miller output
       reaches the CML clock in two steps, with a shelf of about 40 mV for 40
       to 60 ps, and the CML latches' clock thresholds lie near that shelf, so
       their offsets decide the count.
     - high
     - None yet. Seven changes to the CML clock switches, the Miller delay and
       the CML tail were tried and none met the rows (iq_error attempts
       record).
     - ``iq`` bench rows iq_error, duty_i and duty_q at ss_hot, which give no
       figure while a seed does not divide (pending list).
   * - D2
     - The CML divider follows its clock instead of halving it below about
       5.3 GHz at ss_hot, 5% under the band edge of 5.6 GHz.
     - medium
     - None. The row is met, and the margin is printed at every landing.
     - ``chain`` bench row division_low at every corner, swept down from
       7.8 GHz.
   * - D3
     - At the crossings of process and temperature or passives the chain
       fails: at ss_hot with the passives at 0.85 the CML divider does not
       divide at all, and at ff, 125 C and 0.665 V it miscounts below
       6.18 GHz. The ring and model benches also fail at some crossings.
     - high
     - None yet; the causes are not traced.
     - ``make crossings``, outside CI, recorded in the datasheet (pending
       list, crossing rows).
   * - T1
     - The half period after the injected edge came 2.5 to 2.8 ps long (the
       stretch), from the mux's inner nodes charged through the data devices
       in the window and discharged later.
     - high
     - Every enable of the mux, the replica and the SEL_PD copy beside the
       output in the NMOS branches, the data device beside the output in the
       PMOS feedback branch, and the release latch off the mux output
       (design notes, injection stage attempts record).
     - Row injection_stretch of the ``model`` bench: -0.158, 0.682 (missed)
       and -0.223 ps at tt, ss_hot and ff_cold (CI run of 2026-12-22 on commit 3ed9514).
   * - T2
     - Each ps of injection error moved the next half period by about 0.44
       ps (the transfer k), so the step response alternated and the loop did
       not settle at ff_cold.
     - high
     - The feedback branch released by a latch set from the injected edge,
       and k(e) from the injection step carried into the model and the settle
       bench's stand-in, with the delay from REF to the injected edge in the
       model.
     - Row injection_transfer of the ``model`` bench: 0.626 (missed), 0.286
       and 0.490, and 0.021 at zero error at tt. The ``loop`` bench's step
       rows step_settled and step_wide: 0.29, 4.64 (missed, a static offset of
       about 5 ps) and 0.17 ps, no wide cycle at any corner; the errors after
       the step no longer alternate (CI run of 2026-12-22 on commit 3ed9514).
   * - T4
     - The replica's copy of stage 2 drove only its wire, so the natural edge
       came about 1.25 ps late and the trim aligned the loop to it.
     - medium
     - The replica loaded as ``ring2`` is, with band units, fixed loads, a
       copy of stage 3 and a trim gate.
     - Row replica_offset of the ``model`` bench: -0.164, -0.300 (missed) and
       0.164 ps at tt, ss_hot and ff_cold (CI run of 2026-12-22 on commit 3ed9514).
   * - T5
     - The jitter estimate left out the reference receiver, the mux's
       reference branch and the transfer k, and the spur at tt was within the
       run's resolution of its limit.
     - medium
     - A reference path noise step in the characterisation, and k carried
       into the jitter transfer (loop model description).
     - Row jitter of the ``model`` bench at tt: 0.195 ps with the reference
       path; row spur of the ``loop`` bench: -48.8 dBc at tt and -56.8 dBc at
       ff_cold, no figure at ss_hot (CI run of 2026-12-22 on commit 3ed9514).
   * - C1
     - Sampled on the prescaler, CLOSE misplaced SEL; with the pump on, REF
       trailing the window was never captured.
     - high
     - Counter on I before the sample; pump off while injection pulls REF in.
     - Rows closing_capture, closing_lock; ``make closing-sweep``.
