Seiquad datasheet
=================

Seiquad multiplies a 400 MHz reference by 16 to a 6.4 GHz ring clock and gives
I, IB, Q and QB at 1.6 GHz for the controller PHY of a 6400 Mb/s LPDDR5
interface. It is a multiplying DLL: once every reference period the reference
edge replaces one edge of a three-stage ring, and a tuning loop sets the ring's
frequency so that the replaced edge and the edge that the ring would have made
coincide. This page describes the pre-layout design on ASAP7.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 0.7 V +-5%
   * - Temperature
     - -40 to 125 C
   * - Reference
     - 350 to 425 MHz
   * - Ring clock
     - 5.6 to 6.8 GHz (16 times the reference)
   * - Outputs
     - 1.4 to 1.7 GHz, four phases one ring period apart
   * - Corners
     - tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, passives +15%),
       ff_cold (0.735 V, -40 C, passives -15%)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref
     - in
     - 400 MHz reference, CMOS
   * - band3..band0
     - in
     - ring band, 0 slowest, 15 fastest
   * - trim6..trim0
     - in
     - offset DAC code, two's complement, positive adds UP current
   * - hold
     - in
     - ties VCTRL to vmid and stops the pump
   * - inj_en
     - in
     - enables reference injection (retimed on I inside the divider)
   * - swap
     - in
     - swaps the arbiter's inputs
   * - i, ib, q, qb
     - out
     - the four 1.6 GHz phases, CMOS
   * - fb_clk
     - out
     - 400 MHz feedback clock
   * - div_state1, div_state0
     - out
     - Gray-coded state of the divide-by-4
   * - early
     - out
     - arbiter decision, held for a reference period
   * - wide
     - out
     - the last window's error exceeded the lock window (about 7 ps at tt)
   * - vhi, vlo
     - out
     - VCTRL above vref_hi, below vref_lo
   * - vdd, vss
     - supply
     - 0.7 V

The logic that drives band, trim, hold, inj_en and swap is not built yet. In
the benches these pins are driven from sources through 1 kohm.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - ring_low (GHz)
     - at most 5.6
     - 3.32
     - 2.23
     - 4.99
     - schematic, ring bench
   * - ring_high (GHz)
     - at least 6.8
     - 9.17
     - 6.83
     - 11.70
     - schematic, ring bench
   * - band_overlap (%)
     - at least 20
     - 48.9
     - 29.3
     - 60.4
     - schematic, ring bench
   * - search_path (bands)
     - 0
     - 2 (open)
     - 13 (open)
     - 0
     - schematic, search bench
   * - lock_typical, lock (cycles)
     - at least 10
     - 13
     - no value (open)
     - no value (open)
     - schematic, loop bench, transistor part of the two-run form
   * - period_error (ps)
     - at most 2
     - 6.5, trim code 0 (open)
     - no value (open)
     - no value (open)
     - schematic, loop bench
   * - power (mW)
     - at most 8, tt
     - 3.22
     - 
     - 
     - schematic, loop bench, last 10 reference periods
   * - sel_margin, division range, Miller margin, I/Q error, duty
     - see the limits
     - open
     - open
     - open
     - benches not built
   * - jitter, spur, bandwidth, lock_time, trim_time, model agreement
     - see the limits
     - open
     - open
     - open
     - model, not built
   * - logic bench, reset test, flow slack and violations
     - see the limits
     - open
     -
     -
     - logic, not built

All figures are from the CI run of 2026-12-20 (``.ci/run`` on a clean clone).
At ss_hot the loop bench found no feedback edge inside the first SEL window, and
at ff_cold the receiver deck's operating point did not converge, so neither
corner gave a loop figure.

Each figure names the bench and corner of the run that made it. "Schematic"
means the transistor netlists of ``blocks/`` with ideal passives at the
corner's spread, 0.15 fF on every internal net and junction areas on every
device. No row comes from an extracted layout, and no row comes from the model,
which is not built. An open row is on the pending list of ``signoff/``.

Miller divider wire loads
-------------------------

The specification asks how the Miller divider's sensitivity, division range and
I/Q error move when its wire loads double. The Miller development deck divided
5.6 and 6.8 GHz at all three corners with doubled wire loads, but the chain
and iq benches that measure the rest are not built, so this section is open.
