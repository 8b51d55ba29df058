Design failures
===============

Each failure met while the channel was built, with its cause and the fix. Figures are from the
schematic at the typical corner unless a corner or the extracted core is named. Those of the blocks
in the first cut come from each block's own testbench as it was designed (those decks are not kept in
the repository); the rest come from the channel benches, run with ``signoff sim`` or ``signoff run``
on ``signoff/metsdd.toml`` and ``benches/crossings.toml``.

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

The input mirror kept 10 mV of saturation margin at hot with bcs passives
   The wide-swing cascode's level shift was an rhigh drop, 0.195 V at 70 C with bcs passives and
   0.40 V at -20 C with wcs, while the devices' saturation voltage moves the other way. The shift is
   now a triode PMOS with its gate on vss, whose drop follows the NMOS overdrive. XMdin and XMcin keep
   at least 140 mV at every corner and crossing (margins bench, schematic).

I0 spread twice the plan's
   sigma(ln I0) was 0.357 at 27 C and 0.425 at -20 C over 16 mismatch samples, against about 0.2 in
   the plan. With the bias block's mismatch switched off (mm_ok=0) it fell to 0.237, so 0.27 came
   from the ib_mf divider's 0.3/1 units and 0.5/4 turn-around pair. 3 um units and a 1/8 pair bring
   the channel to 0.221 at 27 C and 0.271 at -20 C (``make i0-spread``, extracted core,
   ``doc/i0_spread.rst``).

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
   a sizing at typ (15.03 um), where the two agree within 0.03 mV at 10 pA; over the corners and
   crossings in - vrep runs from -2.4 to +2.2 mV (margins bench).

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

INL at 100 pA of 0.72 % at slow_cold
   Mf discharges Cf during the shaping time with a conductance that grows exponentially with the
   step at the tap, so INL at high leakage scales as 1/N^2. The divider ratio N is 5 (five equal
   rhigh units): 0.43 % at slow_cold on the schematic.

The vfp servo took 42 us to settle on the first drawn core
   ib_mf, driven by 0.2 nA, picked up 59 fF in the layout, mostly from the neighbouring tracks of
   ib_core and load_gate, against 3 fF estimated. The replica bank and the servo now sit next to the
   risers and ib_mf has a free track on either side: 30 fF, and 29 us to 2 % after a 10 % step
   (servo_step, extracted core).

The extracted core's gain is 4 % below the schematic's
   The schematic's Cf was the MIM alone (14.55 fF), and the stray coupling from in to pre_fb and tap
   that the size allowed for is only in the layout, where the total is 15.07 fF. The gain at typ is
   45.8 mV/fC extracted, against 47.7 on the schematic (channel bench, signoff run).

Sequencer and benches
---------------------

The sequencer started with ``reset`` low in the operating point
   d_cosim does not evaluate the Verilog in the DC operating point, and an event simulator sees no
   negedge on an asynchronous reset that is low from time zero. The d_cosim wrapper now shows the
   reset level whenever rst_n is low, as the silicon does, and the wakeup bench holds pd high for
   10 us before it falls, so that the reset switch closes and every node reaches its power-down level.

Operating points at low leakage did not converge
   With 1 pA drawn from the input the operating point failed at most corners, by ngspice's relative
   current test in the output divider rather than for want of a solution, and fell back silently to
   a transient one. The benches take operating points at 1 pA with ``abstol=1e-10`` (the peaks at
   10 pA were the same to 0.01 %), the levels for I0 come from one DC sweep, and every simulation
   has a 1e15 ohm shunt from each node to ground. Without the shunt the extracted core's operating
   point failed at 10 and 100 pA, and one mismatch sample's failed at 30 pA.

A failed operating point passed INL
   ngspice fell back to a transient operating point with the folding node at vdda, all nine peaks
   read the same and INL printed 1.4e-5 %. Every bench now fails when its log shows the fallback,
   a pulse fails when its baseline moves more than 50 uV before the edge, and INL fails when the
   peaks do not rise with the charge or their slope lies outside 35 to 65 mV/fC.

The wake-up's operating point had no solution
   The operating point does not evaluate the sequencer, so the reset switch was open in it and
   nothing returned the leakage. It converged by luck until the bias block changed. The wake-up and
   power-down benches hold reset at the level the sequencer shows while rst_n is low, fading out over
   the first 0.4 us.

