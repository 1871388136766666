Edge run from +9 ps
===================

The loop bench's edge run starts at -9 ps, because a dead pump's window kick
pulls a positive start down by itself. The start of the other sign is run by
``make edge-plus``, outside CI, and kept here.

The run
-------

``make edge-plus CORNER=tt`` runs ``LOOP_RUNS=edge LOOP_EDGE_ERROR_PS=9
signoff sim signoff/seiquad.toml loop --corner tt``. It was made on commit
811db49 with the rebuilt injection stage. The command ends with exit status 1,
because the trimmed run's rows (step_settled, step_wide, power and the rest)
are not made by an edge run and have no figure.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Injected error (ps)
     - Wide flag
   * - 1
     - 8.93
     - set
   * - 2
     - 5.04
     -
   * - 3
     - 4.86
     -
   * - 4
     - 3.80
     -
   * - 5
     - 3.34
     -
   * - 6
     - 2.82
     -
   * - 7
     - 2.42
     -
   * - 8
     - 2.06
     -
   * - 9
     - 1.76
     -
   * - 10
     - 1.50
     -
   * - 11
     - 1.28
     -

Lock held for 10 cycles by cycle 11, within the 15 cycles asked of it, with a
correction of 85.6% over ten cycles and no miscounted reference period. The
errors fall without alternating, where on the merged stage before the rebuild
they alternated from +9 ps (9.0, 12.3, 6.8, 11.7 ps) and held 10 cycles only
by cycle 20.
