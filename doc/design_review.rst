Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the specification and the
plan. Each finding of those two reviews is a failing case that they worked through by hand or with
a numerical model of the Mf law and an ideal CR-RC; none was simulated at review time. The first
transistor-level channel was then run as a user and a designer would run it, which gave the third
table, and the change of the divider ratio that followed went to one more reviewer, which gave the
fourth. The last table holds the cases worked for the short range, the input supply and the gain,
and the table after it the review of that change, which ran the channel beyond its rows and found
faults between the two supply domains. The repairs of those faults change the architecture again,
and that change has had no review outside the design yet. Each table keeps the case, its severity, what the design does
about it and the test or run that covers it now. A run named here is a bench of
``signoff/metsdd.toml``; "every corner" means the five locked corners, and "the crossings" the runs
of ``make crossings`` (``doc/crossings.rst``). Figures of the first two tables are from the first
channel on the schematic netlists; those of the last three name their run and netlist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - DR1
     - A reset that shorts Cf leaves it empty, so the settled charge (4.8 fC at slow_hot, 100 pA)
       arrives at no more than I_L, and the baseline is within 5 mV only at 63 us.
     - serious
     - Preset: a 2.1 fF MIM from ``in`` to the reset line puts -7.0 fC on the input as reset falls.
       The reset switch is a PMOS, the only device that conducts at 2.0 to 2.6 V, so its release
       charge (+0.8 to +1.2 fC) works against the preset; the net is -5.8 to -6.2 fC and pre_out
       settles from above.
     - ``wakeup`` at every corner at 100 pA; the project's rows ``wakeup_leakage`` and
       ``wakeup_after_ready_leakage`` add 10 pA in CI. The 1 pA case and the lowest- and
       highest-I0 mismatch samples outside CI are not run yet.
   * - DR2
     - At fast_cold, 10 pA, N = 3 and I0 = 20 pA the fitted decay reads 26 us and INL is 0.68 %.
     - serious
     - N = 4 (Rd1 = 3 Rd2). I0 = ib_mf/32 = 6.25 pA nominal. The decay fit uses only the tail below
       20 % of the step.
     - ``inl`` and ``decay`` at every corner, cold ones included. ``decay`` prints I0 from DC levels
       at 10, 30 and 100 pA at every corner and sample. ``tests/test_measure.py`` fits an exact
       large-signal Mf tail and records the fit's bias (-2.3 % for 1 fC, N = 4, 27 C).
   * - DR3
     - A 0.3 x 0.4 um Mf has sigma(ln I0) = 0.46 at -20 C, wider than the I0 window.
     - serious
     - Mf and the 32 MNF copies are 0.3 x 2 um; MN1 is 18 x 0.6 um (10.8 um2) at M1's length.
     - ``decay_mismatch`` (16 samples at typ and fast_cold) and ``wakeup_mismatch`` (8 samples at
       typ and slow_hot) in CI. The DC mismatch run of Mf against its replica at -20 and 27 C is
       not run yet.
   * - DR4
     - rhigh's tc1 makes R*C 1.53 us at slow_cold and 0.61 us at fast_hot, so a 0.6 to 1.5 us window
       cannot be met.
     - blocking
     - The every-corner window is 0.55 to 1.7 us; nothing is trimmed.
     - ``channel`` at every corner.
   * - DR5
     - A free-running clock on the whole sequencer costs 0.8 uA at fast_hot; a 2 uA iref left on
       doubles the limit.
     - serious
     - In power-down only the pd synchroniser is clocked (a latch clock gate in
       ``rtl/metsdd_seq.sv``). iref is cut at the pin inside bias_dist, and every bench feeds it
       from a PMOS mirror.
     - ``pd`` at fast_hot prints each pin's current. The row stays pending until the routed
       sequencer runs on the kit's standard-cell SPICE.
   * - DR6
     - Taking the settled value from the last sample reads 41 us for a true 52 us.
     - serious
     - The settled value comes from a separate operating point of the awake channel, the last
       10 us must lie within 0.5 mV of it, and the run starts from the DC power-down state.
     - ``test_wake_time_final_value_beyond_record``; ``wakeup`` and ``powerup``.
   * - DR7
     - A pulse sized for 1.8 fC at nominal delivers 1.62 fC at the fast corners.
     - serious
     - Every run integrates the injection capacitor's current through a 0 V sense source; ``inl``
       calibrates the capacitor at each corner and scales the pulse to deliver 0.2 to 1.8 fC.
     - ``test_delivered_charge_into_known_capacitor``; ``inl`` prints the delivered charges.
   * - DR8
     - The folding sink's gate-line noise, multiplied by the mirror ratio, adds about 20 e- white at
       slow_hot.
     - serious
     - RC filters (long triode PMOS and MOS capacitors, corners 0.36 to 6 kHz) on the sink, load and
       cascode gate lines, bypassed while reset is high.
     - ``enc`` at every corner prints each device's share; ``wakeup`` runs with the bypass.
   * - DR9
     - Mf noise at I0 = 20 pA is 24 e-, and a 500 kohm R1s costs 12 to 16 e-.
     - minor
     - C1 is 5 pF and R1s 168 kohm.
     - ``enc`` shares.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - R1
     - With reset high the switch feeds back all of pre_out and the crossover moves towards the
       amplifier's unity-gain frequency, so the phase margin could fall to 15 to 35 degrees while
       the awake loop alone meets 45.
     - serious
     - 13 pF of compensation on the high-impedance node is switched in while reset is high.
       ``stab_csa`` reports both states and its pm_deg is the lower of the two.
     - ``stab_csa`` at every corner; the project's row ``stability_csa_reset``.
   * - R2
     - INL grows with leakage; at slow_cold, 100 pA it reaches about 0.9 %.
     - serious
     - The case held (0.72 % at slow_cold with N = 4). N is 5; see RV2 below.
     - The project's row ``inl_leakage`` at 1 and 100 pA, every corner.
   * - R3
     - At 1 pA the Mf tail still falls 2.5 mV/us when ready rises, so the shaper output is 7 to 8 mV
       off at ready while the figure, the later of ready and settling, passes.
     - serious
     - The case held at 10 pA (5.63 mV at slow_cold). The preset was redesigned; see RV3 below.
     - The project's rows ``wakeup_after_ready``, ``wakeup_after_ready_leakage`` and
       ``wakeup_after_ready_mismatch``; ``make wakeup-low-leakage`` at 1 pA.