The anode's shot noise was 9 % high in power
   A resistor given ``temp=27`` makes the noise of 327.15 K on ngspice-45. The shot noise is now
   that of a diode carrying the leakage, whose AC current alone is copied into the input, so it is
   2qI at any temperature (``tests/test_anode.py`` checks it at -20 and 70 C).

A reset in the control block restored the tolerance
   The INL bench set ``abstol`` once and the nine pulses after each ``reset`` ran with the deck's
   value again. It is set after each reset.

The wake-up record ended before the tail had settled at slow_hot
   With the drawn core the approach from below at 100 pA is slower, and the last 10 us lay 0.9 mV
   from the settled value after 90 us (wakeup bench at slow_hot, extracted core, signoff sim). The record runs 130 us past pd at 100 pA.

The output was 5.6 mV off at ready at slow_cold with 10 pA
   The preset, the smallest MIM on the full reset swing, landed pre_out about 0.4 V up, and from
   far above the Mf tail falls roughly as N*Ut/t whatever the leakage. Its landing also scaled with
   vdda, while the target scales with absolute temperature.

No fixed MIM fitted every corner
   With the preset as a swept ideal capacitor in an exploration copy the best value was 1.31 fF at
   slow_cold, 1.78 fF at slow_hot and 1.12 fF at ss, 3.6 V, -20 C. The preset is now a PMOS
   capacitor held in inversion by M1's source-gate voltage, whose channel charge follows M1's
   overdrive and not vdda.

The PMOS preset alone rose too little with temperature
   Its charge rose 15 % from -20 to 70 C against about 36 % needed. A 5.8 fF MIM whose far plate
   steps from the input level to vdda takes back a charge that falls with temperature, and the net
   lands about 0.3 N*Ut below the 100 pA level at both ends of the range.

The preset sized on the schematic core was off on the drawn one
   17.6 um of length gave up to 3.04 mV at 100 pA with the extracted core; it is 17.2 um.

The decay fit moved 4 % with the baseline window
   When the injection time was taken from the pulse's 50 % point, the pre-pulse baseline took in two
   samples on the edge and rose by 0.17 mV, which moved the fitted constant from 93.2 to 89.2 us,
   because the fit reaches down to 2 % of the step. The baseline now ends 50 ns before the edge.

Per-device noise shares read too high
   For the kit's OSDI models the bare onoise_total entry of a device is not the sum of its sources.
   The ENC bench sums each device's sources in quadrature.

The clock tree ran ahead of the sequencer's clock gate
   The stock clock-tree step built a balanced tree with buffers on ``clk`` ahead of the gate, so the
   buffers toggled through power-down. The routed netlist alone drew 0.889 uA from vddd with pd high
   and the clock running (ngspice on the gate netlist, mos_ff, 1.32 V, 70 C). The tree is now built on
   ``gated_clk`` only, the ports are left unbuffered and only fill cells without devices are placed:
   0.445 uA with the clock running and 0.350 uA with it stopped, in the same run.

reset fell through power-down in d_cosim
   Verilator starts every flip-flop at 0 and d_cosim sees no edge on an ``rst_n`` that is low from
   time 0, so a state code whose power-down state was not all zeros came up with ``reset`` low until
   pd fell (a d_cosim run of the sequencer alone). Every flip-flop now resets to 0: the synchroniser
   carries ``!pd`` and the power-down state code is 0.

The routed sequencer miscounted in the power-down bench
   With the 20 ns clock edges of the d_cosim benches, and with 2.5 ns edges, the routed netlist on
   the kit's cell SPICE miscounted and never released the reset (fast_hot, maximum steps of 0.5 to
   20 ns). The same netlist's gate-level Verilog counted correctly, and a run of the sequencer alone
   with 2.5 ns edges and a 20 ps maximum step counted correctly too, so the cause is the transient's
   step and not the netlist: on a slow edge the cells switch between the source's breakpoints, and
   the step skips over the flip-flops' transitions. The bench now drives the clock with 1 ns edges,
   as a standard-cell driver would, and counts correctly.

Short range, input supply and gain
----------------------------------

Supply rejection of 14 V/V from vdda
   M1's source was on vdda and the loop holds M1's source-gate voltage, so the input followed vdda and
   the charge this took from the anode capacitance reached pre_out multiplied by about C_in/Cf: 23.2 dB
   from vdda to out at 100 kHz (psrr, typ, extracted). M1, MN1, the wells and plates on the input and
   the reset shifter moved to vddi, the input stage's own pin, which gave -18.1 dB on the schematic.

