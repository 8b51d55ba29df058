Wake-up at low leakage
======================

The wake-up bench from power-down to ready, with csa_core extracted from its layout and every
other block schematic, run by ``make wakeup-low-leakage`` (``scripts/wakeup_low_leakage.py``,
which also wrote this file). wake_us runs from the fall of pd to ready or to the output's last
exit from 5 mV, whichever is later. The error is the largest distance of the shaper output from
its settled value at or after ready, against 5 mV.

At 1 pA, every corner
---------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_us
     - after_ready_mv
   * - typ
     - 40.02
     - 3.59
   * - slow_cold
     - 40.02
     - 3.72
   * - slow_hot
     - 40.02
     - 3.70
   * - fast_cold
     - 40.02
     - 2.91
   * - fast_hot
     - 40.02
     - 2.91

Over mismatch
-------------

8 samples at each corner, the same seeds for I0 (the i0 bench) and the wake-up. The
rows with the lowest and highest I0 of each corner are marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - I0 (pA)
     - after_ready_mv at 1 pA
     - at 10 pA
     - at 100 pA
   * - typ
     - 1
     - 7.08
     - 3.81
     - 3.29
     - 0.22
   * - typ
     - 2 (lowest I0)
     - 5.54
     - 3.39
     - 2.82
     - 0.99
   * - typ
     - 3
     - 7.08
     - 3.48
     - 2.94
     - 0.75
   * - typ
     - 4 (highest I0)
     - 10.09
     - 4.00
     - 3.51
     - 0.24
   * - typ
     - 5
     - 7.21
     - 3.24
     - 2.68
     - 1.22
   * - typ
     - 6
     - 6.51
     - 3.65
     - 3.11
     - 0.50
   * - typ
     - 7
     - 6.90
     - 3.56
     - 3.03
     - 0.57
   * - typ
     - 8
     - 9.64
     - 4.20
     - 3.70
     - 0.34
   * - slow_hot
     - 1
     - 6.42
     - 3.94
     - 3.24
     - 2.08
   * - slow_hot
     - 2 (lowest I0)
     - 5.16
     - 3.40
     - 2.65
     - 3.18
   * - slow_hot
     - 3
     - 6.44
     - 3.59
     - 2.86
     - 2.74
   * - slow_hot
     - 4 (highest I0)
     - 8.67
     - 4.35
     - 3.70
     - 1.16
   * - slow_hot
     - 5
     - 6.50
     - 3.36
     - 2.62
     - 3.23
   * - slow_hot
     - 6
     - 6.02
     - 3.72
     - 3.00
     - 2.51
   * - slow_hot
     - 7
     - 6.27
     - 3.62
     - 2.90
     - 2.61
   * - slow_hot
     - 8
     - 8.36
     - 4.56
     - 3.90
     - 1.03

Misses
------

None.
