Long records on the model
=========================

These records are too long for the transistor channel, so they run on the behavioural model
alone. At each corner the model is fitted by the model bench from block simulations of the
transistor channel (csa_core extracted from its layout, every other block schematic) and then
driven by ideal triangular current pulses with 20 ns edges. The model's only nonlinearity is
Mf's exponential law, so the INL here is Mf's share and leaves out that of the follower and
the shaper.

Made by ``make model-records`` (``scripts/model_records.py``, which also wrote this file and its two
figures) on 2026-12-22 04:49 UTC. Every figure below comes from the model.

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
     - 0.032
     - 0.011
   * - 3
     - 0.025
     - 0.045
     - 0.017
     - 0.040
     - 0.014
   * - 10
     - 0.042
     - 0.078
     - 0.030
     - 0.066
     - 0.024
   * - 30
     - 0.091
     - 0.165
     - 0.065
     - 0.137
     - 0.051
   * - 100
     - 0.242
     - 0.419
     - 0.176
     - 0.355
     - 0.138

The largest INL is 0.419 % at slow_cold and 100 pA.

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
     - 0.00, 45.96
     - 0.00, 42.26
     - 0.00, 42.15
     - 0.00, 50.46
     - 0.00, 49.98
   * - 2
     - 0.01, 45.96
     - 0.01, 42.26
     - 0.03, 42.15
     - 0.00, 50.46
     - 0.01, 49.98
   * - 5
     - 0.17, 45.94
     - 0.22, 42.22
     - 0.26, 42.12
     - 0.09, 50.44
     - 0.12, 49.96
   * - 10
     - 0.57, 45.88
     - 0.76, 42.14
     - 0.75, 42.07
     - 0.37, 50.38
     - 0.38, 49.92
   * - 20
     - 1.43, 45.76
     - 1.96, 41.97
     - 1.79, 41.97
     - 1.01, 50.25
     - 0.96, 49.84
   * - 50
     - 4.14, 45.45
     - 5.82, 41.58
     - 5.04, 41.71
     - 3.09, 49.89
     - 2.77, 49.62
   * - 100
     - 8.99, 45.13
     - 12.74, 41.15
     - 10.85, 41.50
     - 6.79, 49.43
     - 5.90, 49.34
   * - 200
     - 17.87, 43.74
     - 18.23, 35.45
     - 18.22, 38.17
     - 14.94, 48.94
     - 12.74, 49.12

The largest shift is 18.23 mV at slow_cold and 200 kHz.

.. image:: model_records_baseline.png

Misses and failures
-------------------

None.