Review of the first channel
---------------------------

The first transistor-level channel was run at the locked corners, at crossings of the ranges, with
every device's operating point, from 1 to 100 pA, with overload, count rate and pd sequences. The
cases below are from those runs. The figures in the fix column are from this design: "extracted"
means csa_core extracted from its layout with the other blocks schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - RV1
     - csa_core and shaper each held a 0 V source as the loop-gain probe, which LVS of a drawn block
       refuses.
     - blocking
     - Each loop leaves its block at two ports (pre_out and pre_fb, out and out_fb), joined by node
       name in every bench but the stability benches, which put a two-injection probe between them.
       The vfp servo has no port pair, so a 10 % step of the replica current shows its overshoot.
     - ``stab_csa`` and ``stab_shaper`` awake and in reset, on the extracted core; ``servo_step``
       and the project's row ``servo_overshoot``.
   * - RV2
     - INL at 100 pA was 0.72 % at slow_cold and 0.65 % at fast_cold.
     - serious
     - N = 5 (five equal rhigh units), reviewed as a change of the plan (last table). 0.43 % at
       slow_cold on the schematic and 0.31 % extracted.
     - The project's row ``inl_leakage`` at 1 and 100 pA, every corner; ``make crossings``.
   * - RV3
     - ready rose with the shaper output 5.63 mV from settled at slow_cold, 10 pA.
     - serious
     - The preset is a PMOS capacitor (1/17.2 um) held in inversion by M1's source-gate voltage, so
       its charge follows M1's overdrive and not vdda, with a 5.8 fF MIM whose far plate steps from
       the input level to vdda and sets the temperature slope. pre_out lands about 0.3 N*Ut below
       its 100 pA level at both ends of the range, and ready keeps its time (40.0 us since the
       synchroniser's clock is gated too). Extracted: at most
       3.05 mV at 10 pA and 2.53 mV at 100 pA at the corners, 4.09 mV over mismatch (slow_cold,
       10 pA); 1 pA in ``doc/wakeup_low_leakage.rst``.
     - ``wakeup`` and the project's rows ``wakeup_after_ready`` (100 pA),
       ``wakeup_after_ready_leakage`` (10 pA) and ``wakeup_after_ready_mismatch`` (8 samples at
       slow_cold and slow_hot, 10 and 100 pA); ``make wakeup-low-leakage`` at 1 pA and over
       mismatch with each sample's I0.
   * - RV4
     - A failed operating point at 1 pA gave nine equal peaks and INL of 1.4e-5 %.
     - serious
     - Every bench fails when its log shows the fall-back to a transient operating point; a pulse
       fails when its baseline moves more than 50 uV before the edge; INL fails when the peaks do
       not rise with the charge or their slope lies outside 35 to 65 mV/fC.
     - ``tests/test_measure.py``: equal peaks for unequal charges, a falling pair in either order, a
       slope far from the channel's, a log with the fall-back and an unsettled baseline all fail.
   * - RV5
     - No operating point below about 4 pA.
     - serious
     - At 1 pA the benches take their operating points with ``abstol=1e-10``, which gave the same
       peaks at 10 pA; every simulation carries a 1e15 ohm node shunt, which the extracted core
       needed at 10 and 100 pA.
     - ``inl`` at 1 pA at every corner (``inl_leakage``); the wake-up at 1 pA in
       ``make wakeup-low-leakage``.
   * - RV6
     - The routed sequencer draws 1.51 uA clocked in power-down.
     - blocking
     - Every flip-flop, the synchroniser's included, runs on a clock gated by the level
       ``!pd || bias_en``. ``bias_en`` is a flip-flop of the state register that falls only once the
       power-down sequence has finished, so it is the review's ``off`` inverted. The state register
       is the outputs plus one bit (13 flip-flops, 70 cells routed), the clock tree is built on the
       gated clock only, and no decap cells are placed. 0.397 uA at fast_hot with the clock running.
     - ``pd`` at fast_hot with the routed netlist on the kit's cell SPICE (``pd_current``);
       ``seq_bench`` with pd pulses of 0.2, 1.2 and 3 us at several clock phases, and a check that
       no gated edge occurs in power-down; ``seq_flow`` checks that the routed netlist holds the gate.
   * - RV7
     - The anode's shot noise was 1.09 times 2qI in power at every corner.
     - minor
     - The noise is that of a diode carrying the leakage, 2qI at any temperature.
     - ``tests/test_anode.py`` at -20 and 70 C, 1 and 100 pA.
   * - RV8
     - bias_dist's input mirror kept 10.6 mV of saturation margin at ss, 3.0 V, 70 C, bcs.
     - serious
     - The cascode level shift is a triode PMOS whose drop follows the NMOS overdrive: at least
       140 mV on XMdin and XMcin at every corner and crossing (schematic).
     - The margins bench in ``make crossings``.
   * - RV9
     - in - vrep runs from -2.42 to +2.25 mV over corners and crossings.
     - minor
     - None needed. csa_core's netlist states the sizing at typ and the spread (-2.4 to +2.2 mV,
       margins bench).
     - ``decay`` at every corner; the margins bench.
   * - RV10
     - Baseline shift with rate, gain after overload and against leakage, supply rejection and
       overload recovery are unbounded.
     - minor
     - None in this design. Each is a measured curve in the datasheet; a filtered supply for M1 and a
       baseline restorer are left for later work.
     - ``make datasheet`` (runs pileup, psrr, recovery and inl at 1, 10 and 100 pA) and
       ``make model-records`` (baseline against count rate, on the model).

