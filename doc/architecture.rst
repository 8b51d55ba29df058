Architecture
============

metsdd is one readout channel for a silicon drift detector anode. The charge amplifier (csa_core)
integrates the anode's electrons on a 15 fF Cf, its DC feedback is the single PMOS Mf held near
subthreshold by a replica bank and fed from a divider of N = 5 on its output, and a CR-RC shaper
on a two-stage Miller OTA turns the step into a negative pulse near 50 mV/fC. bias_dist, reset_sw,
four level shifters, a supply monitor and the wake-up sequencer complete the channel. The figures of
the first channel, and the review of its plan, are in ``design_review.rst``. This page describes the
channel as it is built now, with the second peaking range, the input stage's own supply and the two
supply domains that may come up in either order. Its figures come from ``signoff sim`` runs of the
benches in ``signoff/metsdd.toml`` at typ unless a corner is named, with csa_core extracted from its
layout and the other blocks schematic.

.. code-block:: text

    anode --- in ---+--[ csa_core ]--- pre_out ---[ shaper ]--- out
                    +--[ reset_sw ]---+                ^
                                                       | sel, sel_b
    tsel ----[ level_shift ]--------------------------+
    vddi ---- M1, MN1, Mf and its replica bank, the follower, every well and plate on the input,
              the reset shifter and a second bias_en shifter
    vdda, vddi ---[ supply_mon ]--- supply_ok (1.2 V) ---> metsdd_seq

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Kind
     - Use
   * - vdda
     - supply
     - 3.0 to 3.6 V, the analog supply of everything except the input stage
   * - vddi
     - supply
     - 3.0 to 3.6 V, the input stage's own supply, at the voltage of vdda; about 0.3 mA
   * - vddd
     - supply
     - 1.08 to 1.32 V, the level shifters' inputs and the sequencer
   * - vss
     - ground
     - one ground, tied once to the substrate
   * - in
     - analog input
     - anode, 200 fF, 1 to 100 pA drawn out of the node
   * - out
     - analog output
     - shaper output, baseline at vref_sh, 1 pF load
   * - iref
     - analog input
     - 2 uA from the chip's PMOS mirror, cut in power-down
   * - bias_en, reset
     - 1.2 V inputs
     - from the sequencer
   * - supply_ok
     - 1.2 V output
     - high once vdda and vddi are both up, to the sequencer's input of that name
   * - tsel
     - 1.2 V input
     - static peaking range select: 0 gives 1 us, 1 gives 0.5 us

Gain
----

The extracted Cf is 15.4 fF against 15 fF drawn, so with the shaper gain C1/C2 of 2 the channel gave
45.8 mV/fC at typ, at the bottom of its 45 to 55 window. C2 is now 2.29 pF against C1's 5 pF, a gain
of 2.18, and R2s grows with it so that R2s C2 still equals R1s C1. The channel then gives about
50 mV/fC at typ.

For the drawn shaper both ratios are made of whole units: C1 is 13 and C2 6 MIM units of 0.385 pF
(5.0 and 2.31 pF, C1/C2 = 2.17), and R1s is 6 and R2s 13 unit resistors of 28.0 kohm (168 and 364
kohm), so R2s C2 = R1s C1 holds by the unit counts alone, whatever the process does to a unit. The
channel gave 49.6 mV/fC at typ with this shaper as a schematic (``signoff sim`` of the channel bench,
csa_core extracted, the other blocks schematic) and 48.3 mV/fC with all five blocks extracted (the
clean-clone CI run of 91dd4a1).

The error of the shaper baseline at ready grows with the shaper gain, because from a start above
its settled level the output approaches G·τ·N·Ut/t. At 33 us between the release and ready the
largest error over mismatch was 4.09 mV at slow_cold and 10 pA, which the higher gain would raise to
about 4.5 mV.

The new devices also changed the mismatch draws of the fixed-seed samples, and one sample then had
I0 2.4 sigma low (3.4 pA at slow_hot). After the preset it started about 1.5 N·Ut below its 100 pA
level, and from below the charging current saturates at I_L + I0, so its output was still 5.7 mV off
at ready (5.0 mV at slow_cold). Two changes close both cases:

- ib_mf is 0.3 nA instead of 0.2 nA (18 units in the second divider stage of bias_dist instead of
  27), so I0 is about 9.8 pA at typ instead of 6.6 pA. The 100 pA level then lies 0.25 to 0.4 N·Ut
  nearer the landing for a low-I0 sample. The decay at 10 pA falls from 123 to 105 us at typ and ENC
  rises from 27.5 to 28.7 e-, both far inside their rows. The price is a start further above the
  1 and 10 pA levels, which raises those errors at ready by about 1 mV.
