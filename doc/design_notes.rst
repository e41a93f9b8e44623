Design notes
============

Each note gives what was seen, its cause, the fix and the run that shows the fix. Runs named
"scratch" were private decks outside the repository. Runs named by bench and corner are
``signoff sim`` runs of 2026-12-20 on the schematic.

OTA and resonators
------------------

Folded cascode gain of 43 dB
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first folded cascode, with plain NMOS cascodes, gave 43 dB of DC gain at tt and 0 V
output (scratch ``ota/dcop.py``, tt). The lv NMOS keeps a gm/gds of only 15 to 20 at the
0.2 to 0.35 V it gets in the fold (scratch ``char/intr.py``), so the NMOS side of the output
resistance stayed near 57 kohm, whatever the length. We regulated both NMOS cascodes with a
one-transistor booster each (XMAP, XMAN). The same script then gave 63 dB at tt, and the
ota bench gives 61.8 dB at tt, 60.3 dB at ss_cold, 55.3 dB at ss_hot and 62.0 dB at ff_hot,
the lowest of the four points at +/-0.3 V.

Output common mode 40 mV high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB capacitors refreshed to the gate voltage of the fixed sinks, the output
common mode sat at 0.637 V (scratch ``ota/dcop.py``, tt). The sinks run at 0.16 V while their
diode runs at 0.37 V, and the PMOS currents came out 18 % high, so the controlled sinks
needed 40 mV more than the diode. The refresh voltage now comes from a one-sixth copy of one
half of the OTA (cmref), and a diode-connected NMOS (XMBS) drops the drain of the mirror that
feeds the PMOS diode to the diode's level. The output common mode is now 0.594 to 0.603 V at
tt, ss_cold and ff_hot (same script with the final cell).

Gain of 53 dB at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot (1.08 V, 85 C) the gain at +0.3 V fell to 52.8 dB (scratch ``ota/dcop.py``) because
the top PMOS cascode left saturation: the two top devices share 0.33 V there and each needed
0.16 V. We lowered the current density of both top devices (PMOS fingers at 6.7 uA instead of
10 uA) and moved the cascode bias with a wider XMBPC. The same script gives 56.5 dB at ss_hot
and 55.0 dB at ff with 1.08 V, and at least 60 dB at the three corners of the brief.

Transmission gates at the first resonator's input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transmission gate sized for Ron x CS1 of 50 ps (160 um a device at L = 0.3 um) held a
-6 dBFS tone with its third-order product at -47.7 dBc (scratch ``tgsamp/run_tg160.sp``
through ``benches/sampling.py``, ss_cold). Both devices sit within 60 mV of their threshold
near 0.6 V at ss_cold (threshold bench, ss_cold: 422 mV for the NMOS and 553 mV for the PMOS
with the source at 0.6 V), so the on-resistance changes by a factor of eight over the swing.
The eight input switches of the first resonator are bootstrapped. The sampling bench gives
-97.3 dBc at tt, -99.0 dBc at ss_cold, -95.4 dBc at ss_hot and -89.2 dBc at ff_hot.

Loop gain of -79 dB in the ota bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first AC run of the ota bench showed a loop gain far below 0 dB at every frequency. The
reset source was high at time zero, so the reset switches held both the virtual grounds and
the outputs. The bench now holds reset low in the AC state. The ota bench at tt then gives a
crossover of 96 MHz for the first resonator.

Operating point of the AC state off by 140 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sources that set the DC level of the cut nodes went through 1 Gohm, and the gate leakage
of the input pair won: the outputs sat at 0.74 V. At 10 Mohm they sit at 0.603 V (scratch
``otab/dbg2.sp``, tt), and the resistors still act only below 100 kHz.

Operating point search of 22 s
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each operating point of the two resonators took 3400 iterations and 22 s, because the
floating capacitor nodes left the matrix nearly singular. With ``.options rshunt=1e10`` it
takes 45 iterations (scratch ``res/tran.py``, tt). Ten gigaohm leaks 30 to 60 pA, far less
than the off switches at 85 C.

