# metsdd

metsdd is a low-noise charge-sensitive readout channel for one anode of a silicon drift detector. It
is a hard macro in IHP SG13G2 for a multi-channel X-ray fluorescence chip: a PMOS-input folded-cascode
charge amplifier whose DC feedback is a single PMOS (Mf) held in the gigaohm range by a self-adaptive
replica and fed from a divider on the output, a CR-RC shaper on a two-stage Miller OTA, bias
distribution with power-down, an input reset with a preset charge, level shifters, a supply
monitor, and a SystemVerilog wake-up sequencer. The shaper has two peaking ranges, 1 us and 0.5 us,
chosen by the static input tsel, and the input stage runs from its own supply pin, vddi, so that
ripple on vdda stays below the channel's noise. vdda and vddi may come up in either order, with vddd
first or together with them: the sequencer holds the channel in power-down until the monitor sees
both analog supplies up, and each domain keeps its own nets and wells. Until vddd is up the channel
is not held in power-down, and it draws current from both analog supplies. The monitor trips below
the operating range, so ready marks a settled channel only after ramps as fast as those of the
power-up runs (2 us); with slower ramps ready can rise before the baseline has settled, or before
the supplies are up, so hold pd high until vdda and vddi are within 3.0 to 3.6 V. Everything analog is hand-written SPICE
on sg13_hv MOS, cap_cmim and rhigh, for 3.0 to 3.6 V and -20 to 70 C.

```
 anode --- in ---+--[ csa_core ]--- pre_out ---[ shaper ]--- out
                 +--[ reset_sw ]---+                     ^ sel, sel_b (R1f, R2f switched in)
 tsel ---[ level_shift ]-------------------------------+

 inside csa_core:   in --[M1 on vddi, folded cascode, follower]-- pre_out
                    in ---||--- pre_fb                   (Cf, 15 fF)
                    in ---[Mf]--- tap ---[Rd1]--- pre_fb (Rd1 = 4 Rd2, N = 5)
                                  tap ---[Rd2]--- vrep   (MN1 replica of M1)
                    Mf gate = vfp, from MNF (32 copies of Mf) fed ib_mf

 iref ---[ bias_dist ]--- ib_core, ib_mf, ib_ota, vref_sh
 vdda, vddi ---[ supply_mon ]--- supply_ok (1.2 V)
 pd, clk, rst_n, supply_ok ---[ metsdd_seq ]--- bias_en, reset (1.2 V) ---[ level_shift ]--- en, en_i, rst (3.3 V)
```

`doc/architecture.rst` describes the two ranges, the input supply, the gain and the two supply
domains, and `doc/datasheet.rst` is the datasheet.

Each amplifier loop leaves its block at a port pair, pre_out and pre_fb for csa_core and out and
out_fb for the shaper, which the level above joins. The stability testbenches put their probe
between the two. The preset in reset_sw is a PMOS capacitor whose charge follows M1's overdrive,
with a MIM that sets its temperature slope, so that pre_out lands just below its 100 pA level after
the reset at any supply and temperature.

Five of the six leaf blocks are drawn, each by its own short klayout.db script in `layout/` on the
kit's PCells (`layout/rows.py` holds the steps they share: devices in rows, a Metal4 track per net
above each row, Metal3 risers at the left), and every channel bench runs them extracted from those
layouts. The supply monitor, `supply_mon`, is not drawn yet and runs as its schematic.