- ready comes 39 us after the release (T_SETTLE = 78 cycles of the 2 MHz clock) instead of 33 us,
  about 46 us after pd falls, 4 us inside the 50 us row.

Second peaking range
--------------------

The channel's noise at 1 us peaking and 10 pA was about 9.7 e- series, 19.5 e- parallel and 15.4 e-
of 1/f with I0 near 6.6 pA. With that I0 the minimum of ENC lies below 1 us at every leakage from 1
to 100 pA, and the higher I0 above moves it lower still, so a shorter range lowers the noise at 10
and 100 pA and halves the pile-up time. A longer range would
not help until I0 falls, so the second range is 0.5 us.

tsel, a static 1.2 V input, goes through a third level_shift instance to sel and sel_b at vdda
levels. In the shaper, sel closes a second resistor across each of R1s and R2s:

- R1f (4 unit resistors, about 112 kohm) is in series with a PMOS switch (4/0.45) on the pre_out side,
  where the level is 2.0 to 2.9 V and a PMOS with its gate at 0 V has 2 V of overdrive. Its well is
  on vddi, like every other diffusion on pre_out (see below).
- R2f (9 unit resistors, about 252 kohm) is in series with an NMOS switch (2/0.45) on the
  summing-node side, where the level is vref_sh and nearly constant, so the switch resistance does
  not follow the signal. Its body is on vss.

Each switch is about 2 kohm, 1 to 2 % of its branch, and its junctions hold well under 1 pA even
at 70 C, which moves the summing node by microvolts. The resistors keep the ratio R1/R2 = C2/C1 in
both ranges within 2 % (with both switches R2/R1 is 2.20 in the short range against C1/C2 = 2.17),
so the gain changes only through the OTA's own delay. The resistors were set for a
0.5 us peaking time at typ with the switches in place, because the OTA's closed loop adds about
0.17 us that does not scale. Switching resistors rather than capacitors keeps the switches out of
the signal path at high frequency. The OTA's feedback factor at its crossover falls from 0.86 to
about 0.76 in the short range, so its phase margin rises.

A change of tsel while awake couples the switch gates' charge into the summing node (a few fF on a
3.3 V step over the 2.31 pF C2). It moves the output by several millivolts, most on the change back
to the 1 us range, and decays with the shaper's own time constants, so the baseline is back within
5 mV of its settled value in under 1 us (row range_switch).

The model carries the range through its fit. The model bench characterises the transistors at the
variant's tsel, so the fitted R1 C1 and R2 C2 are those of the selected range.

Input stage supply
------------------

M1's source was on vdda. The loop holds M1's source-gate voltage, so the input follows any ripple on
that source, and the charge this takes from the anode capacitance reaches pre_out multiplied by about
C_in/Cf. The first channel gave 14 V/V from vdda to out at 100 kHz, so 1 mV of ripple gave about
14 mV at the output, against an rms output noise of about 0.22 mV.

The input stage now has its own supply pin, vddi. It feeds M1 and the replica MN1 (source and well),
the wells of the reset switch, the preset and the slope devices of reset_sw, the slope plate's pull-up,
and the reset level shifter, so that the reset line and every plate and well that touch the input move
with vddi and not with vdda. The input's tracks in the drawn core run beside vss and vddi, because a
few fF from vdda to the input bring vdda's ripple back to the output.

vddi must be at the voltage of vdda, and it carries the input stage's sensitivity: 1 mV on vddi still
gives about 14 mV at the output. The channel allows 10 uV rms of ripple on vddi between 10 kHz and
1 MHz, which gives at most 0.62 of the rms output noise at typ (row psrr_vddi), so vddi needs a clean
source of its own: a separate low-noise regulator, or one regulator for both pins whose output meets
that bound, because with vdda and vddi moving together the output is the same 14 mV per mV. A filter
from vdda to vddi on the chip is not offered: with any RC that fits on the chip, 1 mV on vdda reaches
the output as about 14 mV, and an off-chip filter needs about 1.3 kHz (1.2 uF behind 100 ohm), whose
30 mV drop no bench has run. vdda needs no bound of its own. Nothing on vddi switches while awake.

Supply domains and power-up order
---------------------------------

