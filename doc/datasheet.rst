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

The band is chosen when the loop locks and is not searched again while it is
locked. A change of supply or temperature after lock, for example from 25 to
125 C or from 0.7 to 0.665 V, can take the ring beyond the band's reach. That
ends in loss of lock (lol) and a new acquisition, on another band once a retry
in the same band has timed out with VCTRL at the end of its range.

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
     - ties VCTRL to vmid and blocks the acquisition currents
   * - pump_en
     - in
     - lets the detector's pulses reach VCTRL; low, the pump is off and VCTRL
       holds; never high with hold
   * - inj_en
     - in
     - enables reference injection (retimed on I inside the divider)
   * - count_i
     - in
     - clocks the divide-by-4 counter from I; low, from the prescaler, a
       divide-by-4 of the ring clock that does not pass the Miller divider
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
hold, pump_en, acq_up, acq_dn, inj_en, count_i, sel_code and swap from the
reference clock. In
the transistor benches these pins are driven from sources through 1 kohm, and
the logic bench closes the loop around the model instead.

Performance
-----------

The table of results at every corner is in the README. This page gives the
rows that the loop's users see first. Every figure comes from the fourth CI run
of 2026-12-21, on commit d055b3c.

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

Injection stage
---------------

The ring's first stage, which takes either the reference or the ring's own
feedback, is a clocked inverter and not the NAND mux that the specification
names. Built of NAND2 gates with the same load on ``feedback``, the same drive
into ``inject`` and one more inverter to keep the loop odd, the NAND ring's
fastest band reaches 5.60 GHz at ss_hot against 7.46 GHz for the clocked
inverter, so it cannot cover 5.6 to 6.8 GHz. An extra inverter sized like the
ring stages lifts that to 6.19 GHz only, and raises the slowest band at ff_cold
to 5.63 GHz. The comparison is the development deck ``benches/dev/nand_mux.sp``
run by ``benches/dev/run.sh`` at tt, ss_hot and ff_cold on commit 675d5df,
whose deck is the one in this tree.

Divider chain and quadrature
----------------------------

