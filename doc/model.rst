Loop model parameters
=====================

The loop model (``model/``) runs the Verilated logic against an event-driven MDLL
whose ring, dividers, detector, pump and arbiter are described by one parameter
file per corner. ``benches/characterise.sh`` measures every figure from the
schematic blocks at the corner that signoff sets, and the model and loop benches
run it before the model. The logic bench reads the committed files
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
       path delay with SEL held high.
     - window_*, divider_delay_s, replaced_shift, sel_offset, stall_*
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
that is the edge at inj_edge less the reference path delay. The divider pins
lag that time by divider_delay_s. SEL of sel_code s replaces the ring edge after
which the pins show s + replaced_shift. sel_offset is the register value that
the model writes, which puts SEL on the last edge that the pins had counted at
REF.

The window is placed by window_early_s and window_late_s around the natural edge
at 6.4 GHz and scales with the ring period. With REF low through the window the
edge comes at its close. With REF high at its opening the edge comes at the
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
