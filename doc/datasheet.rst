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
   * - acq_up, acq_dn
     - in
     - move VCTRL up or down with injection off, during acquisition
   * - sel_code3..sel_code0
     - in
     - which ring cycle of the sixteen the reference replaces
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

The logic in ``rtl/`` (described in the logic description) drives band, trim,
hold, acq_up, acq_dn, inj_en, sel_code and swap from the reference clock. In
the transistor benches these pins are driven from sources through 1 kohm, and
the logic bench closes the loop around the model instead.

Performance
-----------

The table of results at every corner is in the README. This page gives the
rows that the loop's users see first. Every figure comes from the second CI run
of 2026-12-21, on commit 88422e7.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - lock_time (us)
     - at most 3
     - 1.91
     - 2.00
     - 2.25
     - model, model bench
   * - trim_time (us)
     - at most 3
     - 2.59
     - 2.59
     - 2.59
     - model, as above
   * - bandwidth (MHz)
     - at most 20
     - 11.0
     - 4.9
     - 18.6
     - model, as above
   * - jitter (ps rms, estimate)
     - at most 4, tt
     - 0.160
     -
     -
     - model, as above, with BSIM-CMG's default flicker
   * - settle_lock (cycles held)
     - at least 10
     - 10
     - 10
     - 10
     - settle bench, from +20 and -20 ps
   * - lock (cycles held)
     - at least 10
     - 10
     - 10
     - 10
     - loop bench, edge run from -9 ps, run until lock has held for 10 cycles
   * - period_error (ps)
     - at most 2
     - 2.80 (open)
     - 2.23 (open)
     - not settled (open)
     - loop bench, trimmed run
   * - power (mW)
     - at most 8, tt
     - 3.41
     -
     -
     - loop bench, trimmed run

"Schematic" means the transistor netlists of ``blocks/`` with ideal passives at
the corner's spread, 0.15 fF on every internal net and junction areas on every
device. No row comes from an extracted layout. An open row is on the pending
list of ``signoff/``.

Miller divider wire loads
-------------------------

The specification asks how the Miller divider's sensitivity, division range and
I/Q error move when its wire loads double. The Miller development deck divided
5.6 and 6.8 GHz at all three corners with doubled wire loads, but the chain
and iq benches that measure the rest are not built, so this section is open.
