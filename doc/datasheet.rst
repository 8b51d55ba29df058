metsdd datasheet
================

metsdd is one readout channel for an anode of a silicon drift detector, a hard macro in IHP SG13G2
for a multi-channel X-ray fluorescence chip. The anode's electrons are integrated on a 15 fF feedback
capacitor by a PMOS-input folded-cascode charge amplifier (csa_core). Its DC feedback is a single
minimum-width PMOS, Mf, whose gate is set by a self-adaptive replica and whose source is fed from a
divider on the output, so the channel stays continuously sensitive for anode leakage from 1 to
100 pA with no reset in normal operation. A CR-RC shaper on a two-stage Miller OTA follows, with a
peaking time of 1 us or 0.5 us chosen by the static input ``tsel``, and a negative-going output of
about 50 mV/fC. The input stage runs from its own supply pin, ``vddi``, so that ripple on the analog
supply stays below the channel's noise. The bias comes from a 2 uA reference through a distribution
block with power-down switches, and a small sequencer brings the channel from power-down to ready in
about 46 us.

Every figure below names the run that made it and its netlist. "Extracted" means csa_core simulated
from its drawn layout with the other blocks as schematics, which is how every channel bench runs.

Connecting the channel
----------------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Use
   * - ``in``
     - analog input
     - Anode. The channel is designed for 200 fF of anode and 1 to 100 pA of leakage drawn out of the node.
   * - ``out``, ``out_fb``
     - analog output
     - Shaper output and its feedback strap. Join them at the level above. Baseline at about 1.19 V (channel bench, typ, extracted),
       pulses negative-going, 1 pF load.
   * - ``pre_out``, ``pre_fb``
     - analog
     - Charge amplifier output and its feedback node. Join them at the level above; keep the join short,
       because pre_fb carries Cf and the reset switch.
   * - ``iref``
     - analog input
     - 2 uA sourced into the pin from a PMOS mirror on vdda. It is cut at the pin in power-down.
   * - ``bias_en``, ``reset``
     - 1.2 V logic inputs
     - From the sequencer ``metsdd_seq``, shifted to vdda (``reset`` to vddi) inside the macro.
   * - ``tsel``
     - 1.2 V logic input
     - Peaking range: 0 for 1 us, 1 for 0.5 us. Static, but it may change while the channel is awake.
   * - ``vdda``
     - supply
     - 3.0 to 3.6 V analog supply of everything but the input stage.
   * - ``vddi``
     - supply
     - The input stage's supply, at the voltage of vdda, about 0.3 mA. Its ripple reaches the output
       multiplied by about 14, so it must come from a clean source (see supply rejection below).
   * - ``vddd``
     - supply
     - 1.08 to 1.32 V logic supply of the level shifters and the sequencer.
   * - ``vss``
     - ground
     - One ground, tied once to the substrate.

The sequencer ``metsdd_seq`` is placed beside the channel on the kit's 1.2 V standard cells. Its ports
are ``clk`` (2 MHz), ``rst_n`` (asynchronous, active low, resets into power-down), ``pd`` (asynchronous,
high for power-down), and the outputs ``bias_en``, ``reset`` and ``ready``. Drive ``clk`` from a
standard cell, with transitions inside the cells' characterised 2.5 ns; the power-down current was
simulated with 1 ns edges. Routed on the kit's stock OpenROAD flow it is 70 cells, 13 of them
flip-flops, with 0.1 ns of hold slack at the fast corner and 150 ns of setup slack.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda
     - 3.0 to 3.6 V
   * - vddi
     - equal to vdda; ripple in the shaping band below about 15 uV rms
   * - vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 70 C
   * - Anode capacitance
     - 200 fF
   * - Anode leakage
     - 1 to 100 pA
   * - Charge per event
     - up to 1.8 fC inside the INL limit (about 11 keV in silicon)
   * - Reference current
     - 2 uA
   * - Sequencer clock
     - 2 MHz

The corners of the sign-off are typ (tt, 3.3 V, 27 C), slow_cold and slow_hot (ss, 3.0 V, wcs
passives, 1.08 V logic, -20 and 70 C), and fast_cold and fast_hot (ff, 3.6 V, bcs passives, 1.32 V
logic, -20 and 70 C).

Power-down and wake-up
----------------------

In power-down the sequencer holds ``reset`` high and ``bias_en`` low. The reference current is cut at
the ``iref`` pin, every mirror is off, Mf's gate is pulled to vdda and pre_out sits at a defined level,
so a long power-down leaves the channel in one known DC state. The sequencer's clock is gated off as
well: the gate opens on the level ``!pd || bias_en``, and ``bias_en`` only falls once the power-down
sequence has finished, so only the gate's own latch sees the clock.

