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

The first cut read a set A to set B skew of 0.53 ps at tt, 4.4 ps at ss_cold, 5.1 ps at ss_hot
and 1.1 ps at ff_hot (phases, 2026-12-21), against the 3 ps budget, and four mismatch samples at
tt read 0.01, 1.3, 3.1 and 10.7 ps. With the slot counter and a 2 um device on fall_n that
matches the load that the run latch puts on rise_n, the short skew bench reads 1.04, 3.79, 6.81
and 0.44 ps, and over 30 samples at tt sigma is 8.0 ps and the worst 21.7 ps (scratch
phases_skew runs, 2026-12-21). An edge-path bench split the skew into two large terms of
opposite sign: the receiver gives +19, +39, +22 and +10 ps at tt, ss_cold, ss_hot and ff_hot and
the splitter, NAND gates and tick give -20, -42, -33 and -10 ps, so they cancel only at some
corners. The receiver decides in large signal, with its input 0.3 V past the switching point
when receive_n crosses mid-rail, so its asymmetry follows the P/N ratio and the temperature.
For every one of 30 samples within 3 ps, total sigma must be about 1.2 ps, which leaves about
0.8 mV of offset between receiver and replica, since an edge at the coupling node moves 2 mV/ps.

Tried and not kept: a differential NMOS pair receiver (42 to 281 ps of asymmetry, because its
tail node follows the clock up fast and down only at tail current over tail capacitance), the
receiving inverter as a copy of the receiver (-127 to -187 ps), wider receiver devices (the whole
curve moves about -30 ps per 3 um) and a mirror-converter splitter (-18 to -112 ps). A pair of
identical diode-loaded stages cancelled within 2 ps at every corner but left 30 ps in the rest of
the path. The next attempt is a differential current-mode edge path behind that stage pair. The
miss is on the pending list.

Phase generator of 322 transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase generator (a four-flop one-hot ring and wide drivers) had 322 transistors, the
DAC 120 and the comparator 53, and the whole-modulator run at tt took 73 min of CPU (scratch,
2026-12-20). The phase generator became a two-flop divider with drivers sized for their real
loads (145 transistors), the DAC 56 and the comparator 39. The slot counter, static latches and
driven stack nodes brought the phase generator back to 228, and the slot DAC to 182.

Floating stack nodes in the phase generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut, run at ss_cold with every node saved, had stack nodes 0.16 to 0.27 V above vdd
and 0.19 V below ground, and the coupling node 0.47 V below ground in power-down. Dynamic
latches, isolated series stacks and the parked end of the coupling resistor caused them. Static
latches, a pull-down on each line-driver stack node, a clamp that passes both levels on the
coupling node and a run switch above both branches of tick brought the phases bench's
rail_excursion_mv to 104 to 115 mV (phases, 2026-12-21). What is left sits in the timed path:
late_low, which a 32 um rail PMOS kicks through its channel, and receive_n. Shrinking late_low
traded against the non-overlap at ff_hot (0.46 to 0.50 ns) and the first whole P1 at ss_hot, so
it is back at its first sizes and the row is on the pending list. Along the way, a keeper beat
a 0.5 um set stack so that no P1 ever rose, run held only by a keeper rose 55 mV above vdd, and
count nodes went 0.49 V below ground when the P-line PMOS took a swinging rail as its source;
each was mended as the block now stands.

Slot enables and the first P1 at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enables settle about 22 ns before the phase that they gate and hold 1.2 to 2.4 ns after it
at every corner (phases, 2026-12-21). The first P1 after the release is 21.52 ns long at ss_hot,
against 21.36 ns for a whole phase, because it starts 3.5 ns after the clock edge while run is
set. An enable raised from a source 1 ns after a rising edge passes the stop gate before
late_low closes it, and run then starts one edge early. The kit flop on clock_gated changes
enable late enough, so benches that drive enable from a source raise it in the low half.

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
1.67 us at ss_cold (modulator, ss_cold, 2026-12-21). The charge tolerance of 1e-13 that went with
it was the cause: with the default charge tolerance the same modulator ran to the end at tt and
at ss_cold in 27.4 min of CPU each (scratch mod_d, reltol=2e-3). Those numerics still decide a
1 mV input wrongly at ff_hot (see below), so the bench now runs at reltol=1.5e-3. The three-slot
modulator, with about 250 more transistors than the first cut, took 49 min of CPU at tt with
them (scratch mod_int15, 2026-12-21), above the 35 min budget. A 2.5 us run of it shows where the
time goes: 9147 time points, 17 % of them rejected, 4.3 Newton iterations a point, and 85 % of
the CPU in loading the devices. A looser vntol left the iterations where they were and gear at
reltol=2e-3 took 1.3 times as many. The miss is on the pending list.

