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
     - 43.02
     - 3.67
   * - slow_cold
     - 43.02
     - 3.84
   * - slow_hot
     - 43.02
     - 3.84
   * - fast_cold
     - 43.02
     - 2.93
   * - fast_hot
     - 43.02
     - 2.95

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
     - 8.57
     - 3.39
     - 2.81
     - 0.99
   * - typ
     - 2
     - 5.34
     - 3.37
     - 2.77
     - 1.11
   * - typ
     - 3
     - 5.61
     - 3.81
     - 3.23
     - 0.50
   * - typ
     - 4
     - 8.33
     - 3.95
     - 3.40
     - 0.18
   * - typ
     - 5 (lowest I0)
     - 3.41
     - 2.37
     - 1.67
     - 3.17
   * - typ
     - 6
     - 7.89
     - 3.64
     - 3.08
     - 0.54
   * - typ
     - 7
     - 6.13
     - 3.06
     - 2.44
     - 1.64
   * - typ
     - 8 (highest I0)
     - 8.97
     - 3.67
     - 3.11
     - 0.45
   * - slow_hot
     - 1
     - 7.65
     - 3.58
     - 2.81
     - 2.98
   * - slow_hot
     - 2
     - 5.00
     - 3.45
     - 2.64
     - 3.35
   * - slow_hot
     - 3
     - 5.25
     - 4.02
     - failed
     - 2.39
   * - slow_hot
     - 4
     - 7.41
     - 4.26
     - 3.52
     - 1.85
   * - slow_hot
     - 5 (lowest I0)
     - 3.40
     - 2.42
     - 1.52
     - 5.68
   * - slow_hot
     - 6
     - 7.04
     - 3.82
     - 3.07
     - 2.49
   * - slow_hot
     - 7
     - 5.70
     - 3.14
     - 2.32
     - 3.95
   * - slow_hot
     - 8 (highest I0)
     - 7.90
     - 3.87
     - 3.12
     - 2.35

Misses
------

- slow_hot sample 3 10pA: no figures; see build/wakeup_low_leakage/mismatch/spec/wakeup/slow_hot_ileak_10p_sample_3
- slow_hot sample 5 100pA: 5.68 mV