The sequence below is counted in cycles of the 2 MHz clock. The counts are the RTL parameters
``T_BIAS`` (11) and ``T_SETTLE`` (78). The times follow from those counts and the two-stage
synchroniser, and agree with the wakeup bench at typ (RTL in d_cosim, ready at 46.02 us) and the pd
bench at fast_hot (routed gates, bias_en up 1.2 us after rst_n with pd low, bias_en down 1.9 us after
pd rises).

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - ``pd`` falls
     - 0
   * - ``bias_en`` rises, after the two-stage synchroniser
     - 1.0 to 1.5 us
   * - ``reset`` falls (input reset released), T_BIAS cycles later
     - about 7 us
   * - ``ready`` rises, T_SETTLE cycles later
     - about 46 us
   * - ``pd`` rises: ``ready`` falls, then ``reset`` rises, then ``bias_en`` falls, one cycle apart
     - 1.0 to 2.5 us after ``pd`` rises

While ``reset`` is high the amplifier runs in unity feedback through the reset switch, so the bias,
the replica and Mf's gate settle together. When ``reset`` falls, the preset in reset_sw puts a charge
on the input that lands pre_out just below its 100 pA level, and Mf brings it to its own level for
the leakage present. The shaper's baseline is within 5 mV of its settled value at ``ready``. A
``pd`` pulse of any length is followed: a pulse shorter than the synchroniser may be ignored, and any
longer one runs the sequence to its end or back to power-down.

Performance
-----------

The table holds every row of the specification, and the project's own rows after them, as the
whole sign-off run (``signoff run signoff/metsdd.toml``, which ``make check`` and CI run) measured
them, here in the run of ``.ci/run`` on a clean clone of commit 8f732c6. Each figure is the one at the typical corner and the worst over the five corners and the
mismatch samples, with where it occurred. Channel figures come from csa_core extracted with the other
blocks schematic. The model row compares the behavioural model with that same netlist, and the
sequencer's rows come from its RTL in Icarus and its routed gates.

.. include:: datasheet_table.rst

The shaper's response to 1 fC at the five corners is below, in the 1 us range (run ``pulse`` of
``make datasheet``) and in the 0.5 us range (run ``pulse_fast``, tsel = 1). In the 1 us range the
peak per delivered charge runs from 45.6 mV/fC at slow_hot to 54.7 mV/fC at fast_cold, and the peaking
time from 0.69 us at fast_hot to 1.44 us at slow_cold, because nothing is trimmed and rhigh and
cap_cmim move the shaper's time constant with the passives' corner. In the 0.5 us range the peak runs
from 43.6 to 52.3 mV/fC and the peaking time from 0.37 to 0.67 us. The short range reads a few per
cent lower because the OTA's own delay, which does not scale with the range, is a larger part of it.

.. image:: datasheet_pulse.png

.. image:: datasheet_pulse_fast.png

``tsel`` may change while the channel is awake. The switch gates' charge moves the output by about
2.4 mV, which decays with the shaper's time constants, so the baseline never leaves 5 mV of its
settled value (run ``range_switch`` of ``signoff/metsdd.toml``, typ, 10 and 100 pA, extracted).

Noise
-----

ENC is the rms output noise from 10 Hz to 100 MHz (.noise) over the shaper peak for one delivered
electron, at the channel's own peaking time at each corner. In the 1 us range it is 28.7 e- at typ
and 31.3 e- at slow_hot, where it binds (run ``noise``). The largest contributions at 1 us are Mf's
shot noise, then M1's channel noise, then the anode's shot noise at 10 pA. The 0.5 us range trades
the parallel noise for series noise: at 10 pA it gives 26.8 e- at typ, and at 100 pA 39.2 e- at typ
and 43.2 e- at slow_cold, the worst corner (the CI run of ``signoff run``, extracted).

.. image:: datasheet_noise.png

ENC against peaking time from 0.5 to 4 us comes from ``make sweep-tau``: .noise of the channel
with the extracted core, read through the behavioural model's shaper set to each peaking time, and
the behavioural model alone (``doc/sweep_tau.rst`` holds the table). The model's shaper adds no noise
of its own, so these figures lie a little below the channel's own ENC. ENC rises with peaking time,
because Mf's and the anode's shot noise grow with it, and stays below 43 e- at 4 us. The open
diamonds are the whole transistor channel in its two ranges.

.. image:: sweep_tau.png

Linearity, leakage and decay
----------------------------