Three more attempts on the same 2.5 us run at tt (scratch mod_p, 2026-12-21) found no numerics
that the comparator bench accepts. An xtrtol of 14 took 6676 time points instead of 9480 and 19 %
less CPU, and 20 took 5940 points, but the Newton iterations stayed near 32000 either way. The
comparator bench with the same truncation tolerance then decided one to six of its inputs wrongly
at every corner (scratch cmp_t, 2026-12-21), because the StrongARM's regeneration again fell into
long steps. An abstol of 0.1 nA or 1 nA left the iterations where they were, and a largest step
of 3 ns instead of 1 ns saved 7 % of them. Within a sample the time points crowd into the 6 ns
around each phase change (about 75 of 94), where the comparator, the DAC latches, the slot
switches and the phase edges all move (scratch mod_p6, 2026-12-21). What remains is fewer devices
and fewer separate edges a sample.

The ota bench's transient holds about 1500 time points spread over its whole 350 ns, and the
trapezoidal rule cut its CPU by 5 % and a 5 ns largest step by nothing (scratch ota_t and ota_r2,
2026-12-21).

Power bench stopped after the release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench at tt stopped 0.35 us after power_down fell with "timestep too small" (power,
tt, 2026-12-20). The last accepted step, 140 ps long, crossed the first clock edge of the
standard-cell flops and left a flop node at -0.28 V, and no later step converged. That run also
had the metastable latches above. The bench now runs with the default charge tolerance and
reltol=1e-3.


Power-down current of 15 uA at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench read 4.32 uA in power-down at tt and 85 C (power, tt, 2026-12-21), and 15.3 uA
at ff_hot, of which each resonator drew 7 uA (scratch). With the bias off, each OTA's diode at
vbp carried only the leakage of its NMOS sink, so the 900 um of PMOS mirrors on that gate sat
at about 0.15 V of source-gate voltage, and the 120 um NMOS sinks leaked at zero gate voltage.
A weak park device from vbp to vdd, gated by ibias, brought ff_hot to 11.1 uA (scratch, first
attempt, not kept). The OTA now has an enable, driven by bias_enable, that holds its PMOS gates
at vdd and its sink, CMFB and booster gates at ground in power-down. That gave 2.57 uA at ff_hot
on a power-down deck (scratch, second attempt), and 3.09 uA with the three-slot blocks, of which
R1 draws 1.23 uA, R2 0.68 uA, the phase generator 0.55 uA and the sequencer 0.35 uA (scratch
pow_ff, 2026-12-21).

Top cascodes in triode at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot and +0.35 V the OTA's top cascode sat 29 mV into triode and the gain read 55.3 dB. The
top cascodes are now 480 um wide with a lower cascode bias (6.5 um diode), and the ota bench
prints the smallest Vds - Vdsat of the top cascodes and sources at +/-0.3 V: 27.6, 14.9, 19.8 and
43.2 mV at tt, ss_cold, ss_hot and ff_hot, with 59.4 dB at ss_hot (scratch ota runs,
2026-12-21). At 85 C each device needs 0.13 to 0.15 V to saturate and only about 0.31 V is left
at 1.08 V and +0.3 V, so a margin of 50 mV is not reachable with this stack. Widening the CM
reference's sink to 16 um raised the output common mode to 0.653 V and took the gain at ss_hot
to 52.9 dB. At 8 um it cancels the 18 mV that the CMFB switches' charge adds.

