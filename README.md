# Porlune

Porlune is a hard-macro bandpass delta-sigma modulator on IHP SG13G2 for a narrowband radio receiver. It digitizes a 10.7 MHz IF directly at 42.8 MS/s, with the noise-transfer notch at fs/4, and is meant to hold 70 dB SNDR in a 200 kHz channel at -6 dBFS. Full scale is 1.0 V differential peak. The loop is a second-order lowpass prototype mapped by z^-1 -> -z^-2 into two resonators, and each resonator is a double-sampled switched-capacitor circuit: two capacitor sets swap roles every half clock period, so one OTA serves both halves of a 21.4 MHz bench clock.

The first resonator's input and DAC capacitors rotate over three slots, sample n in slot n mod 3, so their mismatch puts no image in the channel. Every analog block is a SPICE subcircuit on the kit's sg13_lv devices, cap_cmim and rppd, written by hand except the first resonator, whose netlist `circuits/porlune_resonator1.py` writes. The power-down and wake sequencer is synthesizable SystemVerilog, run with the transistors through ngspice's d_cosim.

## Block diagram

```
             +-------------+     +-------------+     +------------+
 inp, inn -->| resonator 1 |-r1->| resonator 2 |-r2->| comparator |--bit--+--> dout
             | OTA1, A / B |     | OTA2, A / B |     | StrongARM  |       |
             | three slots |     |             |     +------------+       |
             +-------------+     +-------------+                          v
                ^      ^            ^      ^                          +-------+
                |      +- dac0p..dac2n (slots) -----------------------|  DAC  |<-- vrefp, vrefn, vcm
                |                   |      +- dacap..dacbn (sets) ----|       |
             ibias1              ibias2                               +-------+
                +----- bias <------+
                         ^ bias_enable
 power_down ----> sequencer ----> clock_enable, resonator_reset, valid --> valid
                         ^ clock_gated
 clock ---------> phases: receiver, gate, divide by 2, P1..P4, E1..E4, slot enables --> every switch
```

## Results

Every figure below comes from the transistor-level schematic with estimated wire loads, from the
sign-off run of 2026-12-21 on a clean clone of commit 20567c2 (`bash .ci/run`). No figure comes
from a model yet, and nothing is drawn yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| tone_error_db, -6 dBFS tone one bin above fs/4 | at most 1.0 dB | 0.025 | 0.004 | 0.007 (1) | 0.014 (1) | met |
| tone_error_typical_db | at most 1.0 dB at tt | 0.025 | | | | met |
| wake_us, power_down release to valid | at most 1.5 us | 1.07 | 1.07 | 1.07 (1) | 1.07 (1) | met |
| wake_tone_step_db | at most 1.0 dB | 0.065 | 0.081 | 0.019 (1) | 0.005 (1) | met |
| ota_gain_db at +/-0.3 V | at least 50 dB | 63.7 | 64.7 | 59.5 | 62.5 | met |
| ota_gain_mismatch_db, 20 samples at tt | at least 50 dB | lowest 62.9 | | | | met |
| ota_settling_ns to 0.2 % of 0.4 V, through the DAC | at most 20 ns | 10.3 | 11.7 | 12.4 | 7.7 | met |
| ota_pm_differential_deg | at least 60 deg | 75.4 | 70.9 | 71.8 | 74.7 | met |
| ota_pm_common_deg | at least 60 deg | 94.8 | 96.0 | 95.3 | 95.2 | met |
| input_offset_mv, 30 samples at tt | reported | 2.4 (sigma) | | | | stretch |
| bias_start_us | at most 1.0 us | 0.052 | 0.054 | 0.078 | 0.054 | met |
| power_down_ua at 85 C, clock running | at most 5 uA | 0.82 | | 0.25 | 3.34 | met |
| power_mw while converting | at most 8.5 mW at tt | 2.13 | | | | met |
| model_sndr_db, model_agreement_db, image_dbc | | | | | | model not built, listed |
| sequencer and flow rows | | | | | | not built, listed |

