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

Every figure below names the run that made it and its netlist. Every channel bench now runs the five
drawn blocks (csa_core, shaper, bias_dist, reset_sw, level_shift) extracted from their layouts, with
supply_mon as its schematic. The table of rows (``doc/datasheet_table.rst``) comes from the CI run of
91dd4a1, which ran them so. Figures in the text that name the CI run of 14f423e, and the ones marked
"extracted" beside them, come from the channel of that commit, in which csa_core alone was extracted
and the other blocks ran as schematics with estimated wire loads. The plots, and the figures quoted
beside them from ``make datasheet``, ``make sweep-tau`` and ``make model-records``, were made on the
channel before the split of the supply domains and have not been redrawn.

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
       While vddi is down, the input needs a junction to vss outside the macro (see power-up below).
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
     - From the sequencer ``metsdd_seq``, shifted to vdda and vddi (``reset`` to vddi only) inside
       the macro.
   * - ``supply_ok``
     - 1.2 V logic output
     - High once vdda and vddi are both up. Connect it to the sequencer's ``supply_ok``.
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
       vdda and vddi may come up in either order, with vddd first or together with them (see
       power-up below).
   * - ``vddd``
     - supply
     - 1.08 to 1.32 V logic supply of the level shifters and the sequencer.
   * - ``vss``
     - ground
     - One ground, tied once to the substrate.

The sequencer ``metsdd_seq`` is placed beside the channel on the kit's 1.2 V standard cells. Its ports
are ``clk`` (2 MHz), ``rst_n`` (asynchronous, active low, resets into power-down), ``pd`` (asynchronous,
high for power-down), ``supply_ok`` (asynchronous, from the channel; low acts as a high ``pd``), and
the outputs ``bias_en``, ``reset`` and ``ready``. Drive ``clk`` from a standard cell with transitions
of at most 2.5 ns, the slowest that the cells are characterised for. The clock keeps running through
power-down, and the clock gate's latch and AND gate draw crowbar current on every edge that grows with
the edge time, so the power-down current below is simulated with 2.5 ns edges, and the flow times the
design with that transition on ``clk``. Routed on the kit's stock OpenROAD flow it is 65 cells, 13 of
them flip-flops, with 0.13 ns of hold slack at the fast corner and 150 ns of setup slack.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdda
     - 3.0 to 3.6 V
   * - vddi
     - equal to vdda; ripple from 10 kHz to 1 MHz at most 10 uV rms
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
     - 2 MHz, transitions of at most 2.5 ns

The corners of the sign-off are typ (tt, 3.3 V, 27 C), slow_cold and slow_hot (ss, 3.0 V, wcs
passives, 1.08 V logic, -20 and 70 C), and fast_cold and fast_hot (ff, 3.6 V, bcs passives, 1.32 V
logic, -20 and 70 C).

Power-down and wake-up
----------------------

In power-down the sequencer holds ``reset`` high and ``bias_en`` low. The reference current is cut at
the ``iref`` pin, every mirror is off, Mf's gate is pulled to vdda and pre_out to vddi, so a long
power-down leaves the channel in one known DC state. The sequencer's clock is gated off as well: the
gate opens on the level ``!sleep || bias_en``, where sleep is ``pd`` or a low ``supply_ok``, and
``bias_en`` only falls once the power-down sequence has finished, so only the gate's own latch sees
the clock.

The sequence below is counted in cycles of the 2 MHz clock. The counts are the RTL parameters
``T_BIAS`` (11) and ``T_SETTLE`` (78). The times follow from those counts and the two-stage
synchroniser, and agree with the wakeup bench at typ (RTL in d_cosim, pd falling in the middle of the
clock's low phase, ready at 45.6 us) and the pd bench at fast_hot (routed gates, 11 clock edges from
bias_en to the release, bias_en low on the fourth edge after pd).

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - ``pd`` falls
     - 0
   * - ``bias_en`` rises, after the two-stage synchroniser
     - 1.0 to 1.5 us; one or two clock cycles sooner after a ``pd`` pulse too short to start the
       sequence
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