The extracted core lost the rejection again
   With M1 on vddi the extracted core still gave -11.3 dB from vdda at 100 kHz, against -18.1 dB on the
   schematic, because the input's riser ran beside vdda's with 5.9 fF between them (extraction of the
   drawn core). The input's tracks now run between vss and vddi, which leaves 0.77 fF to vdda and
   -30.1 dB at 100 kHz (psrr, typ, extracted).

The model fitted the 1 us range at tsel = 1
   signoff writes the variant's tsel into the header of a command bench, but the model's decks include
   the bench default (tsel = 0) after it, and the later line won, so both variants printed the same
   fit. The model decks now end with the variant's tsel.

The model's count-rate records stopped at slow_cold
   With the model fitted to this channel, seven of the 40 count-rate runs of ``make model-records``
   stopped on 'timestep too small' at the model's input, at the 1 ps top of the injected current
   pulses. A zero top gave no pulses at all in ngspice. The runs now use gear and a 1 ns top, with the pulse height
   set for 1 fC over the trapezoid.

A low-I0 sample missed the baseline at ready at 100 pA
   The new devices changed the fixed-seed mismatch draws, and one sample then had I0 of 3.4 pA at
   slow_hot, 2.4 sigma low. The preset landed it about 1.5 N*Ut below its 100 pA level, and from below
   the charging current saturates at I_L + I0, so with ready 36 us after the release its output was
   5.68 mV off at slow_hot and 5.02 mV at slow_cold (wakeup, 8 samples, extracted). Raising ib_mf
   from 0.2 to 0.3 nA (I0 from 6.6 to 9.8 pA at typ) brought them to 3.84 and 5.02 mV, and moved the
   worst at 10 pA from 3.5 to 4.4 mV. With ready 39 us after the release as well, the worst of the 36
   runs is 4.46 mV.

The awake operating point failed at 10 pA for one sample
   The wake-up bench's operating point of the awake channel, from which the settled level comes,
   fell back to a transient one at slow_hot, 10 pA, sample 3, by the same relative current test as
   at 1 pA. It now always takes abstol=1e-10, and the transient keeps 1e-15 from 3 pA up.


Two planted faults gave no figure
   In the first whole run of this channel, the fault with the input switch's well on its own gate
   line forward-biased the switch at tsel = 1, and at slow_cold the channel's operating point then
   fell back to a transient one, so the row had no figure and the fault did not count as caught. The
   fault is now a slip that leaves the channel working: the feedback switch takes its gate from
   sel_b, which lifts the 0.5 us gain to 66 to 79 mV/fC at every corner. The replica-count fault's
   decay tail fell back the same way at slow_hot, at abstol=1e-15 and 1e-13, while the DC sweep at
   1e-10 converged. The tail now runs at 1e-12, which moved the decay at typ from 104.6 to 105.4 us.

Supply domains and power-up order
---------------------------------

The figures in this section come from the channel benches with csa_core extracted from its layout
and the other blocks schematic, at typ unless a corner is named.

The shaper's range switch forward-biased its own well at the wake-up
   With pre_out driven from vddi alone, the input switch of the short range was first given a well
   on pre_out. With tsel = 0 the switch is off, and when pre_out fell by about a volt at the wake-up
   the far side, held by C1 through R1f, stayed high and forward-biased the drain by 0.57 V
   (powerup, typ). The well is now on vddi, which the shaper takes as a pin, so it never sits below
   either side.

With vdda down the follower pulled the input low
   In the first order tried with vdda 10 us late, high_z sat near vss, so the follower conducted from
   pre_out to vss against the 1 um pull-up on vddi. pre_out stayed at 1.22 V, the input at 1.54 V,
   M1 turned on into the folding node, and a cascode leak from there lifted load_mid 0.33 V above the
   vdda well. An NMOS switch in the follower's drain, on en_i, opens the follower in power-down.

A clamp of ib_mf drew 50 uA from vddi
   When every clamp of the vddi domain took its gate from the new shifter on vddi, the one on ib_mf
   held the replica bank's drains at vss while vfp sat low with vdda down, so the whole bank
   conducted. That clamp stays on en_b; unclamped, ib_mf rises to vddi and draws nothing.