Ota bench through the DAC
~~~~~~~~~~~~~~~~~~~~~~~~~

With the DAC plates from porlune_dac, a 5 ns servo staircase rang (gains of 1179 and 1502), fast
charge steps made OTA1 slew at ss_cold (46.4 dB), and an unbounded state servo drove the virtual
grounds to 4.4 V (22.9 dB, 24.7 ns). The bench now sets its states from a natural input and bit
sequence that a current-limited servo only trims, and steps the gain levels at 15 mV/ns. Reset
leaves about 22 mV in set A at ss_cold, because the set's only reset phase absorbs a DAC transfer
and the reset switch with CF1 has a 20 ns time constant, so the macro's reset can leave up to
about 20 mV too. Loose transient tolerances read the settling 0.7 ns short, so the settling
window runs on a 0.5 ns breakpoint grid. Settling at ss_cold reads 14.6 ns through the DAC,
against 10.4 ns from ideal plates (scratch ota_ss_cold, 2026-12-21).

Holding the even line low for the AC states also turns off R1's slot drivers in the three-slot
resonator, so the transferring slot fell off the virtual ground. A copy of one slot's switch and
its 1.2 pF stands on each virtual ground in the AC states only.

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

First resonator on three slots
------------------------------

Resonator pole grew with the shared virtual-ground switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one virtual-ground switch a set and side and the steering behind it, the feedthrough bench
read -46.7 dBc at tt with no mismatch, and the resonator's pole grew by 0.55 % a sample. The
output switches opened together with the steering, so their charge moved the floating CF while
the steering still tied it to the hub, and the hub kept a share of the state that the crossing
does not negate. The output switches now open on late copies of P, two gates after the steering,
and the same bench reads -94.5 dBc (scratch ft3, 2026-12-21).

The fs/4 line over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst of the first three mismatch samples read -62.3 dBc with per-plate feedback switches,
-67.0 dBc with a shared switch and 12 um steering, -70.4 dBc with 4 um steering and a hub reset to
VCMI while the other set works, and -76.9 dBc with balanced release gates. Fourteen samples of
that last design range from -81.4 to -69.1 dBc, against -76 dBc (scratch feedthrough runs,
2026-12-21). A 2 % width step on each device in turn gives -81.5 dBc for the steering and about
-91 dBc for the shared switch, the output switches and the slot release, so it is the steering's
charge left on the hub that remains. The next arrangement must keep that charge off the hub. The
miss is on the pending list.

A three-sigma threshold step on one steering device read -74.3 dBc, while a three-sigma length
step read -89.2 dBc and slowing its gate through 3 or 8 kohm did not help (scratch feedthrough
runs, 2026-12-21). The charge that the last steering device to open leaves on the hub follows its
threshold, and in P2 and P4 that is a different device. On branch quarter the wide steering
(6/0.2 instead of 4/0.13, for less threshold spread at the same resistance) opens on P while a 1.5/0.2 copy still ties each feedback
capacitor to its hub, and the copy opens on a split line about 0.3 ns later, made by a weak
pull-up and an inverter for each P line. The output switches follow the split line. A 0.5 um copy
on the late line gained nothing, because it opened while the wide gate was still falling. With
24 more transistors, three sigmas of threshold read -90.9 dBc on the wide device and -87.4 dBc on
the copy. The nominal line rose from -90.9 to -85.1 dBc, and over 30 samples the worst is
-74.1 dBc with 29 within -76 dBc, against -68.5 dBc and 14 before (feedthrough, 30 samples at tt,
2026-12-21). The worst sample raises both sets' growth alike, which points to a cause that the
sets share and that is not found yet. At ss_cold the copy opens about 0.15 ns before the next
hub reset closes. The ota bench at ss_hot reads 13.6 ns of settling instead of 12.5 ns, because
the output switches now follow the later split line. The steering copy is on branch quarter and
not in the committed design, for the same stop of the whole modulator at tt.