Review of the change to N = 5
-----------------------------

The change of the divider ratio was given, with the specification, to one reviewer who had no part
in it. The reviewer modelled the Mf law with an ideal CR-RC in numpy, with I0 over +-3 sigma for a
sigma(ln I0) of 0.2 at -20 C, and simulated no circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - N1
     - A fixed preset landing pre_out a little below its 100 pA level leaves 5.9 mV at ready at
       -20 C, wcs passives, 1 pA and I0 at +3 sigma, and no fixed preset meets 5 mV with ready at
       44 us.
     - blocking
     - The case holds for a fixed preset. The preset now follows absolute temperature (RV3), ready
       keeps its time, and the ib_mf divider in bias_dist was enlarged, which took sigma(ln I0)
       from 0.357 to 0.221 at 27 C (``make i0-spread``). Worst at ready over 8 samples: 4.09 mV at
       slow_cold, 10 pA (``signoff run``, extracted).
     - ``wakeup_after_ready_mismatch``; ``make wakeup-low-leakage``.
   * - N2
     - The wake-up bench ran only at 100 pA and one seed.
     - serious
     - The wake-up rows run at 10 and 100 pA, over 8 samples at slow_cold and slow_hot, and at
       1 pA outside CI.
     - As for N1.
   * - N3
     - INL was judged at 10 pA only, where N = 5 always passes.
     - serious
     - ``inl_leakage`` runs at 1 and 100 pA at every corner.
     - ``inl_leakage``; ``make crossings``.
   * - N4
     - INL at 100 pA with rhigh at wcs and cap_cmim at bcs, -20 C, reads 0.59 to 0.65 % in the model.
     - serious
     - Run as a crossing of its own: 0.39 % at ss, 3.0 V, -20 C with rhigh at wcs and cap_cmim at
       bcs (extracted).
     - ``make crossings`` (ss_3v0_cold_rwcs_cbcs).
   * - N5
     - The plan's decay budget of 50 to 200 us is exceeded at its ends (48 and 201 us in the model);
       the row's 30 to 300 us holds.
     - minor
     - None needed for the row; the decay is 88 to 154 us over the corners and
       68 us at the lowest mismatch sample (fast_cold), extracted.
     - ``decay``, ``core_decay``.