The vfp floor drew 149 uA from vdda with vddi down
   est, the floor's reference, moved into the vddi domain with the replica bank. With vddi down it
   sat at vss and turned the floor's reference device fully on against the power-down pull-up of
   floor_tail. An NMOS switch on en in that device's drain opens the path in power-down.

Layout coupling lifted load_mid above a vdda still down
   The tracks of pre_fb and load_mid ran side by side in the top row's channel, 13 fF apart, so as
   vddi came up first pre_fb lifted the floating load_mid 0.29 to 0.33 V above the vdda well
   (powerup, extracted, typ to fast_cold). A free track on either side of pre_fb left 5 fF and 0.33 V
   at fast_cold. Two clamps driven from vddi made it worse: an NMOS to vss, and one to the vdda rail
   itself, each placed in an NMOS row whose channel then ran load_mid's track beside fold's, en_i_b's
   or rep_gate's with 30 to 54 fF, which gave 0.38 to 0.45 V. The tracks of pre_fb and pre_out now
   run next to vddi, ahead of every vdda-side net, and the largest forward voltage between the
   domains fell to at most 0.21 V at every corner in both orders.

The decay tail stopped after 10 ns
   Taking the operating point at abstol=1e-10 and the steps at 1e-15 uses a stop at 10 ns and a
   resume. The stop condition stays set, so the first resume stopped again at once and the tail held
   20 points. The bench now deletes the stop before it resumes, and the post fails a record that
   ends early.

The planted OTA fault gave no figure at fast_cold
   After the split of the domains, the channel with the planted OTA slip (XMsource 20 um long)
   oscillated at fast_cold, about 45 uV at 2.6 MHz before the test pulse, so the model bench stopped
   on its unsettled baseline and the model row had no figure there; at the other corners it missed
   by 75 to 85 %, and signoff counts a row without a figure as an error, not a catch. The fault is
   now judged by the project's row model_typ, the model row at typ alone, where it misses by 81 %.
   The nominal shaper's phase margin is unchanged (80.2 deg at typ, 78.6 at fast_cold).

Drawn blocks
------------

Figures in this section come from the extracted blocks: ``signoff run signoff/BLOCK.toml --only
drawn`` for the wiring, ``signoff sim`` on ``signoff/metsdd.toml`` at typ for the channel.

bias_dist failed LVS on its wire loads
   The schematic still held the estimated wire capacitors (``Cw_gate``, ``Cw_cas``, ``Cw_vref_top``),
   which LVS refuses as ideal elements. They are removed from every drawn block, whose extraction now
   carries its wiring; the estimates of the wires between blocks (pre_out, ib_ota, vref_sh, out, sel
   and sel_b) moved to the top level, ``circuits/metsdd_channel.spice``, until the macro is drawn.

reset_sw failed TM1.a on the slope capacitor's strap
   The MIM strap is 1.64 um wide (TM1.a) and began at the middle of the plate, but the top plate of
   the 1.92 um slope capacitor is only 1.26 um wide, so the union left a notch under 1.64 um. On a
   plate narrower than 2.3 um the strap now covers the whole plate.

reset and reset_b stubs beside the input's
   In the first reset_sw layout the preset's gate stub (the input) ran 0.6 um from its own source
   stub (reset), and the switch's drain stub (the input) 0.6 um from its gate stub (reset_b): 1.93 fF
   from the input to reset and 1.43 fF to reset_b. The input's stubs now stand 1.8 um from those of
   reset and reset_b (0.91 and 0.40 fF; 0.89 fF of the first is the preset device's own long gate,
   which a layout without it showed at 0.02 fF).

out_fb beside series cut the gain by 3 %
   In the shaper's capacitor array the tracks of out_fb and series ran side by side in every
   channel, 43 fF apart, which adds to C2 as seen from summing: the channel's gain fell from 49.6
   (shaper schematic) to 48.0 mV/fC and the peaking time rose from 1.009 to 1.040 us. out_fb and
   series now lie on opposite sides of vss and summing (7 fF): 48.3 mV/fC and 1.032 us with every
   block drawn.

The forced low-I0 wake-up could not find its device
   The wake-up deck forced I0 low by altering ``@n.xch.xbias.xmmfd.nsg13_hv_nmos[w]``, a schematic
   device. Drawn as 18 single-finger units, the diode has numbered names in the extracted netlist.
   The forced run is now a command bench, ``metsdd.wakeup_forced``, which finds the units in the
   netlist by their connections and alters each; the deck itself stops if asked to force I0.

