I0 over mismatch
================

I0, the current of Mf in each direction at zero leakage, was fitted from the DC level of pre_out at
10, 30 and 100 pA for 16 mismatch samples at the typical process and supply, at 27 and -20 C, with
csa_core extracted from its layout and every other block schematic (``make i0-spread``,
``scripts/i0_spread.py``, which also wrote this file). The samples carry the same seeds at both
temperatures.

.. list-table::
   :header-rows: 1

   * - Temperature
     - exp(mean of ln(I0))
     - sigma of ln(I0)
     - Lowest I0 (sample)
     - Highest I0 (sample)
     - Nominal times exp(-3 sigma) to exp(+3 sigma)
   * - 27 C
     - 6.43 pA
     - 0.221
     - 4.45 pA (10)
     - 10.09 pA (4)
     - 3.31 to 12.49 pA
   * - -20 C
     - 6.54 pA
     - 0.271
     - 4.15 pA (10)
     - 11.30 pA (4)
     - 2.91 to 14.73 pA