Noisy gain from a slow ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gain measurement ramped the outputs at 2 V/us and read the slope between 0.27 V and
0.33 V. The two sides of the first OTA read 878 and 2232 (ota bench, tt), because the tracking
error of the ramp (5.6 mV at the inputs) changed along the ramp by more than the static error.
The bench now servoes each output to held levels (+0.25, +0.35, 0, -0.25, -0.35 V) and reads
the inputs after 60 ns at each. The four values at tt are 1230, 1235, 1243 and 1253.

Recursion residual of 2 % at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check of y[n] = -y[n-2] - (CS/CF) x[n-2] first left 2.4 % of the input term at ss_cold
(scratch ``res/tran.py``). The output was read at the E fall, where the opening switches kick
it. Read 1.3 ns before the E fall, the residual is at most 0.06 mV on a 33 mV input term at
ss_cold and tt, and 0.24 mV on 42 mV at ff_hot (same script).


Bias and sequencer
------------------

Bias off current of 192 nA
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut drew 192 nA from the supply with enable low at ff_hot (scratch
operating point ``off.sp``, 2026-12-20), against a few nA wanted. XM2
(16 um / 2 um) was off across the supply and leaked 159 nA, the start-up
device XMs3 (1 um / 1 um) 12 nA and the enable inverter's NMOS 7 nA. Long lv
NMOS leak more than short ones in this kit, because their threshold falls
with length (8 nA/um at L = 2 um against 1.9 nA/um at 0.13 um, ff_hot,
Vgs = 0, scratch ``leak.sp``). Gate tunnelling adds about 4 nA/um2 on an NMOS
with its gate high at ff_hot (scratch ``gate.sp``).

We put XMreturn, a short NMOS switch gated by enable, under the resistor and
returned XMs3 through the resistor, so in power-down neither XM2 nor XMs3 is
across the supply. Every NMOS that is off across the supply or has its gate
high in power-down is now short and narrow, and the PMOS mirrors went from
W/L = 8 to 4 to halve their leakage. The bias bench at ff_hot gives
off_na = 4.55 (bias, ff_hot, 2026-12-20).

Start-up measured as negative
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias bench printed start times of -1.03 us and -1.15 us (bias, tt,
2026-12-20) and left a file named ``0.1`` in the run folder. In an ngspice
``let``, ``>`` redirects output, so the comparison was never made. We use
``gt`` and ``le`` instead, and the next run gave start_us = 0.052
(bias, tt, 2026-12-20).

Valid high for one cycle from a power-up state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first RTL gated only bias_enable with the synchronizer's first stage.
From the unvisited power-up state released = 0, SETTLE, count = 1, the next
step was 0101, so valid was high for one cycle on the way back to OFF
(scratch Icarus testbench ``tb_states.sv`` over all 512 states). Every flop is
now loaded with zero while released is low. From OFF only bias_enable then
depends on released, so the synchronizer still has one destination. The same
testbench shows every unvisited state passing through OFF with a zero count
and then taking exactly 24 edges to valid.

Synthesis check failing on the outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``check -assert`` reported the four outputs as undriven, because the kit cells
were unknown boxes with no pin directions. The script now reads the Liberty
with ``read_liberty -lib`` first. Mapping also left one inverter on
power_down for each flop (nine in all), and ``opt -purge`` after
``dfflibmap`` merges them into one.

Slow cosim bench
~~~~~~~~~~~~~~~~

With a 0.1 ns time step the d_cosim bench took 24 s of CPU at tt and the
standard-cell view 340 s, almost all of it in PSP model evaluation of the
kit cells. A 1 ns step moves wake_cycles by less than 0.0001 and brings the
d_cosim bench to 13 s of signoff CPU (sequencer_cosim, tt, 2026-12-20) and the
standard-cell view to 114 s (scratch ``cells_tt.sp``, 2026-12-20).


Phases, comparator and DAC
--------------------------

Run latch fought itself in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phases bench at tt drew 23.7 uA from the first phase generator in power-down. Its run latch
took ``run_bar = NOR(run_store, asleep)``, so power-down forced run high while enable was low,
and the two fought through the hold gates. ``run_bar = NAND(run_store, awake)`` forces run low,
and the next run at tt read 0.017 uA (scratch).