INL to 1.8 fC is the largest distance of the shaper peaks from their best straight line over 0.2
to 1.8 fC, as a fraction of the full-scale peak. The run ``inl`` gives it at 1, 10 and 100 pA. The
gain falls with leakage, because Mf's small-signal resistance N·Ut/(I_L + I0) shortens the
preamplifier's decay: for 1 fC it is 49.9, 49.8 and 48.4 mV/fC at 1, 10 and 100 pA at typ, and
46.0, 45.8 and 43.7 mV/fC at slow_cold.

.. image:: datasheet_inl.png

.. image:: datasheet_gain_leakage.png

The preamplifier's decay constant is N·Cf·Ut/(I_L + I0) with N = 5 and I0 about 9.8 pA at typ. The
run ``decay`` measured 202, 170, 105, 50.9 and 17.7 us at 1, 3, 10, 30 and 100 pA at typ, and 134 to
13.3 us over the same range at fast_cold.

.. image:: datasheet_decay.png

The model's long records (``make model-records``, ``doc/model_records.rst``) give INL against
leakage from 1 to 100 pA at every corner. These are model figures: the model's only nonlinearity is
Mf, and its INL reads about 1.35 times the transistors' where both were run.

Wake-up
-------

The wake-up below (run ``wakeup``, 100 pA) shows pd, the input reset, ready and the shaper output.
The output is within 5 mV of its settled value at ready, 46.0 us after pd falls, at typ and at
slow_hot.

.. image:: datasheet_wakeup.png

Supply rejection
----------------

The loop holds M1's source-gate voltage, so whatever moves M1's source moves the input, and the charge
this takes from the anode capacitance reaches the output multiplied by about C_in/Cf. M1 therefore
runs from its own pin, ``vddi``, together with its replica, the wells and plates on the input and the
reset shifter, and ``vdda`` feeds the rest. The run ``psrr`` puts a small signal on each supply pin in
turn and takes the gain to ``out``, awake at 10 pA, at every corner (``make datasheet``, extracted):

.. list-table::
   :header-rows: 1

   * - Pin
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - Worst over the corners
   * - ``vdda``
     - -26.1 dB
     - -28.8 dB
     - -28.9 dB
     - -24.5 dB (fast_cold, 100 kHz)
   * - ``vddi``
     - 5.0 dB
     - 23.2 dB
     - 14.6 dB
     - 23.9 dB (slow_cold, 100 kHz)

The first three columns are typ. ``vddd`` reaches the output only through the static level
shifters, and the same run gives less than -220 dB. At typ the channel's rms output noise is 229 uV
(the same run's .noise, 10 Hz to 100 MHz), and 1 mV on vdda gives at most 50 uV there, so vdda
needs no filter of its own. 1 mV on vddi gives 14.4 mV, so vddi's ripple in the shaping band
must stay below about 15 uV rms for its share of the output to stay below the channel's noise. A
separate regulator, or a branch of vdda filtered for the channels alone, serves. vddi draws a steady
0.3 mA and no switched current while awake. vddi must sit at vdda's voltage, which is how every run
here was made. An offset between the two has not been run.

.. image:: datasheet_psrr.png

Behaviour the specification does not bound
------------------------------------------

These figures come from the runs of ``make datasheet`` named in ``doc/datasheet_runs.rst``, with
csa_core extracted and the other blocks schematic, except the count-rate figures, which come from
the behavioural model.

.. list-table::
   :header-rows: 1

   * - Quantity
     - typ
     - The other corner run
   * - Gain of 1 fC arriving 5 us after 20 fC, over a lone 1 fC (run ``pileup``)
     - 0.819
     - 0.818 at slow_cold
   * - Recovery to within 5 mV of the baseline after 100 fC (run ``recovery``)
     - 55.2 us
     - 54.7 us at slow_cold
   * - Baseline shift against the rate of 1 fC pulses (model, ``make model-records``)
     - 9.9 mV at 100 kHz, 19.7 mV at 200 kHz
     - 20.1 mV at 200 kHz, slow_hot

The shaper is AC-coupled with no pole-zero cancellation, so the baseline moves with count rate and a
pulse that rides the undershoot of a large one reads low. After a large charge the preamplifier
clips for about 30 us before Mf brings it back. A baseline restorer would improve both, and is not in
this design.

.. image:: datasheet_pileup.png

.. image:: datasheet_recovery.png

.. image:: model_records_baseline.png

Layout
------

csa_core is drawn (``layout/csa_core.py``): Mf at the centre of its 32 replica copies in a 3 by 11
array, MN1 beside M1 in an n-well of their own on vddi, the five divider units interleaved, and Cf and
the compensation as MIMs. The input's tracks run between vss and vddi, which leaves 0.77 fF from vdda
to the input in the extraction. The rest of the channel is schematic in this release.

.. image:: csa_core_layout.png
