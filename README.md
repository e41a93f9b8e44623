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

Every figure below comes from the transistor-level schematic with estimated wire loads. The OTA,
bias and power figures come from the signoff run of 2026-12-21 on a clean clone (`make check`),
whose whole-modulator runs were stopped early because they ran with an option set since
dropped. The whole-modulator figures come from `make bench BENCH=modulator` runs of 2026-12-21,
as the notes below the table say. No figure comes from a model yet, and nothing is drawn yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| tone_error_db, -6 dBFS tone one bin above fs/4 | at most 1.0 dB | 0.012 | stops (1) | 0.018 | 0.014 | ss_cold listed |
| tone_error_typical_db | at most 1.0 dB at tt | 0.012 | | | | met |
| wake_us, power_down release to valid | at most 1.5 us | 1.12 | stops (1) | 1.12 | 1.12 | ss_cold listed |
| wake_tone_step_db, first 128 samples against the last | at most 1.0 dB | 0.072 | stops (1) | 0.036 | 0.051 | ss_cold listed |
| ota_gain_db at +/-0.3 V | at least 50 dB | 61.8 | 62.1 | 55.3 | 61.1 | met |
| ota_gain_mismatch_db, 20 samples at tt | at least 50 dB | lowest 61.2 | | | | met |
| ota_settling_ns to 0.2 % of 0.4 V | at most 20 ns | 7.7 | 10.4 | 9.3 | 5.8 | met |
| ota_pm_differential_deg | at least 60 deg | 79.1 | 74.2 | 76.6 | 78.9 | met |
| ota_pm_common_deg | at least 60 deg | 91.5 | 93.3 | 92.8 | 91.6 | met |
| input_offset_mv, 30 samples at tt | reported | 1.6 (2) | | | | stretch |
| bias_start_us, later of enable and supply ramp | at most 1.0 us | 0.052 | 0.054 | 0.078 | 0.054 | met |
| power_down_ua at 85 C, clock running | at most 5 uA | 4.32 | | 1.08 | 15.3 | missed at ff_hot, listed |
| power_mw while converting | at most 8.5 mW at tt | 2.00 | | | | met |
| model_sndr_db, model_agreement_db, image_dbc | | | | | | model not built, listed |
| sequencer and flow rows | | | | | | not built, listed |

1. The transient stops at 1.67 us with "timestep too small" under the bench's present options
   (trapezoidal rule, xtrtol=7), so nothing is measured at ss_cold.
2. The standard deviation of the 30 printed offsets, 2026-12-21 signoff run.

DR6 of the design review asks for the CPU time of the whole-modulator run. With the present
options it is 31 min at tt, and the run at ss_cold stops after 2.9 min; at trtol=1 it is
52 min at ss_hot and ff_hot and over 52 min at tt and ss_cold, where it ran into the 60 min
bench limit (`make bench BENCH=modulator`, 2026-12-21, runs sharing the machine). Everything that
is missed or not built is listed with its reason in `signoff/pending`, which CI prints.

## Tools

The project needs these tools on the machine, and `.ci/run` checks for each of them:

- `signoff`, the sign-off command. `signoff run signoff/porlune.toml` is the sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus Verilog, Yosys with `read_slang`, Python 3 with NumPy.
- The IHP SG13G2 PDK under `$PDK_ROOT` (`ihp-sg13g2`, with its compiled PSP models and `sg13g2_stdcell`).

## Getting started

```
make modulator     # whole modulator at tt: tone, wake and DAC-bit figures (about 35 min of CPU)
make check         # unit tests, then the whole sign-off; this is what CI runs
```

One bench at one corner runs with `make bench BENCH=ota CORNER=ss_cold`. Each run leaves its deck, log and figures under `build/signoff/`. `make check` runs every bench at every corner in parallel and takes about 55 minutes on 8 cores, most of it in the whole-modulator and power runs.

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