Differential receiver gave 200 to 340 ps of skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A CLOCK receiver with an NMOS pair against a fixed reference first held the wrong side, because
the winning side of a cross-coupled load carries no current. With diode loads added it switched,
but the set A to set B skew at the edge pulse was 213 to 340 ps at tt (scratch). One gate moved
and the other did not, so rising and falling edges saw opposite common-mode steps. We replaced
it with a self-biased inverter whose input rests at the trip point of a matched replica through
an AC coupling capacitor, a second equal inverter, and a splitter whose two crossings are pulled
together by a weak cross-coupled pair.

Replica fought its own park device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The diode-connected replica, parked at ground in power-down, drew 79 uA at tt (scratch). A
transmission gate between the replica and the bias resistor now opens in power-down and only
the resistor end is parked. A header in the receiver cured the current too but moved the skew
to 11 ps, so it was not kept.

Latches metastable in power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the phases stopped nothing moves in the comparator and the DAC, so their latches kept the
metastable operating point they were solved at. The first comparator read 44.8 uA and the
first DAC 39.3 uA at tt, and in the macro the power bench read 35.0 and 36.1 uA (power, tt,
2026-12-21, cells since replaced). The strobe is now a pulse of about 2.5 ns from each E fall,
a slow copy of it (about 5 ns) rises only when the phases stop and clears bit through a third
NOR input, and the DAC's bit latches are pass gates that follow bit while their set is not
charging. The comparator bench then read 0.041 uA for the comparator and 0.033 uA for the DAC
at ff_hot (scratch ``cmp4b``).

Bit checks compared nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator bench first printed dac_bit_errors = 0 while signoff voided the run on warnings
that vector ``!`` does not exist. The ngspice control language has no ``!=``, and ``>`` inside
``let`` redirects output to a file. The tests use ``<>`` and ``gt``, each checked on a short
control script with a known answer, and the decision is read 6.5 ns after the CLOCK edge,
because at ss_hot bit crosses half the supply about 3.4 ns after it.

Comparator repeated its previous decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lean comparator first read resolve_ns = 187.7 at tt (scratch). The SR latch sat straight on
the StrongARM outputs, and its gate load, which depends on the latch state, outweighed 1 mV. An
inverter on each output ahead of a NOR latch gave 0.90 ns at tt (scratch).

Comparator missed 1 mV at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the original 2 um tail and input pair, resolve_ns was 71.4 at ss_cold (scratch), because
evaluation ends on the next E rise, 1.1 to 1.4 ns after the E fall. The tail and pair are now
4 um with equal latch halves, and the comparator bench reads 1.81 ns at ss_cold and 0.92 ns at
tt (comparator, 2026-12-21).

Skew moves with temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phases bench reads a set A to set B skew of 0.53 ps at tt, 4.4 ps at ss_cold, 5.1 ps at
ss_hot and 1.1 ps at ff_hot (phases, 2026-12-21), against the 3 ps budget. Single-edge runs put
15 to 25 ps of opposite sign in the receiver and in the edge gates, which cancel only near room
temperature, and wider receiver devices moved every corner the same way (scratch). Four
mismatch samples at tt read 0.01, 1.3, 3.1 and 10.7 ps (scratch, seeds 1 to 4). Not fixed yet:
the splitter and the edge gates are still near minimum size and are the next place to spend
area. The miss is on the pending list.

Phase generator of 322 transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase generator (a four-flop one-hot ring and wide drivers) had 322 transistors, the
DAC 120 and the comparator 53, and the whole-modulator run at tt took 73 min of CPU (scratch,
2026-12-20). The phase generator is now a two-flop divider with drivers sized for their real
loads and minimum inverters on the unused E complements (145 transistors), the DAC 56 and the
comparator 39. The phases bench at tt fell from 223 s to 92 s of CPU.

Whole modulator and benches
---------------------------

Operating point singular at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The modulator bench at ss_cold stopped at the operating point with every node at NaN
(modulator, ss_cold, 2026-12-21). In power-down every switch is open, and at -20 C nothing else
holds the capacitor nodes. The modulator and power benches add 10 Gohm from every node to
ground (``rshunt``), and the same operating point then solved in 8 s (scratch).