Power-up
--------

vdda and vddi may come up in either order, with vddd first or together with them. Until vddd is up
the level shifters have no input supply, so the channel is not held in power-down, and it draws
current from both analog supplies. The channel's supply monitor raises ``supply_ok`` once vdda and
vddi are both above about 1.9 to 2.2 V (supply_mon alone, schematic, five corners, a design run
whose deck is not kept), with some hysteresis, and the sequencer holds the channel in power-down
until then, so the sequence above starts from the later of the two. Until vddd and ``rst_n`` are up
the sequencer does nothing, and the system releases ``rst_n`` once vddd is up. Each analog domain
has its own power-down clamps, driven from a level shifter on its own supply, so with vddd up the
domain that is up holds its nets at their power-down levels while the other is down, and no p+
diffusion of one domain is forward-biased into a well of the other by more than 0.21 V.

``supply_ok`` rises near 2 V, below the operating range, so ``ready`` marks a settled channel only
after supply ramps as fast as those of the power-up runs (2 us). With slower ramps, ``ready`` can
rise before the baseline has settled, or before the supplies are up. In that case hold ``pd`` high
until vdda and vddi are within 3.0 to 3.6 V.

The run ``powerup`` (100 pA, every corner, csa_core extracted, in the CI run of 14f423e) ramps vddd at once and each analog
supply over 2 us, with the later one held at 0 V by its source for 10 us. The table gives the worst
of the five corners.

.. list-table::
   :header-rows: 1

   * - Order
     - ready after the later supply
     - pre_out from settled at or after ready
     - Largest forward voltage between the domains
     - Peak current into the source of the supply that is down
     - Current from the supply that is up, before the other comes
   * - all together
     - 48.5 us (rst_n at 3 us)
     - 8.9 mV
     - 0.09 V
     -
     -
   * - vddi 10 us after vdda
     - 47.0 us
     - 9.1 mV
     - 0.21 V (slow_hot)
     - 5.3 uA into vddi
     - 2.1 to 2.2 uA from vdda
   * - vdda 10 us after vddi
     - 47.0 us
     - 8.2 mV
     - 0.20 V (slow_cold)
     - 4.5 uA into vdda
     - 0.4 to 0.5 uA from vddi

The peak current into the source of the supply that is down is the largest sample over its 10 us at
0 V, and comes while the other supply ramps; the bench does not print its steady value.

While vddi is down, the input relies on a junction to vss outside the macro (the anode's own or the
pad's protection), as the power-up runs model it. Without such a junction, vddi left at 0 V or
floating while vdda is up and leakage flows drives the input far below vss. A supply that is down
modelled as a regulator's open or 1 kohm output has not been run.

Performance
-----------

The table holds every row of the specification, and the project's own rows after them, as the
whole sign-off run (``signoff run signoff/metsdd.toml``, which ``make check`` and CI run) measured
them, here in the run of ``.ci/run`` on a clean clone of commit 14f423e. Each figure is the one at the typical corner and the worst over the five corners and the
mismatch samples, with where it occurred. Channel figures come from csa_core extracted with the other
blocks schematic. The model row compares the behavioural model with that same netlist, and the
sequencer's rows come from its RTL in Icarus and its routed gates.

.. include:: datasheet_table.rst

The shaper's response to 1 fC at the five corners is below, in the 1 us range (run ``pulse`` of
``make datasheet``, on the channel before the split of the supply domains) and in the 0.5 us range
(run ``pulse_fast``, tsel = 1). In the CI run of 14f423e the peak per delivered charge in the 1 us
range runs from 45.8 mV/fC at slow_hot to 55.0 mV/fC at fast_cold, and the peaking time from 0.69 us
at fast_hot to 1.44 us at slow_cold, because nothing is trimmed and rhigh and cap_cmim move the
shaper's time constant with the passives' corner. In the 0.5 us range the peak runs from 43.7 to
52.5 mV/fC and the peaking time from 0.37 to 0.67 us. The short range reads a few per
cent lower because the OTA's own delay, which does not scale with the range, is a larger part of it.

