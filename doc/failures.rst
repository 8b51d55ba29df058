Design failures
===============

Each failure met while the channel was built, with its cause and the fix. Figures are from the
schematic at the typical corner unless a corner is named. Those of the blocks come from each block's
own testbench as it was designed (those decks are not kept in the repository); those under
"Sequencer and benches" and the open items come from the channel benches, run with ``signoff sim``
or ``signoff run`` on ``signoff/metsdd.toml``.

Bias distribution
-----------------

``ib_mf`` drifted from 0.127 to 0.289 nA over the corners
   The division ratios were set by channel length (10 against 2 um) in weak inversion, so the
   threshold difference between the two lengths moved with temperature. Each ratio is now made of
   identical unit devices, in parallel against the same units in series.

``ib_mf`` took 9 to 10 us to settle
   The inner nodes of a 25-device output stack were lifted when the gate rose and could only
   discharge at 0.2 nA. A 5-device stack against a 27-unit diode settles in 3.8 us.

``vref_sh`` noise was 78 nV/rtHz white and 184 nV/rtHz at 10 kHz
   A 1:6 PMOS mirror fed the reference stack and multiplied its gate-line noise. The stack is now fed
   from vdda through rhigh, which adds about 3 nV/rtHz.

``vref_sh`` reached 1.446 V at slow_cold
   The stack alone drifts with temperature. The rhigh feed's current falls at slow_cold and rises at
   fast_hot, which counters the drift; with wider devices the range is 1.048 to 1.347 V.

``vref_sh`` noise was 26 nV/rtHz at 10 kHz
   3 uA in the stack left its shot noise too high. 5 uA through 1280 um2 devices gives 19.1 nV/rtHz.

The reset switch was 34 kohm at ``in`` = 2.0 V
   A 0.3 um PMOS was too narrow at the slow corner's input level. It is now 0.6 um wide (18.7 kohm).

rhigh and cap_cmim written as R and C elements stopped the netlist
   The kit defines both as subcircuits ("unknown parameter (vss)"). They are instantiated with an X
   prefix.

Shaper
------

Inverting input on the wrong side
   The first netlist put the summing node on the gate whose drain feeds the second stage, which is
   the non-inverting input. The summing node moved to the mirror-diode side.

ENC of 17.6 e- from the shaper alone
   Noise at 1 to 30 MHz dominated: the bias diode's noise, multiplied by 7 through an unfiltered
   mirror into the second stage, and second-stage and zero-resistor noise on only 1.3 pF at the
   OTA output. An RC filter on the bias line, Cc from 6 to 10 pF, 6 pF at the output and 50 uA in the
   second stage bring it to 10.2 e-.

MOS-gate filter capacitor added 15.5 uV rms
   Its induced gate noise reached the output. It is a 2 pF MIM now.

Peaking time of 1.13 us with R*C = 1 us
   The OTA's closed-loop pole delays the peak by about 0.13 us. The shaper resistors are shortened
   to R*C = 0.84 us, which gives 0.98 us from the step.

Slow bias line at wake-up
   With a 1 Mohm filter resistor the OTA's bias took about 10 us, so the OTA stayed off while
   pre_out fell, the summing node went to -0.2 V and out to -86 mV. 276 kohm (about 1 us) leaves a
   -14 mV dip.

Phase margin of 58 degrees without a zero resistor
   The compensation has Rz at about 1/gm of the second-stage NMOS, which gives 80 degrees.

A 10 pF compensation MIM is above the 8 pF that one MIM cell may have
   It is two 5 pF cells.

Charge amplifier core
---------------------

Offset of 10.7 mV between ``in`` and ``vrep``
   MN1's current density was 3 % off M1's, and DIBL differs between the two. MN1's sink width is
   trimmed (15.03 um) so that the two agree within 0.03 mV at 10 pA.

Gate-line filter built as a weakly-on pseudo-resistor
   Leakage pulled the filtered line 140 mV away, which gave a 126 mV input offset. The filters are
   long narrow PMOS in triode with their gates on the rail.

Load filter gate tied to the sink line
   That device turned off at slow_cold and the line drifted 30 mV. Its gate is at vss and it is
   300 um long.

``ib_mf`` stuck above vdda - Vsg after wake-up
   MNF charged the node towards vrep while vrep was still at 3.3 V, and only 0.2 nA could discharge
   it. A separate fast bias line lets vrep settle first, and a 5 uA limit slows the fall of vfp.

Coupling capacitor from ``ib_mf`` to ``vfp``
   It reduced the overshoot but made vfp creep 40 to 270 mV off across corners. It was replaced by a
   floor on vfp from a 200 nA full-width replica, so vfp approaches from below.

``ib_mf`` at 0.27 V at slow_cold
   The servo follower's Vsg was too large for the pin's 0.5 V minimum. A 0.35 V shift (rhigh and a
   2 uA sink) keeps it above.

Cascode-gate noise of 6 to 7 e-
   The cascode gate diode's noise reached the input through M1's output conductance. That line is
   filtered and bypassed in reset like the sink and load lines.

Reset phase margin of 49.6 degrees with the 20 kohm reset switch
   The switch pole sat near the reset-state crossover. The reset compensation is 13 pF.

Effective Cf of 15.34 fF
   Stray coupling from in to pre_out adds to the MIM. The MIM is 3.06 um square, for 14.97 fF in
   the closed-loop transimpedance at 100 kHz.

Transient operating point failed with ``reltol=1e-4``
   Decks keep ``method=gear`` and the default reltol.

pA currents were meaningless at the default ``abstol``
   ngspice's default absolute current tolerance is 1 pA, the size of the leakage and of I0. Every
   simulation sets ``abstol=1e-15``.

Sequencer and benches
---------------------

The sequencer started with ``reset`` low in the operating point
   d_cosim does not evaluate the Verilog in the DC operating point, and an event simulator sees no
   negedge on an asynchronous reset that is low from time zero. The d_cosim wrapper now shows the
   reset level whenever rst_n is low, as the silicon does, and the wakeup bench holds pd high for
   10 us before it falls, so that the reset switch closes and every node reaches its power-down level.

Operating points at low leakage do not converge
   With 1 or 5 pA drawn from the input, ngspice's operating point fails at the typical corner (gmin
   and source stepping both give up) while 10 pA converges. The I0 measurement therefore takes its
   three DC levels at 100, 30 and 10 pA, each starting from the one before. This is still open:
   a smaller gmin, a tighter or looser abstol, more iterations and a DC sweep down from 10 pA all
   fail, while the 1 pA point converges when the vfp floor's reference device (XMest in csa_core) is
   removed or has its body on its source. Neither is a fix, because the floor is needed at start-up
   and its reference must share MNF's body bias.

The output is 5.6 mV off at ready at slow_cold with 10 pA
   At low leakage the Mf tail after the release falls roughly as N*Ut/t, so the shaper still sees a
   ramp when ready rises. Delaying ready by 4 us (T_SETTLE of 74 cycles) gave 4.91 mV, too little
   margin to adopt, and the preset is already the smallest MIM. The row stays pending.

The decay fit moved 4 % with the baseline window
   When the injection time was taken from the pulse's 50 % point, the pre-pulse baseline took in two
   samples on the edge and rose by 0.17 mV, which moved the fitted constant from 93.2 to 89.2 us,
   because the fit reaches down to 2 % of the step. The baseline now ends 50 ns before the edge.

Per-device noise shares read too high
   For the kit's OSDI models the bare onoise_total entry of a device is not the sum of its sources.
   The ENC bench sums each device's sources in quadrature.