Modulator run over its 60 minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the lean cells the modulator bench still ran out of its 60 minutes at tt and ss_cold, and
took 59 min at ss_hot and ff_hot (modulator, 2026-12-21, four corners at once). The run log
says why: ngspice cuts trtol from 7 to 1 whenever the netlist holds XSPICE devices, and the
d_cosim sequencer and its bridges are such devices, so every step was limited by a truncation
error seven times tighter than the default. ``set xtrtol=7`` restores the default. A 3 us run at
tt then took 5.9 min instead of 9.1 min, with half the time points, and the first resonator's
residual against its difference equation rose from 0.020 to 0.044 mV rms on 78 mV (scratch).
The trajectories of the two runs part at the first decision after reset, as any two runs of a
delta-sigma loop with a different step do, so they were compared by that residual.

With the longer steps, the trapezoidal rule stopped the run with "timestep too small" at
1.67 us at ss_cold (modulator, ss_cold, 2026-12-21). No node was named. Two more option sets
were tried in full signoff runs of the same day. The default chgtol with steps of at most
0.5 ns stopped at 4.78 us at ss_hot, and gear with the same limits stopped at 6.46 us at ff_hot
and was no faster than trtol=1. The bench keeps the trapezoidal rule with xtrtol=7, which is the
fastest of the four, and the ss_cold stop is on the pending list. The lasting cure is a
modulator with fewer transistors and events per sample, so that a trtol=1 run fits the CI time.

Power bench stopped after the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench at tt stopped 0.35 us after power_down fell with "timestep too small" (power,
tt, 2026-12-20). The last accepted step, 140 ps long, crossed the first clock edge of the
standard-cell flops and left a flop node at -0.28 V, and no later step converged. That run also
had the metastable latches above. The bench now runs with the default charge tolerance and
reltol=1e-3.


Power-down current of 15 uA at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench reads 4.32 uA in power-down at tt and 85 C (power, tt, 2026-12-21), and an
operating point of the same deck at ff_hot reads 15.3 uA, of which each resonator draws 7 uA
(scratch). With the bias off, each OTA's diode at vbp carries only the leakage of its NMOS sink,
so the 900 um of PMOS mirrors on that gate sit at about 0.15 V of source-gate voltage, and the
120 um NMOS sinks leak at zero gate voltage. A weak park device from vbp to vdd, gated by ibias,
brought ff_hot to 11.1 uA (scratch, first attempt, not kept). The next attempt is a real enable
into the OTA that holds vbp at vdd and the sinks' gates at ground. The row is on the pending
list.

Decisions at 1 mV depended on the numerics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the whole-modulator options (trapezoidal, reltol=2e-3, chgtol=1e-13) the comparator bench
decided 7 of its 32 decisions against the input's sign at tt, and with the default charge
tolerance but reltol=2e-3 it still decided one 1 mV input wrongly at ff_hot (scratch runs cmp_h
and cmp_g, 2026-12-21). At reltol=2e-3 a node may carry 2 mV of error, twice the input, while the
StrongARM integrates, and the regeneration then fell into a few long steps. The trapezoidal rule
with reltol=1.5e-3 and the default charge tolerance decides all 32 at the four corners (scratch
cmp_k, 2026-12-21: resolve_ns of 0.89, 1.83, 1.59 and 0.61 at tt, ss_cold, ss_hot and ff_hot),
and so does reltol=1e-3 (scratch cmp_i). Gear decides at reltol=2e-3 too but took 1.2 times as
long. The options are now one file, ``benches/transient_options.sp``, that the modulator and
comparator benches both include, and the comparator bench's decision check covers the eight
1 mV decisions, which it used to skip. The whole modulator took 27.4 min of CPU at tt and at
ss_cold with reltol=2e-3 (scratch mod_d) and more than 36 min at tt with reltol=1e-3 (scratch
mod_i, stopped), so reltol=1.5e-3 is the loosest setting that decides correctly.

The first runs of these options read resolve_ns = 1e9 at ff_hot even where every decision was
right, because ``.options interp`` saved the waveforms on the 1 ns output grid and the strobe and
the bit crossing fell in one interval. interp now stays in the modulator bench, whose figures are
read well clear of every edge.