The short range, the input supply and the gain
----------------------------------------------

The second peaking range, the input stage's own supply and the higher shaper gain change the
architecture, and the change is written in ``doc/architecture.rst``. The cases below were worked by
the designer while the change was made. They are not a review, and each names the run that covers
it. The review of the change by a reviewer outside the design came later and is the next table. Figures are
``signoff sim`` runs of ``signoff/metsdd.toml`` with csa_core extracted and the other blocks
schematic, at typ unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - S1
     - 1 mV of ripple on vdda gave 14 mV at the output (23.2 dB at 100 kHz), some 1,900 e-
       equivalent, because the loop holds M1's source-gate voltage and M1's source was on vdda.
     - serious
     - M1 and MN1, every well and plate on the input, and the reset shifter are on vddi, the input
       stage's own pin. vdda to out is now -26.4, -30.1 and -29.0 dB at 10 kHz, 100 kHz and 1 MHz,
       48 uV for 1 mV against 220 uV rms of output noise.
     - ``psrr`` at every corner; the row ``psrr`` at typ; ``make crossings``.
   * - S2
     - vddi carries the whole input sensitivity (23.2 dB at 100 kHz).
     - serious
     - Not removable at the input device. The datasheet bounds vddi's ripple in the shaping band to
       about 15 uV rms, and vddi must sit at vdda's voltage.
     - ``psrr`` prints vddi's gain at every corner. An offset between vddi and vdda has not been run.
   * - S3
     - After the move to vddi the extracted core still gave -11.3 dB at 100 kHz, because the input's
       riser ran beside vdda's with 5.9 fF between them.
     - serious
     - The input's tracks run between vss and vddi; 0.77 fF to vdda remain.
     - ``psrr`` on the extracted core.
   * - S4
     - Each short-range switch adds its on-resistance, which moves with process, supply and
       temperature, to its branch.
     - minor
     - Each switch is about 2 kohm against 104 and 228 kohm, and the resistors were set with the
       switches in place (0.500 us at typ).
     - ``tpeak_fast_typ``, ``tpeak_fast`` at every corner; ``make crossings``.
   * - S5
     - A switch's junction leakage at 70 C flows through its resistor into the summing node or the
       input network.
     - minor
     - Under 1 pA through at most 228 kohm moves the output by well under 1 mV; range_switch prints
       the settled output in both ranges (equal to 10 uV at typ).
     - ``range_switch`` at every corner, 10 and 100 pA.
   * - S6
     - Changing tsel while awake puts the switch gates' charge on the summing node.
     - minor
     - Several millivolts at the output, most on the change back to the 1 us range, which decay
       with the shaper's own time constants; the baseline is back within 5 mV in under 1 us.
     - ``range_switch``.
   * - S7
     - The OTA loop changes with the resistors in parallel.
     - minor
     - The feedback factor at crossover falls, so the margin rises: 93.3 deg against 80.2 deg at typ.
     - ``stability_shaper_fast``.
   * - S8
     - At 100 pA the parallel noise at 1 us is about 43 e-.
     - minor
     - The short range lowers it: 38.8 e- at typ and 42.7 e- at slow_hot, 100 pA.
     - ``enc_fast`` at 10 and 100 pA at every corner.
   * - S9
     - A shaper gain of 2.18 raises the baseline error at ready by the same factor, from 4.09 mV over
       mismatch at slow_cold, 10 pA.
     - serious
     - ready comes 39 us after the release instead of 33 us (T_SETTLE = 78), about 46 us after pd
       falls.
     - ``wakeup_after_ready_mismatch``; ``wakeup`` and ``startup`` for the 50 us row.
   * - S12
     - With the new devices the fixed-seed samples draw differently, and sample 5 has I0 2.4 sigma
       low (3.4 pA at slow_hot). It lands 1.5 N·Ut below its 100 pA level and is 5.68 mV off at
       ready at slow_hot and 5.02 mV at slow_cold, with ready at 36 us after the release.
     - blocking
     - ib_mf is 0.3 nA (I0 9.8 pA at typ) and ready comes 39 us after the release. Worst of 8
       samples at slow_cold and slow_hot, 10 and 100 pA: 4.46 mV (slow_cold, 100 pA, sample 5);
       at 10 pA 4.12 mV (slow_hot, sample 3). Every wake-up 46.0 us.
     - ``wakeup_after_ready_mismatch``, ``wakeup_mismatch``. The 1 pA case of ``make
       wakeup-low-leakage`` has not been run since the change.
   * - S10
     - The model bench fitted the 1 us range when asked for the short one, because the decks'
       default tsel came after the header's.
     - serious
     - The variant's tsel is written at the end of each model deck. At typ: 0.46 % in the 1 us
       range and 0.55 % in the short one.
     - ``model`` and ``model_fast``.
   * - S11
     - The third level shifter and the switches add leakage in power-down.
     - minor
     - 0.402 uA at fast_hot, of which vddi 0.001 uA.
     - ``pd_current``.