Alternating DAC bits rang the resonator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An alternating bit pattern in the feedthrough bench excited the resonator's own fs/4 mode to
42 mV, and in a short record its leak cannot be told from a line. The bench now feeds an
eight-sample square wave aligned to reset, which has no fs/4 content, and fits the growth, the
mode and the period-12 lines together. A 0.02 fC fs/4 charge injected in a scratch copy (-80 dBc)
reads -79.0 dBc.

Sampling bench read the wrong plate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rewritten sampling bench first read a third-order product of -48 and then -59 dBc where it was
-110 dBc. CS1 and CD1 share a top plate, and once the input switch lets go the top plate's
parasitic moves both bottom plates, so the voltage across CS1 alone is no longer the sample. The
bench reads the top plate's charge where the sample line starts to fall.

Set skew from a gate's stack order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sampling bench at ss_cold showed an image at fs/2 - fin of -59.7 dBc, the mark of 29 ps
between the sets. The pull-up of the slots' AOI gates put the odd and even inputs at different
stack positions. The release gates now hold both stacking orders, and the image reads -86 dBc.

Bootstrap stress at 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~

The delayed pull-down of each bootstrap met the boost capacitor and the floating low plate then
followed the charge sharing down to -0.39 V, which put 1.47 V across a device at ss_cold. A series
pull-down pair, gated by the inverted sample line and its late copy, with the low plate held
until the capacitor reaches the gate, brought ss_cold to 1.16 V. At ff_hot the largest voltage is
1.378 V (1.459 V with a 2 um hold, 6 um now), against 1.32 V: 20 to 60 mV of overshoot on the
full-swing gate nodes at 1.32 V (scratch sampling runs, 2026-12-21). The gate-to-bulk voltages of
the boosted devices reach 2.2 V on the common substrate and are not counted in the figure. The
miss is on the pending list.

