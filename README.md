# metsdd

metsdd is a low-noise charge-sensitive readout channel for one anode of a silicon drift detector. It
is a hard macro in IHP SG13G2 for a multi-channel X-ray fluorescence chip: a PMOS-input folded-cascode
charge amplifier whose DC feedback is a single PMOS (Mf) held in the gigaohm range by a self-adaptive
replica and fed from a divider on the output, a CR-RC shaper on a two-stage Miller OTA, bias
distribution with power-down, an input reset with a preset charge, level shifters, a supply
monitor, and a SystemVerilog wake-up sequencer. The shaper has two peaking ranges, 1 us and 0.5 us,
chosen by the static input tsel, and the input stage runs from its own supply pin, vddi, so that
ripple on vdda stays below the channel's noise. vdda, vddi and vddd may come up in any order: the
sequencer holds the channel in power-down until the monitor sees both analog supplies up, and each
domain keeps its own nets and wells. Everything analog is hand-written SPICE on sg13_hv MOS, cap_cmim and
rhigh, for 3.0 to 3.6 V and -20 to 70 C.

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

The figures below come from `signoff run signoff/metsdd.toml` as `make check` runs it, here the run of
`.ci/run` on a clean clone of commit 14f423e (spec check), with csa_core extracted from its layout and the
other blocks schematic. "Corners" spans the five locked corners (typ, slow_cold, slow_hot, fast_cold,
fast_hot).

