Long records on the model
=========================

These records are too long for the transistor channel, so they run on the behavioural model
alone. At each corner the model is fitted by the model bench from block simulations of the
transistor channel (csa_core extracted from its layout, every other block schematic) and then
driven by ideal triangular current pulses with 20 ns edges. The model's only nonlinearity is
Mf's exponential law, so the INL here is Mf's share and leaves out that of the follower and
the shaper.

Made by ``make model-records`` (``scripts/model_records.py``, which also wrote this file and its two
figures) on 2026-12-22 18:38 UTC. Every figure below comes from the model.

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
     - 0.028
     - 0.051
     - 0.019
     - 0.046
     - 0.016
   * - 3
     - 0.033
     - 0.060
     - 0.022
     - 0.054
     - 0.019
   * - 10
     - 0.051
     - 0.092
     - 0.035
     - 0.080
     - 0.029
   * - 30
     - 0.099
     - 0.179
     - 0.071
     - 0.151
     - 0.056
   * - 100
     - 0.250
     - 0.430
     - 0.182
     - 0.368
     - 0.144

The largest INL is 0.430 % at slow_cold and 100 pA.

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
     - 0.00, 50.63
     - 0.00, 46.53
     - 0.00, 46.44
     - 0.00, 55.58
     - 0.00, 54.79
   * - 2
     - 0.01, 50.63
     - 0.01, 46.53
     - 0.02, 46.44
     - 0.00, 55.58
     - 0.01, 54.83
   * - 5
     - 0.16, 50.61
     - 0.20, 46.50
     - 0.25, 46.41
     - 0.07, 55.56
     - 0.11, 55.04
   * - 10
     - 0.57, 50.55
     - 0.77, 46.41
     - 0.78, 46.35
     - 0.35, 55.51
     - 0.39, 54.56
   * - 20
     - 1.51, 50.42
     - 2.07, 46.23
     - 1.92, 46.24
     - 1.05, 55.36
     - 1.02, 54.90
   * - 50
     - 4.50, 50.07
     - 6.34, 45.80
     - 5.51, 45.95
     - 3.33, 54.96
     - 3.01, 54.66
   * - 100
     - 9.87, 49.72
     - 14.01, 45.34
     - 11.94, 45.73
     - 7.42, 54.44
     - 6.47, 54.34
   * - 200
     - 19.74, 48.19
     - 20.07, 39.00
     - 20.11, 42.01
     - 16.47, 53.92
     - 14.05, 54.11

The largest shift is 20.11 mV at slow_hot and 200 kHz.

.. image:: model_records_baseline.png

Misses and failures
-------------------

None.
