Attempts at lock_typical
========================

Each attempt is one run of ``signoff sim signoff/seiquad.toml loop --corner tt``
on the design as it stood, with 12 reference cycles started near lock (first
error about 5 ps). The figures are those that the bench printed.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Attempt
     - What was changed before the run
     - What it measured
   * - 1
     - First closed loop of the nine blocks, ckp tapped from ring2.
     - 0 cycles held. SEL opened 20 ps after the replaced edge and closed after
       the next falling edge. 15 ring periods a reference period.
   * - 2
     - ckp tapped from the ring's last stage with a balanced tap inverter; the
       CML clock and buffer nodes started at their operating points.
     - 0 cycles held. The select receiver delayed SEL at the mux by 62 ps, so
       the mux window covered the wrong edge; SEL_PD opened after the edges.
   * - 3
     - ckp tapped from the mux output with a dummy on the replica, the select
       receiver resized, the TSPC gate moved to tap c15.
     - 0 cycles held. The ring ran 17 ps slower per period while REF was high,
       because the AOI22 mux's idle reference input added pull-up drive.
   * - 4
     - Mux and replica rebuilt as clocked-inverter branches; SEL_PD from the
       early select.
     - 0 cycles held. The errors grew 5, 17, 15 ps and the windows were lost:
       every window lowered VCTRL by 4 mV, because the pump's UP source was off
       after a start from zero.
   * - 5
     - The pump's internal nodes and the supply started at their operating
       points.
     - 13 cycles held (met). Errors 5.7, 7.4, 3.9, 5.9 ... 1.8, 1.3 ps; 16 ring
       periods every reference period; power 3.22 mW; period error 6.5 ps peak
       to peak with trim code zero.
