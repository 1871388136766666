Dead pump on the transistor edge run
====================================

The loop bench's edge run starts at the edge of the lock window with VCTRL
preset where the ring, left to itself, would hold that error from cycle to
cycle. A working pump must then pull the error down, and a pump that delivers
no charge must leave it where it started. This record shows the second case
once at tt, so that row lock_correction is known to fail for a dead pump.

The fault
---------

``tests/faults/pump_dead.patch`` ties off the gates of the pump's main current
source and sink (``Npmain`` to vdd, ``Nnmain`` to vss), so the pump delivers no
charge for any error. You apply it to a copy of the project::

    cp -r seiquad dead
    cd dead && patch -p1 < tests/faults/pump_dead.patch

The run
-------

With the dead pump the bench's own characterisation stops (the pump charge
does not rise with the error), so the model gives no trim code. The edge run
was therefore made from the patched copy with the bench's characterisation line
replaced by a copy of the parameters that the same characterisation gave for
the intact blocks at tt, with ``LOOP_RUNS=edge`` and a start at -9 ps::

    cd dead
    sed 's|^characterise "$run/blocks" "$run/params.txt"|cp HEALTHY_PARAMS "$run/params.txt"|' \
        benches/loop.sh > RUN/loop_fault.sh
    LOOP_RUNS=edge LOOP_EDGE_ERROR_PS=-9 SIGNOFF_CORNER=tt SIGNOFF_DIR=RUN ... bash RUN/loop_fault.sh

``RUN`` is the run's own folder and ``HEALTHY_PARAMS`` the parameter file that
the characterisation of the intact blocks at tt wrote. Both runs were made on
the tree before commit 4b18d0f, which recorded them.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Dead pump, -9 ps
     - Dead pump, +9 ps
     - Limit
   * - first_error_ps
     - 9.01
     - 9.00
     - at least 8
   * - correction_pct
     - -93.5 (fails)
     - 76.4
     - at least 25
   * - held_cycles
     - 0
     - 9
     - at least 10
   * - miscounted_cycles
     - 0
     - 0
     - 0

At -9 ps the error grows every cycle (-9.0, -11.0, -11.5, -12.5 ... -19.7 ps)
and every window reads wide, so lock_correction fails and lock fails with it.
The edge run took 680 s of CPU and the bench's transistor part 794 s.

The run at +9 ps, made the same way, shows why the edge
run starts below the natural edge. Without any pump current VCTRL still rises
by about 1.1 mV at every window, when SEL_PD falls, and from +9 ps that kick
alone pulls the error down to -1.1 ps in 15 cycles, which reads as a
correction of 76%. From -9 ps the same kick adds to the error, so only the
pump can correct it.