The project's own rows, from the same run:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| comparator decision_errors (32, eight at 1 mV) | 0 | 0 | 0 | 0 | 0 | met |
| comparator dac_bit_errors, dac_sign_errors | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| modulator dac_bit_errors (sets and slots) | 0 | 0 | 0 | 0 (1) | 0 (1) | met |
| phases nonoverlap_ns, true and complement | at least 0.5 ns | 0.60 | 0.67 | 1.00 | 0.61 | met |
| phases enable_margin_ns, enable_hold_ns | 10, 0.5 ns | 22.4, 1.49 | 21.8, 2.07 | 22.1, 2.40 | 22.8, 1.25 | met |
| phases slot_errors, first_phase_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | met |
| phases rail_excursion_mv | at most 50 mV | 115 | 104 | 106 | 107 | listed |
| phases_skew skew_ps | at most 3 ps | 1.04 | 3.79 | 6.81 | 0.44 | listed |
| phases_skew skew_ps, 30 samples at tt | at most 3 ps | worst 21.7 | | | | listed |
| feedthrough quarter_line_dbc, 30 samples at tt | at most -76 dBc | worst -68.5 | | | | listed |
| sampling third_order_dbc, ron_cs1_ps | -80 dBc, 50 ps at ss_cold | | -120.3, 34.5 | | | met |
| sampling bootstrap_max_v | at most 1.32 V | 1.263 | 1.156 | 1.137 | 1.377 | listed |
| ota cascode_margin_mv at +/-0.3 V | at least 0 | 27.6 | 15.0 | 23.2 | 43.2 | met |
| sequencer_cosim outputs_left_high | 0 | 0 | 0 | 0 | 0 | met |

1. Above 50 C the whole-modulator and comparator benches run at reltol=1e-3 instead of 1.5e-3,
   because the whole modulator stopped with "timestep too small" at 10.62 us (ss_hot) and
   11.06 us (ff_hot) with the looser setting.

The crossings of the ranges (fast and hot at 1.08 V, slow and cold at 1.32 V, and each process
corner with the other end's passives) are in `doc/corners.rst`. Everything that is missed or not
built is listed with its reason in `signoff/pending`, which CI prints.

## CPU time

CI prints the CPU time of the unit tests and the sign-off. The run above took 442 min (78 min on
8 cores), against the 200 min that would fit a two-core machine, and it is on the pending list.
The long benches took, in CPU time a run on 8 cores, in that run:

| Bench | Runs | CPU a run |
|---|---|---|
| modulator | 4 corners | 57 min at tt, 59 min at ss_cold, 78 min at ss_hot and 70 min at ff_hot |
| power | tt converting, three corners in power-down | 17 min converting |
| sampling | 4 corners | about 5.5 to 6 min |
| feedthrough | 30 samples at tt | about 1.5 min |
| ota | 4 corners and 30 samples | about 1.3 min |
| phases, phases_skew | 4 corners, and 30 samples of the skew | 0.8 min, 0.35 min |

## Tools

The project needs these tools on the machine, and `.ci/run` checks for each of them:

- `signoff`, the sign-off command. `signoff run signoff/porlune.toml` is the sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, Yosys with `read_slang`, Python 3 with NumPy.
- The IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`, with its compiled PSP models and `sg13g2_stdcell`).

## Getting started

```
make modulator     # whole modulator at tt: tone, wake and DAC-bit figures (about 57 min of CPU)
make check         # unit tests, then the whole sign-off; this is what CI runs
```

One bench at one corner runs with `make bench BENCH=ota CORNER=ss_cold`. Each run leaves its deck, log and figures under `build/signoff/`. `make check` runs every bench at every corner in parallel and took 78 minutes on 8 cores, most of it in the whole-modulator runs. `make crossings` runs the shortest bench of each block at the crossings of the ranges, once and outside CI.

## Repository

| Folder | Holds |
|---|---|
| circuits/ | one subcircuit a file, and the top cell porlune_modulator |
| rtl/ | the sequencer and its d_cosim view |
| flow/ | the synthesis of the sequencer onto kit standard cells for the power bench |
| benches/ | ngspice decks and the measurement code that reads their output |
| model/ | the difference-equation loop that the measurement and capacitor-schedule tests use |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, the loop model and the generated netlist |
| mk/ | make fragments and the configuration of the crossings of the ranges |
| doc/ | datasheet, design review, design notes |