The Miller divider halves the ring clock into a differential 3.2 GHz pair, the
CML master-slave divider halves that into I and Q, and the CML-to-CMOS buffers
make the four rail-to-rail phases. The benches drive the chain as the ring
does, through a copy of the ring's clock buffer taken from the ring's netlist
and fed with ring-like edges (30 ps ramps, about 18 ps from 20 to 80%, as
measured on the ring at tt). Every figure below comes from the fourth CI run of
2026-12-21, on commit d055b3c, unless it names another run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Source
   * - miller_margin (dB)
     - at least 6
     - 11.3
     - 11.4
     - 10.3
     - schematic, ``miller`` bench
   * - division_low (GHz)
     - at most 5.6
     - 5.20 (sweep's end)
     - 5.34
     - 5.20 (sweep's end)
     - schematic, ``chain`` bench
   * - division_high (GHz)
     - at least 6.8
     - 7.40 (where counting starts)
     - 7.37 (where counting starts)
     - 7.40 (where counting starts)
     - schematic, ``chain`` bench
   * - iq_error (deg)
     - at most 3, ss_hot
     -
     - no figure (open)
     -
     - schematic, ``iq`` bench, 20 seeds
   * - duty_i, duty_q (%)
     - 48 to 52, ss_hot
     -
     - no figure (open)
     -
     - as above

**Miller sensitivity.** The ``miller`` bench finds the least drive that
divides by halving the span of the buffer copy's last drivers in decibels,
with those drivers between two rails about mid-supply, so that the drive keeps
the ring's edges and source impedance. The Miller outputs carry the CML
divider with its bias. The margin is the ring's own drive over that least
drive, worst of 5.6, 6.2 and 6.8 GHz, to the bisection's 1.5 dB. The least
drive falls with frequency at every corner, from 193 mV at 5.6 GHz to 151 mV at
6.8 GHz at tt, so 5.6 GHz sets the margin. The curves from 4.4 to 8 GHz come
from ``make miller-curves`` of 2026-12-21 on commit d055b3c. The least span the
bisection tries is an eighth of the supply, which with the drivers' overshoot is
about 150 mV at the pins; where that still divides (from 6.4 to 8 GHz at tt and
doubled loads, 7.2 and 7.6 GHz at ff_cold) the point is a bound.

.. image:: plots/miller_sensitivity.png

With its inputs held at mid-supply the Miller divider oscillates at
8.64 GHz at tt and 8.85 GHz at ff_cold and rests at ss_hot (row
miller_free_running, no limit). The design notes give the mechanism as far as
it is known.

**Division range.** The ``chain`` bench sweeps the ring-like clock from 7.8 GHz
down to 5.2 GHz by 6% every 16 periods, and counts each stage's periods (Miller,
CML, I, Q and the TSPC divider's output) against the clock, from 2 ns. The
range is the span around 6.2 GHz that every stage counts right. At tt and
ff_cold nothing miscounts over the whole sweep, so the figures are the sweep's
ends, and the high end is where counting starts, by then below 7.8 GHz. At ss_hot
the CML divider follows its clock below 5.34 GHz. ``make chain-wide`` sweeps
from 10.5 down to 3.4 GHz at half the rate. On commit d055b3c on 2026-12-21 it
found nothing miscounted at tt and ff_cold from 10.2 GHz, where counting
starts, down to the sweep's end at 3.40 GHz, and at ss_hot a range from 10.2
down to 5.25 GHz (4.87 GHz with the Miller wire loads doubled).

**Quadrature.** The ``iq`` bench runs the chain at 6.4 GHz without the TSPC
divider, whose input devices load I, Q and ckp instead, with a threshold
offset of 20 mV over the root of the fin count on each of its 77 transistors,
over 20 fixed seeds. A seed that does not divide the clock by 4 in quadrature
gives no figure, and the bench then fails. At ss_hot 11 of the 20 seeds do not
divide. The other 9 give at most 1.50 deg of I/Q error, and duty cycles from
50.0 to 50.4% for I and 49.9 to 50.5% for Q. The bench measures two periods of
I after a 4 ns start-up, at a 5 ps step. The Miller output reaches the CML
clock in two steps, with a shelf of about 40 mV, and the CML latches' clock
thresholds sit near it, so their offsets decide the count. Seven changes were
tried without meeting the rows; they are in the iq_error attempts record, and
the rows are open.

Miller divider wire loads
-------------------------

No analog block is drawn on ASAP7, so the layout step is the Miller divider
with its wire loads doubled (``miller_wire = 2``): the four wires inside the
cell and its two output wires carry 0.3 fF instead of 0.15 fF. The rows
miller_margin_2x, division_low_2x, division_high_2x and iq_error_2x rerun the
same benches so. The table gives both settings from the fourth CI run of
2026-12-21.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Single loads
     - Doubled loads
   * - Miller margin, worst of 5.6 to 6.8 GHz (dB)
     - tt / ss_hot / ff_cold
     - 11.3 / 11.4 / 10.3
     - 11.3 / 11.4 / 10.3
   * - Least drive that divides at 5.6 GHz (mV)
     - tt / ss_hot / ff_cold
     - 193 / 180 / 226
     - 193 / 180 / 226
   * - Least drive that divides at 6.8 GHz (mV)
     - tt / ss_hot / ff_cold
     - 151 / 156 / 179
     - 151 / 156 / 180
   * - Free-running frequency at rest (GHz)
     - tt / ss_hot / ff_cold
     - 8.64 / 0 / 8.85
     - 8.37 / 0 / 8.70
   * - Division range (GHz)
     - tt
     - 5.20 to 7.40 (sweep's ends)
     - 5.20 to 7.40 (sweep's ends)
   * -
     - ss_hot
     - 5.34 to 7.37
     - 5.20 to 7.37 (sweep's ends)
   * -
     - ff_cold
     - 5.20 to 7.40 (sweep's ends)
     - 5.20 to 7.40 (sweep's ends)
   * - Seeds that do not divide, of 20
     - ss_hot
     - 11
     - 6
   * - Worst I/Q error of the dividing seeds (deg)
     - ss_hot
     - 1.50
     - 1.21

Doubling the wire loads moves the least drive by no more than one step of the
bisection, so the margin stays where it was. The extra capacitance slows the
Miller divider's own oscillation at rest by 0.15 to 0.27 GHz. At ss_hot it
moves the CML divider's lower limit below the sweep's end and halves the
seeds that do not divide; the cause is not traced.

Crossings
---------

The specification's corners pair slow transistors with heat and fast ones with
cold. ``make crossings`` runs the blocks' shortest benches (ring, miller, chain,
and model, whose characterisation exercises the bias, pump, PFD and arbiter) at
four crossings: ss at -40 C and 0.665 V, ff at 125 C and 0.665 V, ss_hot with
the passives at 0.85 of their value, and ff_cold with them at 1.15. The table
gives what ``make crossings`` printed on the tree of commit d055b3c on
2026-12-21, failures included. None of these runs is part of CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss, -40 C
     - ff, 125 C, 0.665 V
     - ss_hot, passives 0.85
     - ff_cold, passives 1.15
   * - ring: low, high (GHz), overlap
     - 2.43, 8.74, 34.9%
     - fails: the ring did not run at every point
     - 2.62, 7.17, 43.8%
     - 4.39, 12.20, 56.2%
   * - miller: margin (dB)
     - 13.1
     - 10.4
     - 7.9
     - 12.4
   * - chain: range (GHz), single and doubled loads
     - 5.20 to 7.37, both
     - 6.18 to 7.40 (misses 5.6); 5.75 to 7.40 doubled (misses)
     - no range: the CML divider does not divide at 6.2 GHz
     - 5.20 to 7.40, both
   * - model: characterisation
     - fails: an arbiter transient stops early
     - fails: the PFD's wide flag does not change across its sweep
     - fails: no select pulse in the chain run
     - fails: the ring noise run gives 99 noise rows where 100 are due

The chain fails at two crossings. With the passives low at ss_hot, the CML
divider's 1 kohm loads fall to 850 ohm, and it does not divide at all; its
outputs run near the ring clock's rate. At ff, 125 C and 0.665 V it miscounts
below 6.18 GHz, first dividing by 2 where 4 is due and then running free. Both
are open faults of the CML divider, beside its failure with mismatch above,
and neither cause was traced. The model bench stops at every
crossing, each time in a different block's run, and the ring bench does not
run at ff, 125 C and 0.665 V. None of these was traced in this issue; all are
on the pending list.