| Block | Area (BLOCK.area_um2) | What the layout holds |
|---|---|---|
| csa_core | 56,655 um2 | Mf at the centre of its 32 replica copies; the input between vss and vddi in every track set |
| shaper | 65,975 um2 | the input pair (8 + 8 units) and the mirror load (2 + 2) interdigitated as common centroids with dummies; R1s, R2s, R1f and R2f as 32 unit resistors of 1 by 18.83 um side by side; C1 (13 units) and C2 (6) in one 5 by 5 MIM array, symmetric about its centre, with six dummies at the edges |
| bias_dist | 36,196 um2 | the gate-line mirror (10 + 5 + 2 units) as one common-centroid row with the first ib_mf divider stage's ten units among them; the second stage's five series units side by side at the centre of its 18 diode units, so that both share one centroid and the 0.3 nA stack's inner nodes stay short |
| reset_sw | 1,195 um2 | one 0.6 um drain of the switch on the input, an n-tap guard ring on vddi inside the well and a p-tap ring on vss around it |
| level_shift | 922 um2 | one cell for the four shifters, its two cross-coupled halves placed mirrored about the input inverter |

The areas are those that `signoff run` prints for each block (LVS's CELL.area_um2). Each block's
own configuration, `signoff/BLOCK.toml`, runs its DRC in both of the kit's decks, LVS, extraction and
its one row with that block alone drawn. The layouts:

![csa_core layout](doc/csa_core_layout.png)
![shaper layout](doc/shaper_layout.png)
![bias_dist layout](doc/bias_dist_layout.png)
![reset_sw layout](doc/reset_sw_layout.png)
![level_shift layout](doc/level_shift_layout.png)

## Results

The table below comes from `signoff run signoff/metsdd.toml` as `make check` runs it, here the run of
`.ci/run` on a clean clone of commit 91dd4a1, with the five drawn blocks extracted from their layouts and
supply_mon schematic. `scripts/datasheet_table.py` wrote it, and `doc/datasheet_table.rst`, from that
run's values.csv. "typ" is the typical corner without mismatch; "Worst" is the value nearest a bound over
the five locked corners (typ, slow_cold, slow_hot, fast_cold, fast_hot), their variants and mismatch
samples. The rows marked "own row" are the project's, beside the specification's. That run ended
SIGNOFF FAIL for the channel: decay_small_signal missed (2.05 % against 2) and the planted fault
range_switch_select failed to build. Both were then put on signoff/pending with their reasons; no CI
run has been made with those entries.

<!-- rows: generated by scripts/datasheet_table.py; do not edit -->
| Row | Limit | Unit | typ | Worst (where) | Status |
|---|---|---|---|---|---|
| Shaper peak for 1 fC, typical (gain_typ) | 45 to 55 | mV/fC | 48.3 | 48.3 (typ) | met |
| Peaking time for 1 fC, typical (tpeak_typ) | 0.9 to 1.1 | us | 1.032 | 1.032 (typ) | met |
| Shaper peak for 1 fC (gain) | 40 to 60 | mV/fC | 48.3 | 44.35 (slow_hot) | met |
| Peaking time for 1 fC (tpeak) | 0.55 to 1.7 | us | 1.032 | 0.704 (fast_hot) | met |
| ENC at 1 us peaking, 200 fF, 10 pA, from .noise (enc) | ≤ 60 | e- | 29 | 31.67 (slow_hot) | met |
| Integral nonlinearity to 1.8 fC at the shaper peak (inl) | ≤ 0.5 | % | 0.03815 | 0.06914 (slow_cold) | met |
| Preamplifier decay constant after 1 fC, 10 pA (decay) | 30 to 300 | us | 101.8 | 74.42 (fast_cold) | met |
| Preamplifier decay constant, mismatch (decay_mismatch) | 30 to 300 | us |  | 56.85 (fast_cold sample 10) | met |
| Power-down to ready, shaper baseline within 5 mV, 100 pA (wakeup) | ≤ 50 | us | 45.64 | 45.64 (typ) | met |
| Power-down to ready, mismatch (wakeup_mismatch) | ≤ 50 | us |  | 45.64 (typ sample 1) | met |
| Power-down supply current, bias distribution included (pd_current) | ≤ 1 | uA |  | 0.4918 (fast_hot) | met |
| Power, active (power) | ≤ 2 | mW | 1.607 | 1.607 (typ) | met |
| ENC at 1 us peaking, typical, 27 C (enc_stretch) | ≤ 35 | e- | 29 | 29 (typ) | met, stretch |
| Integral nonlinearity to 1.8 fC, typical (inl_stretch) | ≤ 0.1 | % | 0.03815 | 0.03815 (typ) | met, stretch |
| Charge amplifier loop phase margin (stability_csa) | ≥ 45 | deg | 59.11 | 51.17 (slow_cold) | met |
| Shaper amplifier loop phase margin (stability_shaper) | ≥ 45 | deg | 79.89 | 78.3 (fast_cold) | met |
| Supply ramp to ready, shaper baseline within 5 mV, 100 pA (startup) | ≤ 50 | us | 48.52 | 48.52 (typ) | met |
| Model against transistors, shaper peak for 1 fC (model) | ≤ 3 | % | 0.5354 | 0.6416 (slow_hot) | met |
| Sequencer bench failures (seq_bench) | ≤ 0 |  | 0 | 0 (one run, no corner) | met |
| Sequencer bench checks made (seq_bench_checks) | ≥ 20 |  | 2.988e+04 | 2.988e+04 (one run, no corner) | met |
| Unknown outputs after reset, Icarus (seq_reset) | ≤ 0 |  | 0 | 0 (one run, no corner) | met |
| Output samples checked after reset, Icarus (seq_reset_samples) | ≥ 10 |  | 222 | 222 (one run, no corner) | met |
| Sequencer setup slack, slow corner (seq_setup_slow) | ≥ 0 | ns | 149.7 | 149.7 (one run, no corner) | met |
| Sequencer hold slack, slow corner (seq_hold_slow) | ≥ 0 | ns | 0.302 | 0.302 (one run, no corner) | met |
| Sequencer setup slack, fast corner (seq_setup_fast) | ≥ 0 | ns | 149.9 | 149.9 (one run, no corner) | met |
| Sequencer hold slack, fast corner (seq_hold_fast) | ≥ 0 | ns | 0.127 | 0.127 (one run, no corner) | met |
| Timing derate applied by the flow (seq_derate) | ≥ 5 | % | 5 | 5 (one run, no corner) | met |
| Sequencer routing violations (seq_route) | ≤ 0 |  | 0 | 0 (one run, no corner) | met |
| Charge amplifier loop phase margin with the input reset closed (unity feedback) (stability_csa_reset) | ≥ 45 | deg | 59.11 | 51.17 (slow_cold) | met, own row |
| Integral nonlinearity to 1.8 fC at 1 and 100 pA (inl_leakage) | ≤ 0.5 | % | 0.02072 | 0.3261 (slow_cold ileak=100p) | met, own row |
| Power-down to ready, shaper baseline within 5 mV, at 10 pA (wakeup_leakage) | ≤ 50 | us | 45.64 | 45.64 (typ ileak=10p) | met, own row |
| Largest shaper baseline error at or after ready, 100 pA (wakeup_after_ready) | ≤ 5 | mV | 0.1478 | 1.023 (slow_cold) | met, own row |
| Largest shaper baseline error at or after ready, 10 and 100 pA, mismatch (wakeup_after_ready_mismatch) | ≤ 5 | mV |  | 4.025 (slow_hot ileak=10p sample 8) | met, own row |
| Overshoot of vfp after a 10 % step of the replica current (about 45 degrees of phase margin for two poles) (servo_overshoot) | ≤ 25 | % | 0.02959 | 0.06663 (slow_hot) | met, own row |
| Largest shaper baseline error at or after ready, 10 pA (wakeup_after_ready_leakage) | ≤ 5 | mV | 3.355 | 3.774 (slow_hot ileak=10p) | met, own row |
| Model against transistors, shaper peak for 1 fC, typical; the planted fault ota_mirror is judged here (model_typ) | ≤ 3 | % | 0.5354 | 0.5354 (typ) | met, own row |
| Shaper peak for 1 fC, typical, 0.5 us range (gain_fast_typ) | 45 to 55 | mV/fC | 47.13 | 47.13 (typ tsel=1) | met, own row |
| Peaking time for 1 fC, typical, 0.5 us range (tpeak_fast_typ) | 0.45 to 0.55 | us | 0.5299 | 0.5299 (typ tsel=1) | met, own row |
| Shaper peak for 1 fC, 0.5 us range (gain_fast) | 40 to 60 | mV/fC | 47.13 | 43.18 (slow_hot tsel=1) | met, own row |
| Peaking time for 1 fC, 0.5 us range (tpeak_fast) | 0.275 to 0.85 | us | 0.5299 | 0.3951 (fast_hot tsel=1) | met, own row |
| ENC at 0.5 us peaking, 200 fF, 10 and 100 pA, from .noise (enc_fast) | ≤ 60 | e- | 27.01 | 44.14 (slow_cold ileak=100p tsel=1) | met, own row |
| Integral nonlinearity to 1.8 fC at 1 and 100 pA, 0.5 us range (inl_fast) | ≤ 0.5 | % | 0.01518 | 0.1444 (slow_cold ileak=100p tsel=1) | met, own row |
| Shaper amplifier loop phase margin, 0.5 us range (stability_shaper_fast) | ≥ 45 | deg | 91.04 | 86.46 (fast_hot tsel=1) | met, own row |
| tsel changed while awake, both ways: shaper baseline back within 5 mV of settled, 10 and 100 pA (range_switch) | ≤ 20 | us | 0.4733 | 0.6963 (slow_cold ileak=10p) | met, own row |
| Model against transistors, shaper peak for 1 fC, 0.5 us range (model_fast) | ≤ 3 | % | 0.4594 | 1.098 (fast_hot tsel=1) | met, own row |
| Shaper output for 1 mV on vdda at 10 kHz, 100 kHz and 1 MHz, over its rms noise, both ranges, 10 and 100 pA (psrr) | ≤ 1 |  | 0.3891 | 0.3891 (typ ileak=10p tsel=0) | met, own row |
| The same at every corner, against that corner's noise (psrr_corners) | ≤ 1 |  | 0.3891 | 0.554 (fast_cold ileak=10p tsel=1) | met, stretch, own row |
| Shaper output for the 10 uV rms that the datasheet allows on vddi, alone or with vdda, at the worst of 10 kHz, 100 kHz and 1 MHz, over its rms noise (psrr_vddi) | ≤ 1 |  | 0.6296 | 0.6296 (typ ileak=10p tsel=0) | met, own row |
| Largest shaper baseline error at or after ready, 100 pA, with ib_mf lowered so that I0 lies 3 sigma of mismatch (sigma of ln I0 0.27) below its nominal 9.0 pA (wakeup_low_i0) | ≤ 5 | mV |  | 4.475 (slow_hot i0_force=0.46) | met, stretch, own row |
| Largest error of pre_out against its settled level at or after ready, 100 pA (wakeup_pre_out) | ≤ 20 | mV | 2.514 | 7.829 (fast_hot) | met, own row |
| Largest error of pre_out against its settled level at or after ready after the supply ramp, 100 pA (startup_pre_out) | ≤ 20 | mV | 4.701 | 8.837 (fast_hot) | met, own row |
| Later supply to ready, shaper baseline within 5 mV, with vddi 10 us after vdda and vdda 10 us after vddi, 100 pA (supply_order) | ≤ 50 | us | 47.02 | 47.02 (slow_cold skew=10u) | met, own row |
| Largest error of pre_out at or after ready, with vddi 10 us after vdda and vdda 10 us after vddi, 100 pA (supply_order_pre_out) | ≤ 20 | mV | 5.144 | 10.75 (slow_hot skew=-10u) | met, own row |
| Largest forward voltage of a p+ diffusion in a well of one analog domain that the other domain can drive, both power-up orders (domain_forward_bias) | ≤ 300 | mV | 144.1 | 199.1 (slow_cold skew=-10u) | met, own row |
| Fitted decay constant against Cf times N*Ut/(I_L + I0) from the DC levels, 10 pA (decay_small_signal) | ≤ 2 | % | 2.052 | 2.052 (typ) | missed, own row |
<!-- rows: end -->

The rows of the 1 us range run at tsel = 0 and those of the 0.5 us range at tsel = 1.

Each drawn block's own configuration holds its one row with that block alone drawn (the same CI run):

| Configuration | Row | Limit | typ | Worst (where) | Verdict |
|---|---|---|---|---|---|
| signoff/csa_core.toml | core_decay, decay after 1 fC at 10 pA | 30 to 300 us | 101.5 us | 71.4 (fast_cold) | SIGNOFF PASS, with the planted fault replica_contact caught by LVS |
| signoff/shaper.toml | shaper_pm, shaper loop phase margin, tsel 0 and 1 | at least 45 deg | 79.8 / 91.0 deg | 78.2 (fast_cold, tsel 0) | SIGNOFF PASS |
| signoff/bias_dist.toml | bias_pd_current, bias_dist alone in power-down | at most 1 uA at fast_hot | | 0.032 nA (fast_hot) | SIGNOFF PASS, with the planted fault rvref_via caught by LVS |
| signoff/reset_sw.toml | reset_decay, decay after 1 fC at 10 pA | 30 to 300 us | 99.3 us | 71.5 (fast_cold) | SIGNOFF PASS |
| signoff/level_shift.toml | shift_pd_current, one shifter in each power-down input state | at most 1 uA at fast_hot | | 0.13 nA (fast_hot) | SIGNOFF PASS |

The figures in the next two paragraphs come from the CI run of 14f423e, in which csa_core alone was
extracted, and have not been read again from the run above. The psrr bench
also prints the gain from each supply pin: at typ, vdda to out is -25.8, -21.5 and -27.1 dB at
10 kHz, 100 kHz and 1 MHz, and vddi, which carries the input stage, 4.9, 23.0 and 14.4 dB, so
vddi needs a clean source (the datasheet's supply rejection section). The powerup bench lists 63 p+
junctions from the schematics, four of them between the domains, and prints the largest forward
voltage of each. The worst of any junction, 1.08 V (fast_cold), is servo_src in the own well of the
vfp floor pair, a junction inside the vdda domain, for about 0.3 us as the bias comes on (0.98 V from
4.02 to 4.31 us at typ, the powerup deck of the same channel run by hand with those two nets written
out, csa_core extracted). No row bounds it, and the channel before the split of the domains was not
run for it.

I0, the current of Mf in each direction at zero leakage, is fitted from the DC level of pre_out at
10, 30 and 100 pA: 9.8 pA at typ and 9.0 to 11.0 pA over the corners (decay bench). Outside CI, `doc/crossings.rst` holds the crossings of the ranges,
`doc/i0_spread.rst` the spread of I0 over mismatch (sigma of ln I0 0.22 at 27 C and 0.27 at -20 C)
and `doc/wakeup_low_leakage.rst` the wake-up at 1 pA and over mismatch. These three were last run
before ib_mf was raised from 0.2 to 0.3 nA, before ready moved to 39 us after the release and before
the split of the supply domains, so they do not describe the present channel; in particular the 1 pA
wake-up has not been run since, and with the higher I0 it is expected to come out about 1 mV worse
(4.6 mV at slow_hot, sample 1, in a partial run with ready still 36 us after the release). The
datasheet's plots from `make datasheet`, `make sweep-tau` and `make model-records` have not been
redrawn since the split either. `doc/datasheet.rst` is the datasheet. The model row compares the behavioural model
(`model/metsdd.va`), fitted at each corner from simulations of the extracted channel, with those
transistors; the sequencer's rows come from its RTL in Icarus and its routed netlist.

## Commands

    make typ      # the whole channel at typical: 1 fC at 10 pA, shaper peak, peaking time, power
    make check    # builds everything from source, runs pytest, then signoff run on each configuration

`make enc` prints the ENC from .noise, `make wakeup` runs power-down to ready with the sequencer in
d_cosim, and `make test` runs the unit tests of the measurement code. `make gds` draws the five drawn blocks
and `make layout` also runs each one's DRC, extraction and LVS on one core and redraws its PNG. `make seq` takes
the sequencer through the kit's stock OpenROAD flow into `build/seq/` and writes its routed gate
netlist as CDL (OpenROAD's `write_cdl` on the kit's cell masters) for the power-down bench. `make model` fits the behavioural model at each corner and
prints its 1 fC peak against the transistors'.

Outside CI, these rewrite their tables and plots in `doc/`: `make crossings`, `make i0-spread`,
`make wakeup-low-leakage`, `make sweep-tau` (ENC against peaking time, with the channel's two ranges on the transistors), `make model-records` (INL
against leakage and baseline shift against count rate, on the model) and `make datasheet` (the
datasheet's curves).

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench of `signoff/metsdd.toml` at the five locked corners and mismatch samples, and holds each
figure to the specification's rows in `signoff/metsdd.limits.toml`, a copy of the locked file.
`signoff/csa_core.toml`, `signoff/shaper.toml`, `signoff/bias_dist.toml`, `signoff/reset_sw.toml` and
`signoff/level_shift.toml` do the same for each drawn block against its own locked limits file, with
its DRC, LVS and extraction and its one row on that block alone drawn (shaper_pm on the shaper's loop
gain, bias_pd_current and shift_pd_current on the block alone in power-down, reset_decay on the decay
bench). Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which CI prints; every row that is not met yet and
every part that is not built yet stands there with its reason.

## What the project needs

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | device models and standard cells |
| Verilator, g++ (`ngspice vlnggen`) | the sequencer for d_cosim |
| Icarus Verilog (iverilog, vvp) | the sequencer's bench and reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the sequencer's flow |
| OpenVAF | the behavioural model |
| Python 3 with numpy, scipy, pytest and matplotlib | measurements, plots in `doc/` and their tests |
| KLayout and a Python with its klayout module (`$PYTHON_EXE`) | the layout script and DRC |
| Magic and netgen | extraction and LVS, run by signoff |
| signoff | sign-off |

`.ci/run` installs make, g++ and the Python packages, checks that the rest is there, and runs
`make check`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each leaf block, and `metsdd_channel.spice`, the top level (wiring, and the estimated loads of the wires between blocks) |
| `layout/` | one klayout.db script for each drawn block, `rows.py` with the steps they share, and `plot.py`, which draws each layout's PNG |
| `rtl/` | `metsdd_seq.sv`, the sequencer, and its d_cosim wrapper |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, the flow script and the routed netlist's clock-gate check |
| `model/` | `metsdd.va`, the behavioural model in Verilog-A |
| `benches/` | ngspice decks of the channel, one for each bench of the sign-off configurations, the model bench's decks in `model/`, and `crossings.toml` and `datasheet.toml` for the runs outside CI |
| `scripts/` | the runs outside CI that write tables into `doc/` |
| `metsdd/` | measurement code (charge, peaks, ENC, decay fit, I0, INL, loop gain, wake-up time, power-down current and sequence), the listing of the channel's p+ junctions and their domains (`junctions.py`, which also writes `benches/junctions.inc` and `benches/junctions_save.inc`), the model bench (`model.py`), the wake-up with I0 forced low (`wakeup_forced.py`, which finds bias_dist's diode units in the extracted netlist) and the model's records |
| `tests/` | pytest, with its own inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the sequencer's Icarus bench and reset test in `tests/seq/` |
| `signoff/` | the sign-off configurations (the channel and each drawn block), the locked limits and the pending list |
| `doc/` | the datasheet, the design review table, the design failures met, the tables and plots of the runs outside CI and the layouts' PNGs |