At ff_hot the worst device was then the low-side switch at the start of a track, 1.377 V from
drain to source at 281 ns. The gate pull-down of the PMOS switch drops the PMOS gate onto the low
plate, and the low plate sat 48 mV below ground from the IR drop across the 6 um hold while the
capacitor charged the gate. A 24 um hold with a 4/8 driver keeps the low plate within 15 mV of
ground, a 0.25 um long pull-down slows that fall, and a 4 um cascode pull-down pair lets the held
gate dip less under input steps. That read 1.364 V at ff_hot, and 1.145 V, -105.6 dBc and 36.2 ps
at ss_cold (sampling, ff_hot and ss_cold, 2026-12-21). A smaller pull-up switch (1.425 V), a long
pull-down with a 12 um hold (1.368 V) and a slow sample line (1.356 V, but the fs/4 line went from
-91.8 to -88.1 dBc, because that line also drives the next slot's switches) were tried and
dropped.

Part of what was left came from the sampling bench itself. The input jumped 0.2 V in no time
where the tone gave way to the triangle, and that step kicked a held gate 31 to 42 mV below
ground through the switch's overlap. The tone now crosses mid-rail rising as the triangle starts,
and with the resized bootstraps the bench reads 1.353 V at ff_hot and 1.141 V at ss_cold
(sampling, 2026-12-21). With the committed bootstraps it still reads 1.377 V at ff_hot (sampling,
clean-clone CI run of 20567c2, 2026-12-21). What remains
are 15 to 35 mV overshoots of the sample, hold and late lines and the PMOS gate node, each shorter
than 100 ps, and the stack of the pull-down floating briefly at the start of a track. At 1.32 V
the row leaves no room for any of them, and it stays on the pending list after these three
attempts. The resizing is on branch r1 and not in the committed design, for the same stop of
the whole modulator at tt. The bench's input timing is committed.

Netlist written by a script
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The three-slot resonator repeats one slot six times and one set four times, so its netlist is
written by ``circuits/porlune_resonator1.py``, and a unit test checks that the committed netlist
is what the script writes. Changes go into the script.

Sign-off runs of 2026-12-21
---------------------------

Power bench stopped in the wake
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the final phase generator, the power bench's converting run at tt stopped with "timestep
too small" on the reference's bond-wire node, at 1.9 us with gear at reltol=1e-3 and at 1.55 us
with the modulator bench's numerics (clean-clone sign-off of commit 893d671). Both fall in the
wake, with the kit-cell sequencer counting and the bias and OTAs starting. The trapezoidal rule
at reltol=1e-3 runs through, and the bench now uses it (power at tt on a clean clone of 8056501:
2.13 mW converting, 0.82 uA in power-down at 85 C). The hot runs stop before the release, because
the power-down row is held at 85 C and the power row at 27 C, so only the run at 27 C converts.

Whole modulator stopped at ss_hot and ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same sign-off the whole-modulator transient ran to the end at tt and ss_cold but stopped
with "timestep too small, cause unrecorded" at 10.62 us at ss_hot and 11.06 us at ff_hot, short
of the end of its record. No node is named. With the power bench's cure, reltol=1e-3, both ran to
the end in about 90 min of CPU each on a loaded machine and read tone errors of 0.007 and 0.014
dB, wake in 1.07 us, wake steps of 0.019 and 0.005 dB and no DAC bit error (scratch mod_q, ss_hot
and ff_hot, 2026-12-21). The options file now tightens reltol to 1e-3 above 50 C only, because
at tt and ss_cold that would cost about half as much CPU again, and the comparator bench takes
the same rule.

Whole modulator stopped at tt with three block changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the gate-chain DAC latch, the bootstrap resizing and the steering copy merged, the whole
modulator stopped at tt at 4.92 us with "timestep too small, cause unrecorded" and a step of
1.25e-21 s, right on a rising clock edge (modulator, tt, clean-clone CI run of 3dd588f,
2026-12-21). No device or node is named, as at ss_hot and ff_hot before. That suggests the step
control around the clock edge, where the d_cosim sequencer's input bridge sees its clock cross,
rather than a circuit node, but it is not shown yet. The three changes went back to their
branches, so that the committed netlists are those whose whole-modulator runs reached the end at
every corner. They return once the stop is understood, each with a whole-modulator run at every
corner.

Faults at the crossings
~~~~~~~~~~~~~~~~~~~~~~~

The crossings of the ranges found three faults that the locked corners miss: DAC latches that
close before a slow comparator resolves when best-case passives shorten their rppd delay, a
non-overlap of 0.47 ns at ss, 1.32 V and -20 C, and the OTA's top cascodes 7.9 mV into triode at
ff, 1.08 V and 85 C. ``doc/corners.rst`` gives the runs. A fix of the first is on a branch (see
below), and all three are on the pending list.

DAC latch followed the passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.08 V and -20 C with best-case passives, four DAC latches closed on the old bit and two
DAC steps took the wrong sign (comparator, ss_cold_bcs, 2026-12-21). The latch delay came from
rppd and cap_cmim, which best-case passives shortened to 1.71 ns, while the slow transistors kept
the comparator's bit as late as 2.83 ns. Its comment said about 1 ns, and it measured 2.3 ns at
ss_cold and 1.6 ns at tt. On branch dac a weak 0.15/0.5 inverter charges the gates of a long
inverter in each set, and the latch closes about 4.5 ns after the strobe at ss_cold and ss_cold_bcs, at least
2.2 ns after the latest bit. The delay follows supply and temperature but only weakly the
process (1.3 times from ss_cold to ff_hot against 3 times for the comparator), so the margin at
the slow corners carries it. The comparator bench reads no error at the four corners and the
four crossings, the ota bench's settling moves by 0.01 ns, and the DAC draws about 6 uA more
while running from the long inverter's gate charge (comparator and ota, eight and four runs,
2026-12-21). A first restoring inverter of 4/1 and 8/1 drew 13 uA more from its crowbar current.

The ota bench's operating point, which allows source stepping only, failed at ss_cold with the
same chain placed at the top of each timing block ("trouble with node xbias.disable"), and
passed with the chain placed after the transfer devices. Unchanged circuits with an unused copy
of the chain failed the same way, so it is the solver's order and not a floating node. The
operating point of that bench is on a knife edge, and the pending list keeps it. The gate-chain
latch is on branch dac and not in the committed design, because the whole modulator with it and
the two first-resonator changes below stopped at tt.
