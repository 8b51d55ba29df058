ENC against peaking time
========================

ENC is the rms output noise from 10 Hz to 100 MHz over the shaper peak for one delivered
electron, at 10 pA and with the 200 fF anode. At each corner the model bench first fits the
behavioural model, and its shaper is then set to each peaking time by scaling R1 C1 and R2 C2
together, with the OTA left as fitted. Because the preamplifier's rise and the OTA do not scale,
a first pass on the model alone maps the scale to the peaking time.

Two ENC columns are given for each corner. The first is ngspice .noise at pre_out of the
transistor channel (csa_core extracted from its layout, every other block schematic) through
the model's shaper, over the peak of a 1 fC transient through the bench's injection capacitor.
The second is the behavioural model alone, with its fitted noise densities and an ideal 1 fC
pulse. Neither includes the noise of the shaper itself, which the enc bench does include, so
the enc figure at 1 us lies above both. The peaking time is the one measured on the first
column; the model alone peaks within 0.02 us of it.

The channel's own two ranges (tsel = 0 and 1) are the enc bench on the whole transistor
channel, its shaper and switches included, at 10 pA. They are the open diamonds of the plot
and the second table.

Made by ``make sweep-tau`` (``scripts/sweep_tau.py``, which also wrote this file and
``sweep_tau.png``) on 2026-12-22 18:33 UTC. Points above the specification's 60 e- are misses.

.. list-table::
   :header-rows: 1

   * - Target (us)
     - typ: peaking (us)
     - typ: core and model shaper (e-)
     - typ: model alone (e-)
     - slow_hot: peaking (us)
     - slow_hot: core and model shaper (e-)
     - slow_hot: model alone (e-)
   * - 0.5
     - 0.499
     - 24.1
     - 24.0
     - 0.498
     - 26.0
     - 25.9
   * - 0.75
     - 0.751
     - 24.8
     - 24.5
     - 0.750
     - 26.0
     - 25.6
   * - 1
     - 1.001
     - 26.4
     - 25.9
     - 1.001
     - 27.2
     - 26.6
   * - 1.5
     - 1.503
     - 30.1
     - 29.3
     - 1.502
     - 30.4
     - 29.5
   * - 2
     - 2.004
     - 33.7
     - 32.8
     - 2.003
     - 33.7
     - 32.7
   * - 2.5
     - 2.506
     - 37.2
     - 36.1
     - 2.504
     - 36.9
     - 35.7
   * - 3
     - 3.009
     - 40.4
     - 39.2
     - 3.005
     - 40.0
     - 38.6
   * - 4
     - 4.014
     - 46.3
     - 44.9
     - 4.010
     - 45.5
     - 44.0

The whole channel in its two ranges (enc bench, transistors):

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Peaking (us)
     - ENC (e-)
   * - typ
     - 1 us range
     - 1.009
     - 28.7
   * - typ
     - 0.5 us range
     - 0.500
     - 26.8
   * - slow_hot
     - 1 us range
     - 1.251
     - 31.3
   * - slow_hot
     - 0.5 us range
     - 0.617
     - 29.0

.. image:: sweep_tau.png

Misses
------

None.