.. image:: datasheet_pulse.png

.. image:: datasheet_pulse_fast.png

``tsel`` may change while the channel is awake. The switch gates' charge moves the output by several
millivolts, most on the change back to the 1 us range, and decays with the shaper's time constants,
so the baseline is back within 5 mV of its settled value in under 1 us (row ``range_switch``, 10 and
100 pA, every corner: 0.47 us at typ and at most 0.70 us, slow_cold at 10 pA, in the CI run of
91dd4a1, extracted).

Noise
-----

ENC is the rms output noise from 10 Hz to 100 MHz (.noise) over the shaper peak for one delivered
electron, at the channel's own peaking time at each corner. In the 1 us range it is 28.6 e- at typ
and 31.2 e- at slow_hot, where it binds (the CI run of 14f423e, extracted). The largest
contributions at 1 us are Mf's shot noise, then M1's channel noise, then the anode's shot noise at
10 pA (run ``noise`` of ``make datasheet``, on the channel before the split of the domains). The
0.5 us range trades the parallel noise for series noise: at 10 pA it gives 26.7 e- at typ, and at
100 pA 39.1 e- at typ and 43.2 e- at slow_cold, the worst corner (the same CI run).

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
run ``decay`` of ``make datasheet``, on the channel before the split of the domains and before its
fit took the difference from a run with no injection, measured 202, 170, 105, 50.9 and 17.7 us at 1,
3, 10, 30 and 100 pA at typ, and 134 to 13.3 us over the same range at fast_cold. The sign-off's
``decay`` bench now gives 101.5 us at 10 pA at typ, within 1.4 % of its small-signal value of
100.2 us.

.. image:: datasheet_decay.png

The model's long records (``make model-records``, ``doc/model_records.rst``) give INL against
leakage from 1 to 100 pA at every corner. These are model figures: the model's only nonlinearity is
Mf, and its INL reads about 1.35 times the transistors' where both were run.

Wake-up
-------

The wake-up below (run ``wakeup``, 100 pA) shows pd, the input reset, ready and the shaper output.
The output is within 5 mV of its settled value at ready, about 46 us after pd falls, at typ and at
slow_hot. The plot is from the channel before the split of the supply domains; the CI run of
14f423e (``signoff run``, csa_core extracted) gives 45.6 us at every corner, with the shaper output at most 0.73 mV and pre_out at
most 9.7 mV from settled at or after ready at 100 pA. At 10 pA the shaper output is at most 4.4 mV
off at ready over mismatch, while pre_out is still 60 to 150 mV above its settled level, because Mf
carries only I_L + I0 and the shaper does not pass the slow tail.

.. image:: datasheet_wakeup.png

Supply rejection
----------------

The loop holds M1's source-gate voltage, so whatever moves M1's source moves the input, and the charge
this takes from the anode capacitance reaches the output multiplied by about C_in/Cf. M1 therefore
runs from its own pin, ``vddi``, together with its replica, Mf and its replica bank, the follower, the
wells and plates on the input and the reset shifter, and ``vdda`` feeds the rest. The run ``psrr``
puts a small signal on each supply pin in turn, and on vdda and vddi together, and takes the gain to
``out``, awake at 10 pA in the 1 us range (the CI run of 14f423e, ``signoff run``, every corner, extracted):

.. list-table::
   :header-rows: 1

   * - Pin
     - 10 kHz
     - 100 kHz
     - 1 MHz
     - Worst over the corners
   * - ``vdda``
     - -25.8 dB
     - -21.5 dB
     - -27.1 dB
     - -19.9 dB (fast_cold, 100 kHz)
   * - ``vddi``
     - 4.9 dB
     - 23.0 dB
     - 14.4 dB
     - 23.7 dB (slow_cold, 100 kHz)
   * - ``vdda`` and ``vddi`` together
     - 5.0 dB
     - 23.1 dB
     - 14.5 dB
     - 23.8 dB (slow_cold, 100 kHz)