| Row | Limit | typ | Worst over the corners |
|---|---|---|---|
| Shaper peak for 1 fC delivered (gain_typ, gain) | 45 to 55 at typ, 40 to 60 | 50.0 mV/fC | 45.8 (slow_hot) to 55.0 (fast_cold) |
| Peaking time for 1 fC (tpeak_typ, tpeak) | 0.9 to 1.1 us at typ, 0.55 to 1.7 us | 1.01 us | 0.69 (fast_hot) to 1.44 (slow_cold) |
| ENC at 10 pA, from .noise (enc) | at most 60 e- | 28.6 e- | 31.2 (slow_hot) |
| INL to 1.8 fC at 10 pA (inl) | at most 0.5 % | 0.037 % | 0.068 (slow_cold) |
| Decay constant after 1 fC at 10 pA (decay) | 30 to 300 us | 102 us | 71 (fast_cold) to 133 (slow_hot); 55 in mismatch (fast_cold) |
| Decay against its small-signal value, Cf times N*Ut/(I_L + I0) from the DC levels (the project's decay_small_signal) | at most 2 % at typ | 1.4 % | |
| Wake-up from power-down at 100 pA (wakeup) | at most 50 us | 45.6 us | 45.6 in every run, mismatch included |
| Supply ramp to ready at 100 pA (startup) | at most 50 us | 48.5 us | 48.5 |
| The same with vddi 10 us after vdda and vdda 10 us after vddi, from the later supply (the project's supply_order) | at most 50 us | 47.0 us | 47.0 |
| pre_out from its settled level at or after ready, 100 pA: wake-up, supply ramp, either order (wakeup_pre_out, startup_pre_out, supply_order_pre_out) | at most 20 mV | 3.7, 4.0, 4.3 mV | 9.7, 8.9, 9.1 (fast_hot) |
| Largest forward voltage of a p+ diffusion in a well of one analog domain that the other can drive, both power-up orders (domain_forward_bias) | at most 300 mV | 180 mV | 212 (slow_hot, vddi late) |
| Power (power) | at most 2 mW | 1.61 mW | |
| Power-down current at fast_hot, routed sequencer on the kit's cell SPICE, 2.5 ns clock edges (pd_current) | at most 1 uA | | 0.493 uA (vddd 0.410, vdda 0.041, vddi 0.045) |
| Charge amplifier phase margin, lower of awake and reset (stability_csa) | at least 45 deg | 60.5 deg | 52.5 (slow_cold, reset) |
| Shaper phase margin (stability_shaper) | at least 45 deg | 80.2 deg | 78.6 (fast_cold) |
| ENC, stretch (enc_stretch) | at most 35 e- at typ | 28.6 e- | |
| INL, stretch (inl_stretch) | at most 0.1 % at typ | 0.037 % | |
| INL at 1 and 100 pA (the project's inl_leakage) | at most 0.5 % | 0.020 / 0.18 % | 0.32 (slow_cold, 100 pA) |
| Wake-up at 10 pA (the project's wakeup_leakage) | at most 50 us | 45.6 us | 45.6 |
| Baseline error at or after ready, 100 pA (wakeup_after_ready) | at most 5 mV | 0.27 mV | 0.73 (slow_cold) |
| The same at 10 pA (wakeup_after_ready_leakage) | at most 5 mV | 3.40 mV | 3.87 (slow_hot) |
| The same over 8 mismatch samples at slow_cold and slow_hot, 10 and 100 pA (wakeup_after_ready_mismatch) | at most 5 mV | | 4.37 (slow_hot, 10 pA, sample 1) |
| The same at slow_hot, 100 pA, with ib_mf lowered so that I0 is about 3 sigma low (stretch row wakeup_low_i0) | at most 5 mV | | 4.28 mV (I0 4.02 pA against 8.97 pA unforced) |
| Overshoot of vfp after a 10 % step of the replica current (servo_overshoot) | at most 25 % | 0.01 % | 0.02 (fast_hot) |
| Model against transistors, shaper peak for 1 fC (model, and model_typ where the planted fault ota_mirror is judged) | at most 3 % | 0.39 % | 0.44 (slow_hot) |
| 0.5 us range: shaper peak for 1 fC (gain_fast_typ, gain_fast) | 45 to 55 at typ, 40 to 60 | 47.8 mV/fC | 43.7 (slow_hot) to 52.5 (fast_cold) |
| 0.5 us range: peaking time (tpeak_fast_typ, tpeak_fast) | 0.45 to 0.55 us at typ, 0.275 to 0.85 us | 0.501 us | 0.37 (fast_hot) to 0.67 (slow_cold) |
| 0.5 us range: ENC at 10 and 100 pA, from .noise (enc_fast) | at most 60 e- | 26.7 / 39.1 e- | 43.2 (slow_cold, 100 pA) |
| 0.5 us range: INL at 1 and 100 pA (inl_fast) | at most 0.5 % | 0.017 / 0.085 % | 0.13 (slow_cold, 100 pA) |
| 0.5 us range: shaper phase margin (stability_shaper_fast) | at least 45 deg | 93.3 deg | 87.6 (fast_hot) |
| 0.5 us range: model against transistors (model_fast) | at most 3 % | 0.51 % | 1.15 (fast_hot) |
| tsel changed while awake, both ways, back within 5 mV, 10 and 100 pA (range_switch) | at most 20 us | 0 us | 0 (the output never leaves 5 mV) |
| Output for 1 mV on vdda at 10 kHz, 100 kHz and 1 MHz, over the rms output noise, both ranges, 10 and 100 pA (psrr) | at most 1 at typ | 0.37 | 0.51 (fast_cold, stretch row psrr_corners) |
| Output for 10 uV rms on vddi, alone or with vdda, the same frequencies, over the rms output noise (psrr_vddi) | at most 1 at typ | 0.62 | |
| Sequencer bench (seq_bench): failures, checks | 0, at least 20 | 0, 29877 | |
| Sequencer reset test (seq_reset): unknown outputs, samples | 0, at least 10 | 0, 222 | |
| Sequencer flow (seq_flow): setup and hold slack, slow and fast | at least 0 ns | | setup 149.7 ns; hold 0.302 (slow), 0.127 ns (fast) |
| Sequencer flow: derate, route violations | at least 5 %, 0 | 5 %, 0 | |

The rows of the 1 us range run at tsel = 0 and those of the 0.5 us range at tsel = 1. The psrr bench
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
10, 30 and 100 pA: 9.8 pA at typ and 9.0 to 11.0 pA over the corners (decay bench). The drawn core
alone is checked by `signoff run signoff/csa_core.toml`: DRC in both of the kit's decks, LVS, and the
decay row on the extracted core. Outside CI, `doc/crossings.rst` holds the crossings of the ranges,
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
