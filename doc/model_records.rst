Long records on the model
=========================

These records are too long for the transistor channel, so they run on the behavioural model
alone. At each corner the model is fitted by the model bench from block simulations of the
transistor channel (csa_core extracted from its layout, every other block schematic) and then
driven by ideal triangular current pulses with 20 ns edges. The model's only nonlinearity is
Mf's exponential law, so the INL here is Mf's share and leaves out that of the follower and
the shaper.

Made by ``make model-records`` (``scripts/model_records.py``, which also wrote this file and its two
figures) on 2026-12-22 17:15 UTC. Every figure below comes from the model.

INL against leakage
-------------------

INL is the largest distance of the shaper peaks for 0.2 to 1.8 fC from their best straight line,
in % of the largest peak. The specification allows 0.5 %.

.. list-table::
   :header-rows: 1

   * - Leakage (pA)
     - typ (%)
     - slow_cold (%)
     - slow_hot (%)
     - fast_cold (%)
     - fast_hot (%)
   * - 1
     - 0.020
     - 0.036
     - 0.013
     - 0.033
     - 0.011
   * - 3
     - 0.025
     - 0.046
     - 0.017
     - 0.040
     - 0.014
   * - 10
     - 0.043
     - 0.078
     - 0.030
     - 0.067
     - 0.024
   * - 30
     - 0.092
     - 0.166
     - 0.066
     - 0.138
     - 0.051
   * - 100
     - 0.243
     - 0.421
     - 0.178
     - 0.357
     - 0.140

The largest INL is 0.421 % at slow_cold and 100 pA.

.. image:: model_records_inl.png

Baseline against count rate
---------------------------

1 fC pulses at a fixed rate, at 10 pA, for at least 12 pulses and 1.5 ms. The shift is the
shaper output just before each of the last five pulses less its level with no pulses, positive
against the pulse's direction. The peak is the depth of those pulses below their own
preceding level.

.. list-table::
   :header-rows: 1

   * - Rate (kHz)
     - typ: shift (mV), peak (mV)
     - slow_cold: shift (mV), peak (mV)
     - slow_hot: shift (mV), peak (mV)
     - fast_cold: shift (mV), peak (mV)
     - fast_hot: shift (mV), peak (mV)
   * - 1
     - 0.00, 50.71
     - 0.00, 46.64
     - 0.00, 46.50
     - 0.00, 55.67
     - 0.00, 54.86
   * - 2
     - 0.01, 50.71
     - 0.02, 46.63
     - 0.03, 46.50
     - 0.00, 55.67
     - 0.01, 55.11
   * - 5
     - 0.19, 50.68
     - 0.25, 46.60
     - 0.29, 46.47
     - 0.10, 55.65
     - 0.13, 55.09
   * - 10
     - 0.62, 50.61
     - 0.84, 46.50
     - 0.83, 46.41
     - 0.40, 55.59
     - 0.42, 55.04
   * - 20
     - 1.57, 50.48
     - 2.16, 46.32
     - 1.97, 46.29
     - 1.12, 55.44
     - 1.06, 54.95
   * - 50
     - 4.57, 50.13
     - 6.42, 45.87
     - 5.56, 46.00
     - 3.41, 55.03
     - 3.05, 54.70
   * - 100
     - 9.92, 49.77
     - 14.07, 45.40
     - 11.99, 45.77
     - 7.49, 54.51
     - 6.51, 54.38
   * - 200
     - 19.77, 48.23
     - 20.10, 39.02
     - 20.13, 42.03
     - 16.52, 53.97
     - 14.09, 54.14

The largest shift is 20.13 mV at slow_hot and 200 kHz.

.. image:: model_records_baseline.png

Misses and failures
-------------------

None.