A real chip brings vdda and vddi up in either order, and either may sit at 0 V, or float, while the
other is up. vddd comes first or together with them: until vddd is up the level shifters have no
input supply, their cross-coupled pull-ups lift both shift nodes, and en and en_b are both low, so
the channel is not held in power-down and draws current from both analog supplies. While vddi is
down, the input relies on a junction to vss outside the macro (the anode's own or the pad's
protection), as the power-up bench models it. Without such a junction, vddi left at 0 V or floating
while vdda is up and leakage flows drives the input far below vss. Two things must hold while the
supplies come up. The channel must not report ready before the input stage is working, and no p+
diffusion may be forward-biased into a well of the other domain.

The supply monitor (supply_mon, on vddd) raises supply_ok once vdda and vddi are both above about
1.9 to 2.2 V (a ramp of vddi up and down on supply_mon alone, schematic, at the five corners, run
while the block was designed; that deck is not kept). Each supply has a PMOS detector with its gate
on vddd and a long NMOS sink of a few tens of nA, and a NAND and inverter on vddd combine the two; a
second sink that acts only while supply_ok is low gives the trip some hysteresis. The monitor draws
about 0.04 uA from each analog supply at fast_hot and nothing from vddd while both are up (the same
runs; the pd bench's 0.041 uA from vdda at fast_hot, extracted, is mostly this). The sequencer
treats a low supply_ok exactly as a high pd: it holds the channel in power-down, and it starts the
wake-up through its synchroniser when supply_ok rises. ready therefore comes the same T_BIAS and
T_SETTLE cycles after the later supply as after a fall of pd. supply_ok rises near 2 V, below the
operating range, so ready marks a settled channel only after ramps as fast as those of the power-up
runs (2 us). With slower ramps, ready can rise before the baseline has settled, or before the
supplies are up, and the system must hold pd high until vdda and vddi are within 3.0 to 3.6 V.

The domains are split along the nets. Every net with a p+ diffusion on the input, the divider, vrep,
ib_mf, est or pre_out sits in a well on vddi: M1, MN1, Mf and its 32 replica copies, est's device,
the follower's current source and its 5 uA gate line, the reset switch, the preset and slope devices,
and the short range's input switch. Their power-down pull-ups go to vddi and take their gate from a
fourth level shifter on vddi (en_i, en_i_b), so each domain's clamps hold while the other supply is
still down. The follower's drain has a switch on en_i, so that with vdda down the follower cannot
pull pre_out and the input low. The vfp floor's reference device, whose gate is est, has a switch
on en in its drain, so that with vddi down it cannot fight the floor's pull-up. The folding node,
which is M1's drain on vddi and the cascode's source on the vdda side, has a clamp from each domain.
ib_mf keeps its clamp on en_b: with vdda down vfp is low and the replica bank conducts, so ib_mf is
left to rise to vddi.

The power-up bench ramps vddd at once and each analog supply after its own delay, with the supply
that is still down held at 0 V by its source, which is the harshest case for a forward bias.
``metsdd.junctions`` reads every PMOS of the schematics and lists each p+ diffusion with its well,
and marks a junction as lying between the domains when its well is on one analog supply and the
other can drive its diffusion through transistor channels and resistors. On the schematics of the
channel before this change (commit 7b87c51) that listing gave 15 junctions, among them pre_out, vrep and the input in vdda wells. Now it gives
four: the folding node in M1's vddi well, and high_z, load_mid and comp_sw in vdda wells, which the
folded cascode's channels join to the input stage. The bench records the largest forward voltage of
every junction over the whole run, and the row domain_forward_bias holds those four to 300 mV in
both orders at every corner: at most 212 mV (slow_hot, vddi late) in the CI run of 14f423e, csa_core
extracted.

Verification
------------

The rows of the 1 us range run at tsel = 0. The short range has the project's rows gain_fast_typ,
tpeak_fast_typ, gain_fast, tpeak_fast, enc_fast (10 and 100 pA), inl_fast (1 and 100 pA),
stability_shaper_fast and model_fast, all at tsel = 1, and range_switch, a change of tsel both ways
while awake at 10 and 100 pA. The psrr bench applies 1 V AC on vdda, vddi and vddd in turn and prints
the gain to out at 10 kHz, 100 kHz and 1 MHz at every corner, with the rms output noise from
.noise. The row psrr holds the output for 1 mV on vdda, at the worst of the three frequencies, to at
most that noise at typ, in both ranges and at 10 and 100 pA, and psrr_vddi holds the output for the
vddi budget to the same noise. The planted fault range_switch_select gives the feedback switch its
gate from sel_b instead of sel, which leaves the 1 us range intact and lifts the short range's gain
out of its window.
