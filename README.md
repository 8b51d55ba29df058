# metsdd

metsdd is a low-noise charge-sensitive readout channel for one anode of a silicon drift detector. It
is a hard macro in IHP SG13G2 for a multi-channel X-ray fluorescence chip: a PMOS-input folded-cascode
charge amplifier whose DC feedback is a single PMOS (Mf) held in the gigaohm range by a self-adaptive
replica and fed from a divider on the output, a CR-RC shaper on a two-stage Miller OTA, bias
distribution with power-down, an input reset with a preset charge, level shifters, and a
SystemVerilog wake-up sequencer. Everything analog is hand-written SPICE on sg13_hv MOS, cap_cmim and
rhigh, for 3.0 to 3.6 V and -20 to 70 C.

```
 anode --- in ---+--[ csa_core ]--- pre_out ---[ shaper ]--- out
                 +--[ reset_sw ]---+

 inside csa_core:   in --[M1, folded cascode, follower]-- pre_out
                    in ---||--- pre_out                  (Cf, 15 fF)
                    in ---[Mf]--- tap ---[Rd1]--- pre_out
                                  tap ---[Rd2]--- vrep   (MN1 replica of M1)
                    Mf gate = vfp, from MNF (32 copies of Mf) fed ib_mf

 iref ---[ bias_dist ]--- ib_core, ib_mf, ib_ota, vref_sh
 pd, clk, rst_n ---[ metsdd_seq ]--- bias_en, reset (1.2 V) ---[ level_shift ]--- en, reset (3.3 V)
```

## Results

Every figure below is from the schematic netlists (no layout is drawn yet), measured by
`signoff run signoff/metsdd.toml` as `make check` runs it. "Corners" spans the five locked corners
(typ, slow_cold, slow_hot, fast_cold, fast_hot).

| Row | Limit | typ | Over the corners |
|---|---|---|---|
| Shaper peak for 1 fC delivered (gain_typ, gain) | 45 to 55 at typ, 40 to 60 | 47.6 mV/fC | 43.5 (slow_hot) to 52.5 (fast_cold) |
| Peaking time for 1 fC (tpeak_typ, tpeak) | 0.9 to 1.1 us at typ, 0.55 to 1.7 us | 1.00 us | 0.68 (fast_hot) to 1.43 (slow_cold) |
| ENC at 10 pA, from .noise (enc) | at most 60 e- | 28.3 e- | 30.9 (slow_hot) |
| INL to 1.8 fC at 10 pA (inl) | at most 0.5 % | 0.083 % | 0.145 (slow_cold) |
| Decay constant after 1 fC at 10 pA (decay) | 30 to 300 us | 93 us | 67 (fast_cold) to 118 (slow_hot); 43 in mismatch at fast_cold |
| Wake-up from power-down at 100 pA (wakeup) | at most 50 us | 39.5 us | 39.5 (ready; the baseline is settled before it) |
| Supply ramp to ready at 100 pA (startup) | at most 50 us | 42.5 us | 42.5 |
| Power (power) | at most 2 mW | 1.59 mW | |
| Power-down current at fast_hot (pd_current) | at most 1 uA | | analog pins 0.0030 uA; the sequencer is not in it yet (pending) |
| Charge amplifier phase margin, lower of awake and reset (stability_csa) | at least 45 deg | 65.5 deg | 56.7 (slow_cold, reset) |
| Shaper phase margin (stability_shaper) | at least 45 deg | 79.4 deg | 77.7 (fast_cold) |
| ENC, stretch (enc_stretch) | at most 35 e- at typ | 28.3 e- | |
| INL, stretch (inl_stretch) | at most 0.1 % at typ | 0.083 % | |
| INL at 100 pA (the project's inl_leakage) | at most 0.5 % | 0.44 % | 0.72 (slow_cold), missed and pending |
| Wake-up at 10 pA (the project's wakeup_leakage) | at most 50 us | 39.5 us | 43.0 (slow_cold) |
| Baseline error at or after ready, 100 pA (the project's wakeup_after_ready) | at most 5 mV | 0.98 mV | 1.54 (slow_cold) |
| Baseline error at or after ready, 10 pA (the project's wakeup_after_ready_leakage) | at most 5 mV | 3.92 mV | 5.63 (slow_cold), missed and pending |

I0, the current of Mf in each direction at zero leakage, is fitted from the DC level of pre_out at
10, 30 and 100 pA: 6.5 pA at typ and 5.8 to 7.4 pA over the corners. The behavioural model, the
sequencer's own bench, reset test and flow, and the layout are not built yet; `signoff/pending` lists
them.

## Commands

    make typ      # the whole channel at typical: 1 fC at 10 pA, shaper peak, peaking time, power
    make check    # builds everything from source, runs pytest, then signoff run on each configuration

`make enc` prints the ENC from .noise, `make wakeup` runs power-down to ready with the sequencer in
d_cosim, and `make test` runs the unit tests of the measurement code. `make layout`, `make model` and
`make sweep-tau` are not built yet; they say so and fail.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). It runs
every bench of `signoff/metsdd.toml` at the five locked corners and mismatch samples, and holds each
figure to the specification's rows in `signoff/metsdd.limits.toml`, a copy of the locked file. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, `signoff/pending`, which CI prints; every row that is not met yet and
every part that is not built yet stands there with its reason.

## What the project needs

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE d_cosim | every bench |
| IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2) | device models |
| Verilator, g++ (`ngspice vlnggen`) | the sequencer for d_cosim |
| Python 3 with numpy, scipy and pytest | measurements and their tests |
| signoff | sign-off |

`.ci/run` installs make, g++ and the Python packages, checks that the rest is there, and runs
`make check`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit for each leaf block, and `metsdd_channel.spice`, the top level (wiring only) |
| `rtl/` | `metsdd_seq.sv`, the sequencer, and its d_cosim wrapper |
| `benches/` | ngspice decks of the channel, one for each bench of the sign-off configuration |
| `metsdd/` | measurement code: charge, peaks, ENC, decay fit, I0, INL, loop gain, wake-up time |
| `tests/` | pytest, with its own inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
