Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below is a case that was worked by hand
through the plan, and the plan was changed to answer it. A second reading of the
plan added the cases S1 to S4. The last column names the test or run that covers
the case today, and says so plainly where none exists yet.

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
     - The row sel_margin is not measured yet (pending). The transistor ``loop``
       run at tt prints SEL_PD margins of 27 ps (opening) and 34 ps (closing)
       about the gated edges, and it found the two faults of the first SEL
       timing that the design notes describe.
   * - R2
     - A 32-cycle count of fb_clk resolves 3.1%, close to the 4% band step, so the
       search could keep a band that needs VCTRL outside its range and never lock
       while search_fail stays low.
     - high
     - Count I cycles (four times fb_clk plus the Gray-coded divider state) over 64
       cycles, 0.4% a count, with a fifth decision between the two bracketing
       bands. vmid sits at the centre of the usable range.
     - None yet. The logic bench and the model do not exist.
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
       a trim failure.
     - Pump development bench (UP/DN mismatch over VCTRL at three corners). The
       trim range against mismatch seeds and the crossing loop run at ss_hot are
       not built yet.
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
     - Run times recorded in the README: 899 s for 12 transistor cycles at tt,
       so the loop bench uses the two-run form.
   * - R7
     - Judging the end bands at vmid fails references inside the range (at ss_hot
       band 0 reaches 6.8 GHz only near 0.5 V) and lets a reference below range
       lock.
     - high
     - A lock timeout steps the band toward the side where VCTRL sits, and
       search_fail is set only with an end band and VCTRL pinned at that end.
     - None yet. The logic bench does not exist.
   * - R8
     - The search visits bands far from 6.4 GHz (3.7 to 10.4 GHz over the
       corners), where the dividers were never checked, so a miscount ends the
       search at an end band.
     - medium
     - The divider chain must count right at every band's mid-rail frequency at
       its corner.
     - ``search`` bench row search_path at every corner.
   * - R9
     - A reference that stops in RUN freezes the ref_clk logic with lock asserted
       while VCTRL runs to a rail.
     - medium
     - A reference-activity monitor clocked by fb_clk clears lock, sets lol,
       drops inj_en, asserts hold and restarts the search when the reference
       returns.
     - None yet. The logic bench does not exist.
   * - R10
     - With the ring's first noise budget the arbiter saw 3.7 ps rms, so 64
       decisions placed the balance only to three LSBs, and the trim wait had no
       floor on G.
     - medium
     - The ring's jitter accumulated over 16 cycles is budgeted at 0.8 ps rms, and
       G has a floor of 0.06 at ss_hot that sizes the settling wait.
     - None yet. The model does not exist.
   * - S1
     - Nothing aligns SEL with the reference when the loop closes. With a band 2%
       slow and the natural edge 1200 ps ahead of REF at CLOSE, REF stays outside
       the window for several periods, the PFD sees one edge and pumps VCTRL to
       its slow end, and the timeout picks a still slower band.
     - high
     - Before injection and the pump are enabled, the logic samples the divider
       state and quadrant with REF and moves SEL to the ring cycle nearest the
       REF edge. The model's lock time is swept over the starting phase.
     - None yet. The rule is in the logic's description and the case is on the
       pending list. The transistor ``loop`` bench places REF against SEL itself
       and does not test this.
   * - S2
     - The arbiter's decision and the swap state that produced it can be paired
       one cycle apart, depending on the clock tree, and every correction then
       has the wrong sign, so the trim runs to an end code.
     - high
     - swap is launched and early captured on ref_clk's falling edge, half a
       period from the window, and each decision is paired with its own swap
       value at a fixed latency.
     - None yet. The arbiter's capture flop holds early for the whole period
       (arbiter development bench); the logic is not built.
   * - S3
     - Chopping cannot cancel an arbiter offset larger than the jitter that the
       arbiter sees: every error within about the offset splits the decisions
       evenly, and the trim reports balance with up to 2.2 ps left.
     - high
     - The arbiter's offset with its swap is held to 2 ps over the mismatch
       seeds, and the model's trim runs with the worst seed's offset.
     - Arbiter offset over fixed mismatch seeds in ``arbiter_offset.sp``. The
       model's trim with the worst seed is not built.
   * - S4
     - A reference below range, such as 250 MHz with 55% duty, leaves VCTRL near
       vmid because SEL slips through the REF waveform and gives as many DN as
       UP pulses. Neither vhi nor vlo is set, so search_fail never comes.
     - medium
     - search_fail is also set when the search ends in an end band whose count
       misses the target by more than VCTRL's reach plus the count resolution.
     - None yet. The rule is in the logic's description and the case is on the
       pending list.
