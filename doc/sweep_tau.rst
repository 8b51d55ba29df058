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
``sweep_tau.png``) on 2026-12-22 16:10 UTC. Points above the specification's 60 e- are misses.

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
     - 23.5
     - 23.5
     - 0.497
     - 25.5
     - 25.5
   * - 0.75
     - 0.750
     - 23.9
     - 23.6
     - 0.750
     - 25.2
     - 24.9
   * - 1
     - 1.001
     - 25.2
     - 24.6
     - 1.001
     - 26.1
     - 25.6
   * - 1.5
     - 1.502
     - 28.3
     - 27.5
     - 1.502
     - 28.8
     - 28.0
   * - 2
     - 2.004
     - 31.6
     - 30.6
     - 2.002
     - 31.8
     - 30.7
   * - 2.5
     - 2.506
     - 34.7
     - 33.5
     - 2.504
     - 34.7
     - 33.4
   * - 3
     - 3.009
     - 37.6
     - 36.2
     - 3.005
     - 37.4
     - 36.0
   * - 4
     - 4.015
     - 42.9
     - 41.4
     - 4.010
     - 42.5
     - 40.8

The whole channel in its two ranges (enc bench, transistors):

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Peaking (us)
     - ENC (e-)
   * - typ
     - 1 us range
     - 1.010
     - 27.5
   * - typ
     - 0.5 us range
     - 0.500
     - 26.3
   * - slow_hot
     - 1 us range
     - 1.252
     - 30.1
   * - slow_hot
     - 0.5 us range
     - 0.617
     - 28.4

.. image:: sweep_tau.png

Misses
------

None.
