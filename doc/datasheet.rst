Porlune datasheet
=================

Porlune is a bandpass delta-sigma modulator hard macro on IHP SG13G2. It samples a 10.7 MHz IF at
fs = 42.8 MS/s, twice the 21.4 MHz CLOCK, and delivers a one-bit stream whose noise is shaped away
from fs/4. Two double-sampled switched-capacitor resonators, each built around one fully
differential folded-cascode OTA, form a fourth-order bandpass loop with a single-bit quantizer and
DAC. A wake sequencer starts the bias, resets the resonators and raises valid.

All figures below come from the transistor-level schematic with estimated wire loads, unless a
row says otherwise. Each names the run that made it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - clock
     - input
     - 21.4 MHz, 0 to vdd, AC-coupled inside; one sample per half period
   * - power_down
     - input
     - asynchronous, active high; must be high while the supply rises
   * - inp, inn
     - input
     - differential input, common mode at vcm, 1.0 V differential peak full scale
   * - vrefp, vrefn
     - reference
     - 0.85 V and 0.35 V, decoupled on chip (9.6 pF each)
   * - vcm
     - reference
     - 0.6 V, signal and output common mode
   * - vcmi
     - reference
     - 0.30 V, OTA input common mode
   * - dout
     - output
     - bit stream, one bit a half period of clock
   * - valid
     - output
     - high once the wake sequence has finished

Operation
---------

We sample on both clock edges. Set A of each resonator works on the samples that end at rising
clock edges and set B on those that end at falling edges. dout changes a few nanoseconds after
each clock edge and is read by the user on the following edge (the bit of the half period that
just ended is stable from about 5 ns after an edge to the next edge at every corner).

The first resonator's input and DAC capacitors do not work in sets. They sit in three slots a
side, each a 0.4 pF input and a 0.8 pF DAC capacitor on one top plate, and sample n uses slot
n mod 3, so their mismatch repeats every three samples and its images fall at fin +/- fs/3, far
from the channel. A slot samples the input in one half period, floats in the next, and in the
third dumps its input charge and the DAC charge of its own decision into whichever set's
feedback capacitor is in the loop.

Because the two sets sample on opposite edges, the clock's duty cycle sets the skew between them.
A duty-cycle error of delta (as a fraction of the period) gives an in-channel image at fs/2 - fin
of about pi fin delta / fclock relative to the tone, so the user must supply the clock with its
duty cycle within 50 +/- 0.006 % (3 ps) to keep that image at -80 dBc. The receiver is
AC-coupled and switches at the clock's own mean, so the input's levels and offsets do not enter.

Wake sequence
-------------

power_down gates the clock at the receiver, stops the phases, powers the bias down and clears the
sequencer. After power_down falls:

.. list-table::
   :header-rows: 1

   * - Step
     - Clock cycles
     - Active
   * - synchronizer
     - 2
     -
   * - bias start
     - 16
     - bias_enable
   * - reset
     - 4
     - bias_enable, clock_enable, resonator_reset
   * - settle
     - 2
     - bias_enable, clock_enable
   * - run
     - until power_down
     - bias_enable, clock_enable, valid

power_down must be held high while the supply ramps, and until the supply is within its range.
The sequencer's flops power up in any state. Every state that the sequence never visits leads
back to its start, but a flop set that powers up in the run step stays there, with valid high,
no resonator reset and a bias that has had no time to start.

Characteristics
---------------

The figures come from the schematic, at the corners of the specification: tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and ff_hot (1.32 V, 85 C). They come from the
sign-off run of 2026-12-21 on a clean clone of commit 20567c2.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Min
     - Typ (tt)
     - Max
     - Unit
   * - Sample rate
     - CLOCK 21.4 MHz
     -
     - 42.8
     -
     - MS/s
   * - Tone amplitude error
     - -6 dBFS, one bin above fs/4, 512 samples
     -
     - 0.025
     - 0.025
     - dB
   * - Wake time
     - power_down release to valid
     -
     - 1.07
     - 1.07
     - us
   * - Supply power
     - converting, tt
     -
     - 2.13
     -
     - mW
   * - Power-down current
     - CLOCK running, 85 C
     -
     - 0.82
     - 3.34 (ff_hot)
     - uA
   * - Bias start-up
     - from enable or supply ramp
     -
     - 0.052
     - 0.078
     - us
   * - OTA DC gain
     - in its resonator, +/-0.3 V out
     - 59.5
     - 63.7
     -
     - dB
   * - OTA settling
     - 0.2 % of a 0.4 V step, DAC plates from the DAC
     -
     - 10.3
     - 12.4
     - ns
   * - OTA input offset
     - one sigma, 30 samples
     -
     - 2.4
     -
     - mV
   * - Comparator resolve time
     - 1 mV input
     -
     - 0.92
     - 1.98
     - ns
   * - Set A to set B skew
     - phases_skew bench, no mismatch
     -
     - 1.0
     - 6.8
     - ps
   * - fs/4 line
     - zero input, against -6 dBFS, 30 samples
     -
     -
     - -68.5
     - dBc

The set A to set B skew exceeds its 3 ps budget at ss_cold and ss_hot and over mismatch, and the
fs/4 line misses its -76 dBc budget at 16 of 30 samples. Both are open design items.
