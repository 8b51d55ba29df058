Datasheet runs
==============

These are the runs behind the datasheet's curves, made outside CI by ``make datasheet``
(``scripts/datasheet.py``, which also wrote this file and the figures). Each is one
``signoff sim`` of a bench listed in ``benches/datasheet.toml`` into ``build/datasheet/RUN``,
with csa_core extracted from its layout and every other block schematic, as signoff reported
for each run. Nothing is taken from the model. Most of the curves show behaviour that the
specification does not bound, so they carry no limit. The decay tails below 5 pA ran with
abstol=1e-10, because the operating point at 1e-15 fails there.

A few figures need their definition. The pile-up gain is the 1 fC response taken as the
difference between the runs with and without it after 20 fC, over a lone 1 fC, each per
delivered charge. The recovery time after 100 fC runs from the injection to the last time the
shaper output lies more than 5 mV from its level before the pulse, and the record must end
within 2.5 mV of that level. The supply figure is the small-signal gain from vdda to out (a
positive figure in dB means the ripple is amplified). The INL figure shows each peak's distance
from the best straight line as a fraction of the fitted peak at the largest charge.

Results
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Corner
     - Value
   * - Gain for 1 fC at 10 pA
     - typ
     - 49.80 mV/fC
   * - Gain for 1 fC at 10 pA
     - slow_cold
     - 45.79 mV/fC
   * - Gain for 1 fC at 10 pA
     - slow_hot
     - 45.64 mV/fC
   * - Gain for 1 fC at 10 pA
     - fast_cold
     - 54.69 mV/fC
   * - Gain for 1 fC at 10 pA
     - fast_hot
     - 54.11 mV/fC
   * - Gain and peaking time for 1 fC at 10 pA, 0.5 us range
     - typ
     - 47.61 mV/fC, 0.500 us
   * - Gain and peaking time for 1 fC at 10 pA, 0.5 us range
     - slow_cold
     - 44.57 mV/fC, 0.668 us
   * - Gain and peaking time for 1 fC at 10 pA, 0.5 us range
     - slow_hot
     - 43.57 mV/fC, 0.617 us
   * - Gain and peaking time for 1 fC at 10 pA, 0.5 us range
     - fast_cold
     - 52.28 mV/fC, 0.386 us
   * - Gain and peaking time for 1 fC at 10 pA, 0.5 us range
     - fast_hot
     - 50.37 mV/fC, 0.373 us
   * - Gain for 1 fC at 1 pA
     - typ
     - 49.94 mV/fC
   * - Gain for 1 fC at 10 pA
     - typ
     - 49.80 mV/fC
   * - Gain for 1 fC at 100 pA
     - typ
     - 48.39 mV/fC
   * - Gain for 1 fC at 1 pA
     - slow_cold
     - 46.02 mV/fC
   * - Gain for 1 fC at 10 pA
     - slow_cold
     - 45.81 mV/fC
   * - Gain for 1 fC at 100 pA
     - slow_cold
     - 43.71 mV/fC
   * - ENC at 10 pA (.noise)
     - typ
     - 28.7 e-
   * - ENC at 10 pA (.noise)
     - slow_hot
     - 31.3 e-
   * - Decay constant at 1 pA
     - typ
     - 201.9 us
   * - Decay constant at 3 pA
     - typ
     - 169.6 us
   * - Decay constant at 10 pA
     - typ
     - 104.6 us
   * - Decay constant at 30 pA
     - typ
     - 50.9 us
   * - Decay constant at 100 pA
     - typ
     - 17.7 us
   * - Decay constant at 1 pA
     - fast_cold
     - 133.7 us
   * - Decay constant at 3 pA
     - fast_cold
     - 111.4 us
   * - Decay constant at 10 pA
     - fast_cold
     - 74.5 us
   * - Decay constant at 30 pA
     - fast_cold
     - 37.2 us
   * - Decay constant at 100 pA
     - fast_cold
     - 13.3 us
   * - Wake-up to within 5 mV at 100 pA
     - typ
     - 46.0 us
   * - Wake-up to within 5 mV at 100 pA
     - slow_hot
     - 46.0 us
   * - Gain of 1 fC 5 us after 20 fC, over a lone 1 fC
     - typ
     - 0.819
   * - Gain of 1 fC 5 us after 20 fC, over a lone 1 fC
     - slow_cold
     - 0.818
   * - vdda to out at 10 kHz, 100 kHz, 1 MHz
     - typ
     - -26.1, -28.8, -28.9 dB
   * - vddi to out at 10 kHz, 100 kHz, 1 MHz
     - typ
     - 5.0, 23.2, 14.6 dB
   * - vdda to out at 10 kHz, 100 kHz, 1 MHz
     - slow_cold
     - -25.6, -27.8, -29.8 dB
   * - vddi to out at 10 kHz, 100 kHz, 1 MHz
     - slow_cold
     - 8.0, 23.9, 10.6 dB
   * - vdda to out at 10 kHz, 100 kHz, 1 MHz
     - slow_hot
     - -25.1, -51.6, -28.4 dB
   * - vddi to out at 10 kHz, 100 kHz, 1 MHz
     - slow_hot
     - 6.3, 23.4, 12.0 dB
   * - vdda to out at 10 kHz, 100 kHz, 1 MHz
     - fast_cold
     - -27.1, -24.5, -27.4 dB
   * - vddi to out at 10 kHz, 100 kHz, 1 MHz
     - fast_cold
     - 3.2, 22.3, 17.7 dB
   * - vdda to out at 10 kHz, 100 kHz, 1 MHz
     - fast_hot
     - -26.2, -29.2, -27.6 dB
   * - vddi to out at 10 kHz, 100 kHz, 1 MHz
     - fast_hot
     - 1.5, 20.9, 18.8 dB
   * - Back within 5 mV after 100 fC
     - typ
     - 55.2 us
   * - Back within 5 mV after 100 fC
     - slow_cold
     - 54.7 us

