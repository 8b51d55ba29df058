Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the specification and the
plan. Each finding of those two reviews is a failing case that they worked through by hand or with
a numerical model of the Mf law and an ideal CR-RC; none was simulated at review time. The first
transistor-level channel was then run as a user and a designer would run it, which gave the third
table, and the change of the divider ratio that followed went to one more reviewer, which gave the
fourth. Each table keeps the case, its severity, what the design does about it and the test or run
that covers it now. A run named here is a bench of ``signoff/metsdd.toml``; "every corner" means the
five locked corners, and "the crossings" the runs of ``make crossings`` (``doc/crossings.rst``).
Figures of the first two tables are from the first channel on the schematic netlists; those of the
last two name their run and netlist.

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
     - None yet. The case holds: at 100 pA INL is 0.72 % at slow_cold and 0.65 % at fast_cold
       (0.44 % at typ). N stays 4 in this cut, because raising it changes the pre_out range, the
       preset and the decay, which is a change of the plan.
     - ``inl`` at 10 pA and the project's row ``inl_leakage`` at 1 and 100 pA, every corner;
       listed in ``signoff/pending``.
   * - R3
     - At 1 pA the Mf tail still falls 2.5 mV/us when ready rises, so the shaper output is 7 to 8 mV
       off at ready while the figure, the later of ready and settling, passes.
     - serious
     - The case holds at 10 pA: the output is 5.63 mV off at ready at slow_cold (3.92 mV at typ),
       while 100 pA stays within 1.54 mV. Delaying ready by 4 us gave 4.91 mV at slow_cold, too
       little margin to adopt; the preset is already the smallest MIM. At 1 pA the awake operating
       point does not converge and the tail needs about 2 ms of record, so that case is not run.
     - ``wakeup`` at 100 pA and the project's rows ``wakeup_after_ready`` (100 pA),
       ``wakeup_leakage`` and ``wakeup_after_ready_leakage`` (10 pA); listed in
       ``signoff/pending``.