decay_small_signal missed at 2.23 %
   With every block drawn the fitted decay (101.9 us at typ) stood 2.23 % above Cf N Ut/(I_L + I0),
   where Cf came from the charge over the peak of pre_out. The peak, 0.18 us after the injection,
   holds the preamplifier's overshoot (65.4 against 62.9 mV settled), which is no charge on Cf. The
   step is now read 1 us after the injection, when the preamplifier has settled, and taken back to
   the injection with the fitted constant: 1.75 % at typ on the same run.

Planted faults that changed only a schematic
   ``ota_mirror`` and ``range_switch_select`` patched ``circuits/shaper.spice`` alone. With the
   shaper drawn the benches simulate its extracted layout, so the slip would not have reached the
   simulation, and LVS would have failed first. Both patches now change the layout script as well,
   and the faults rebuild the layouts (``build = "make gds"``).

pre_out 170 mV off at ready after power-up
   With every block drawn, the powerup bench (typ) showed pre_out 170 mV above its settled level at
   ready and still 1.2 mV off at the end of the record, so the post refused the run at four corners.
   The second ib_mf divider stage's five series units were spread among its 18 diode units, and each
   inner node of that 0.3 nA stack ran on a track from the row's left end to its units, 15 to 18 fF
   beside the tracks of iref and vref_sh, which rise at power-up and lifted the nodes. Three
   attempts, each a powerup run at typ (``signoff sim``, 100 pA, both supplies together):

   1. The stack's inner nodes and the first stage's on tracks of their own length with no riser,
      beside each other and a free track from the rest, and the chains in order along the row:
      8 to 11 fF a node, pre_out 77 mV off at ready.
   2. The five series units side by side at the centre of the diode units, their gate stubs 1.8 um
      from the inner nodes' stubs, and ib_mf's track below vss, away from the gate line (4 fF before):
      about 5 fF a node, pre_out 24.4 mV off.
   3. The stack at the row's left end, nearest the risers, which halved ib_mf's 8.5 fF: 23.4 mV.
      It left the two centroids 60 um apart for 1 mV, so the layout keeps the second attempt.

   Runs with the extracted bias_dist stripped of the wiring of chosen nets then pointed at the gate
   nets: without that of ngate_mf, pgate_mf and the first stage's inner nodes pre_out was 3.1 mV off,
   without the stack's inner nodes' 7.5 mV, without ib_mf's 20.2 mV. ngate_mf, the stack's gate, ran
   beside iref and vref_mid, 22 fF to each, and both rise at power-up. ngate_mf now lies between vss
   and vdda and pgate_mf above vdda, each with a free track on either side: 4.7 mV at typ.

Newton at its rounding floor
   The first clean-clone run of this layout took about 60 minutes in the channel's configuration
   alone: a range_switch run at typ took 85 s for 12 us with about 15 Newton iterations a time point,
   against 2 to 3 with any one block extracted. With abstol at 1 fA the rounding of the larger branch
   currents in the bigger netlist left no node below the bound; at 10 fA (1 % of the smallest
   leakage) the same run took 28 s with 2.9 iterations a point, and the powerup bench gave the same
   figures at both tolerances. The configurations and the wake-up's transient now take 10 fA; the
   decay's tail keeps 1 fA.

The planted faults broke each other's layout builds
   The faults run side by side, each building its layouts in its own copy, and the kit's PCell
   library writes and removes one fixed file in /tmp as it loads: one build removed the file under
   another, and range_switch_select ended as a failed build, which is no catch. The layout scripts
   now run under one lock (``flock``) in the Makefile.

decay_small_signal at 2.05 % on the final layout (not repaired)
   The clean-clone CI run of 91dd4a1, with the final bias_dist, gave 2.05 % at typ against at most
   2 %, after 1.75 % on the earlier bias_dist with the settled step. The row stands on
   signoff/pending.

range_switch_select no longer builds (not repaired)
   With XMsel2's gate on sel_b, the drawn shaper's port sel has no device left, so the layout script
   stops ("no track for sel") and the fault's build fails, which signoff counts as no catch (CI run of
   91dd4a1). The fault needs a slip that still builds; it stands on signoff/pending.