Review of the second range and the input supply
-----------------------------------------------

One reviewer outside the design read the requirements and the change for the short range, vddi and
the shaper gain. Its serious findings are RV12 and RV13. It also ran the channel beyond its rows with
``signoff sim`` at typ and the corners named, csa_core extracted and the other blocks schematic,
which gave the other cases. The fixes below change the architecture: a supply monitor, an input of
the sequencer, a fourth level shifter, and a new split of csa_core and the shaper between the vdda
and vddi domains (``doc/architecture.rst``, supply domains and power-up order). That change has had
no review by a reviewer outside the design, because none could be started in this work; it stands in
``signoff/pending``. Figures in the fix column come from ``signoff run signoff/metsdd.toml`` (every
corner, csa_core extracted, the other blocks schematic) unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - RV11
     - With vddi ramped 10 us after vdda (typ, 100 pA) the reset shifter on vddi never raised rst,
       pre_out sat 588 mV above its settled level until 1.71 ms, and ready still rose at 48.5 us
       with the AC-coupled shaper output clean.
     - serious
     - supply_mon raises supply_ok once vdda and vddi are both up, and the sequencer treats a low
       supply_ok as a high pd, so the whole sequence starts after the later supply. ready comes
       47.0 us after the later supply in either order at every corner, with pre_out at most
       9.1 mV from its settled level at or after ready. The startup row keeps 48.5 us: its margin
       is set by T_SETTLE, which the low-I0 mismatch sample needs (S12), so the fix gives none of it
       back.
     - Rows ``supply_order`` and ``supply_order_pre_out`` (powerup with vddi 10 us after vdda and
       vdda 10 us after vddi, 100 pA, every corner), ``startup_pre_out`` and ``wakeup_pre_out``
       (pre_out within 20 mV at or after ready, 100 pA); ``seq_bench`` drops and restores supply_ok
       at every phase and in every state.
   * - RV12
     - With one analog supply down, the power-down clamps and the replica pulled pre_out, vrep and
       the input into wells of the other domain: 457 uA from vdda into vddi's wells with vddi at
       0 V, and 889 uA from vddi into vdda's with vdda at 0 V (typ).
     - serious
     - Every net with a p+ diffusion on the input, the divider, vrep, ib_mf, est or pre_out is in a
       well on vddi (Mf and its 32 copies, est's device, the follower's source, the short range's
       input switch), their pull-ups go to vddi, and the clamps of each domain take their gates from
       a shifter in that domain. Switches in the follower's drain and in the floor's reference
       branch open them in power-down. Of the channel's 63 p+ junctions, the netlist now puts four
       between the domains (the folding node in M1's well, high_z, load_mid and comp_sw in vdda
       wells), against 15 before. Their largest forward voltage in either order is 212 mV
       (slow_hot, vddi late), and the source of the supply that is down takes at most 5.3 uA, for a few
       microseconds while the other ramps. The bench's anode now has a junction of its own, which
       stops the input near vss while the input stage is unpowered.
     - Row ``domain_forward_bias`` (powerup, both orders, every corner, the supply that is down held
       at 0 V); ``tests/test_junctions.py`` checks the listing on a small netlist with a known
       answer and that the bench's generated includes match the schematics. While vddi is down,
       the input relies on a junction to vss outside the macro (the anode's own or the pad's
       protection), as the power-up runs model it; without one, vddi left at 0 V or floating while
       vdda is up and leakage flows drives the input far below vss. The supply modelled as a
       regulator's 1 kohm or open output has not been run.
   * - RV13
     - psrr moved vdda alone, while the datasheet offered a filtered branch of vdda as vddi, with
       which 1 mV on vdda gives about 14 mV at the output.
     - serious
     - The offer is withdrawn. The datasheet allows 10 uV rms on vddi from 10 kHz to 1 MHz and
       states that one regulator for both pins must meet that bound. The psrr bench adds a case with
       vdda and vddi moving together, which gives the same gain as vddi alone.
     - Row ``psrr_vddi`` (10 uV rms on vddi alone or with vdda, worst of 10 kHz, 100 kHz and 1 MHz,
       against the rms output noise, typ, both ranges, 10 and 100 pA): at most 0.62 at typ.
   * - RV14
     - The decay bench read 105.4 us at typ against 100.7 us from the DC levels, because pre_out
       drifted about 0.1 mV over the 1 ms record at abstol = 1e-12.
     - minor
     - Both transients take their operating point at abstol = 1e-10 and step at 1e-15 from 10 ns on,
       and the fit takes the difference from a run of the same deck with no injection. The bench
       prints the small-signal value, Cf from the step and the delivered charge times N·Ut/(I_L + I0)
       from the DC levels: 101.5 against 100.2 us at typ (1.4 %).
     - Row ``decay_small_signal`` (at most 2 % at typ); ``tests/test_junctions.py`` fits a tail with
       a known constant through a drift that the reference run carries.
   * - RV15
     - Overload, count rate and leakage steps were measured but bounded nowhere.
     - minor
     - Not repaired here. The figures go into the datasheet with the macro.
     - None yet.
   * - RV16
     - No fault: ENC, gain and peaking time recomputed independently, and a 50 mV offset between vddi
       and vdda.
     - none
     - None needed.
     - As listed in the review.
   * - RV17
     - The pd current was 0.408 uA with 1 ns clock edges and 1.095 uA with 20 ns at fast_hot, and the
       pd bench's 20 ns maximum step miscounted cells; its post checked only the end of the sequence,
       and the wake-up bench's pd fell on a clock edge.
     - serious
     - The clk pin accepts edges up to 2.5 ns, stated in the datasheet and set on clk in the flow's
       constraints (``set_input_transition``). The pd bench runs that edge with a 1 ns maximum step:
       0.493 uA at fast_hot, with the supply monitor's 0.08 uA included. Its post counts T_BIAS clock
       edges from bias_en to the release (read from the RTL) and bias_en low within 5 edges of pd.
       pd now falls in the middle of the clock's low phase in the wake-up bench.
     - ``pd_current``; ``tests/test_datasheet.py`` feeds the pd post records with one edge too few
       and too many and a late power-down, and each fails.

