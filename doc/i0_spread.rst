I0 over mismatch
================

I0, the current of Mf in each direction at zero leakage, was fitted from the DC level of pre_out at
10, 30 and 100 pA for 16 mismatch samples at the typical process and supply, at 27 and -20 C, on
the schematic netlists (``make i0-spread``, ``scripts/i0_spread.py``, which also wrote this file). The
samples carry the same seeds at both temperatures.

.. list-table::
   :header-rows: 1

   * - Temperature
     - exp(mean of ln(I0))
     - sigma of ln(I0)
     - Lowest I0 (sample)
     - Highest I0 (sample)
     - Nominal times exp(-3 sigma) to exp(+3 sigma)
   * - 27 C
     - 6.60 pA
     - 0.357
     - 3.35 pA (11)
     - 12.51 pA (16)
     - 2.26 to 19.26 pA
   * - -20 C
     - 6.59 pA
     - 0.425
     - 2.96 pA (11)
     - 14.12 pA (16)
     - 1.84 to 23.60 pA