The first three columns are typ. ``vddd`` reaches the output only through the static level
shifters, and the same run gives less than -220 dB. At typ the channel's rms output noise is 229 uV
(the same run's .noise, 10 Hz to 100 MHz), and 1 mV on vdda gives at most 84 uV there, so vdda
needs no filter of its own (row psrr, both ranges, 10 and 100 pA, at most 0.37 of the noise).

vddi carries the whole input sensitivity: 1 mV on vddi gives about 14 mV at the output. Its ripple
from 10 kHz to 1 MHz must stay at or below 10 uV rms, which gives at most 143 uV, 0.62 of the noise
at typ (row psrr_vddi, the worst of vddi alone and both pins together, both ranges, 10 and 100 pA).
vddi needs a low-noise regulator of its own, or one regulator for vdda and vddi whose output meets
the 10 uV bound, because the two pins moving together give the output the same 14 mV per mV. A
filter from vdda on the chip does not serve: with any RC that fits on the chip the channel sees
vdda's ripple as it would see vddi's. vddi draws a steady 0.3 mA and no switched current while
awake. vddi must sit at vdda's voltage, which is how every run here was made; the review found a
50 mV offset between the two harmless at typ, on the channel before the split of the domains.

The plot below is from the channel before the split of the domains (``make datasheet``) and has not
been redrawn.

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

Five of the six leaf blocks are drawn, each by its own klayout.db script in ``layout/`` on the kit's
PCells, and each passes DRC in both of the kit's decks and LVS against its schematic
(``signoff run signoff/BLOCK.toml``). The supply monitor is not drawn yet and runs as its schematic.

- csa_core (``layout/csa_core.py``, 56,655 um2): Mf at the centre of its 32 replica copies in a 3 by
  11 array, MN1 beside M1 in an n-well of their own on vddi, the five divider units interleaved, and
  Cf and the compensation as MIMs. The input's tracks run between vss and vddi, which leaves 0.77 fF
  from vdda to the input in the extraction.
- shaper (``layout/shaper.py``, 65,975 um2): the input pair as sixteen 10/1 um units interleaved
  ABBA with a dummy at each end, the mirror load as four 5/2 um units in the same way. R1s, R2s, R1f
  and R2f are 6, 13, 4 and 9 unit resistors of 1 by 18.83 um, side by side in one orientation, so that
  R2s/R1s = 13/6. C1 and C2 are 13 and 6 MIM units of 15.96 um in one 5 by 5 array, symmetric about
  its centre, with six dummies at the edges, so that C1/C2 = 13/6 and the pole-zero cancellation
  rests on ratios of whole units. The range switches have one diffusion each on pre_out and summing.
- bias_dist (``layout/bias_dist.py``, 36,196 um2): the gate-line mirror's 17 units (ib_core 10, ib_ota
  5, the input 2) in one row symmetric about its centre, with the first ib_mf divider stage's ten
  series units among them in the order of their chain; the cascodes above in the same order; the
  second stage's five series units side by side at the centre of its 18 diode units, so that both
  share one centroid and the inner nodes of that 0.3 nA stack stay short (doc/failures.rst).
- reset_sw (``layout/reset_sw.py``, 1,195 um2): the switch's one 0.6 um drain on the input, an n-tap
  guard ring on vddi inside the well, a p-tap ring on vss around it, and the input's stubs 1.8 um from
  those of reset and reset_b.
- level_shift (``layout/level_shift.py``, 922 um2): one cell for the four shifters, its two
  cross-coupled halves placed mirrored about the input inverter.

.. image:: csa_core_layout.png

.. image:: shaper_layout.png

.. image:: bias_dist_layout.png

.. image:: reset_sw_layout.png

.. image:: level_shift_layout.png