The review also noted three smaller points, acted on as follows.

- The baseline error at ready grows steeply as I0 falls. The wake-up bench takes ``i0_force``, which
  widens the diode of bias_dist's second ib_mf divider stage and prints the I0 it gives, and the
  stretch row ``wakeup_low_i0`` runs it at slow_hot, 100 pA, with I0 about 3 sigma of mismatch low:
  I0 4.02 pA against 8.97 pA unforced (sigma of ln I0 taken as 0.27, the value at -20 C in
  ``doc/i0_spread.rst``), and the shaper output 4.28 mV from settled at ready, inside 5 mV, while
  pre_out is still 53 mV from its level.
- ``doc/architecture.rst`` named the planted fault range_switch_body, which the configuration no
  longer plants; it now names range_switch_select.
- The psrr rows ran at tsel = 0 and 10 pA only. ``psrr``, ``psrr_corners`` and ``psrr_vddi`` now run
  in both ranges at 10 and 100 pA.

Seen while measuring RV12 and not repaired: the power-up bench also records every junction inside a
domain, and the largest of those is servo_src in the own well of the vfp floor pair, forward-biased
by up to 1.08 V (fast_cold, the CI run of 14f423e) for about 0.3 us as the bias comes on (0.98 V
from 4.02 to 4.31 us at typ, the powerup deck run by hand with those nets written out, extracted). No row bounds it, and the channel before the split of the domains was not run for it.