Figures and their runs
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Corners
     - Netlist
     - Command
   * - ``datasheet_pulse.png``
     - pulse
     - typ, slow_cold, slow_hot, fast_cold, fast_hot
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/pulse --corner typ,slow_cold,slow_hot,fast_cold,fast_hot benches/datasheet.toml channel``
   * - ``datasheet_pulse_fast.png``
     - pulse_fast
     - typ, slow_cold, slow_hot, fast_cold, fast_hot
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/pulse_fast --corner typ,slow_cold,slow_hot,fast_cold,fast_hot benches/datasheet.toml channel --at tsel=1.0``
   * - ``datasheet_noise.png``
     - noise
     - typ, slow_hot
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/noise --corner typ,slow_hot benches/datasheet.toml enc``
   * - ``datasheet_inl.png``
     - inl
     - typ, slow_cold
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/inl --corner typ,slow_cold benches/datasheet.toml inl --at ileak=1p,10p,100p``
   * - ``datasheet_gain_leakage.png``
     - inl
     - typ, slow_cold
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/inl --corner typ,slow_cold benches/datasheet.toml inl --at ileak=1p,10p,100p``
   * - ``datasheet_decay.png``
     - decay
     - typ, fast_cold
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/decay --corner typ,fast_cold benches/datasheet.toml decay_leakage --at ileak=1p,3p,10p,30p,100p``
   * - ``datasheet_wakeup.png``
     - wakeup
     - typ, slow_hot
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/wakeup --corner typ,slow_hot benches/datasheet.toml wakeup_trace``
   * - ``datasheet_pileup.png``
     - pileup
     - typ, slow_cold
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/pileup --corner typ,slow_cold benches/datasheet.toml pileup``
   * - ``datasheet_psrr.png``
     - psrr
     - typ, slow_cold, slow_hot, fast_cold, fast_hot
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/psrr --corner typ,slow_cold,slow_hot,fast_cold,fast_hot benches/datasheet.toml psrr``
   * - ``datasheet_recovery.png``
     - recovery
     - typ, slow_cold
     - csa_core extracted, other blocks schematic
     - ``signoff sim -j 2 --samples 0 --out build/datasheet/recovery --corner typ,slow_cold benches/datasheet.toml recovery``
