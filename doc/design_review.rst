Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by reading and arithmetic, with
difference-equation runs of the loop and no circuit simulation. A second reading of the plan against
the specification added cases R1 to R4. After the first cut landed, its netlists were read and its
short benches run, and that second round added DR9 to DR17, of which DR9 and DR10 are R1 and R3 with
the fix that was built. Each fault below names the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 16 8

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - The comparator was strobed before the phase's switches opened and its SR latch drove the DAC
       directly, so the bit of sample n reached the capacitors of sample n+1. A -6 dBFS tone then reads
       5.2 dB low and R1 clips.
     - high
     - porlune_dac keeps one bit latch a set, which follows the comparator while that set is not
       charging and holds through its charging phase. The comparator is strobed on the early fall
       while R2 is still in closed loop.
     - modulator bench (dac_bit_errors, tone_error_db), comparator bench (dac_bit_errors)
     - fixed
   * - DR2
     - In power-down the sequencer was only held in reset while CLOCK ran. Each flop's clock pin costs
       0.4 to 0.6 uA at 21.4 MHz and 85 C, so the flops alone break the 5 uA row.
     - high
     - power_down gates CLOCK at the receiver before any fan-out. Off devices across the supply are held
       to about 300 um of width.
     - power bench at tt, ss_hot and ff_hot at 85 C, printing each block's current
     - open: 0.53 uA at tt, 4.32 uA at tt and 85 C, 15.3 uA at ff_hot and 85 C, listed
   * - DR3
     - Set A samples on one CLOCK edge and set B on the other. A skew of 10 ps puts an image at
       fs/2 - fin at -69.5 dBc inside the channel, and a receiver threshold that moves over the corners
       gives 7 to 12 ps.
     - medium
     - AC-coupled, self-biased CLOCK receiver and one edge path that the divider steers to E1 to E4.
       Skew budget 3 ps at every corner.
     - phases bench (skew_ps), modulator bench (image_dbc); the model and image benches are not built
     - open: 0.5 to 5.1 ps over the corners, listed
   * - DR4
     - The plan took 0.20 V for the threshold of a long NMOS, where the kit gives 0.34 V at 0.3 um. Input
       switches sized only for Ron CS1 of 50 ps make a third-order product near -67 dBc, and a 0.13 um
       input pair at 0.35 V input common mode leaves its tail in triode at ss_cold.
     - medium
     - VCMI of 0.30 V, input pair L of 0.3 um or more, transmission gates sized at ss_cold and 0.6 V,
       input switches held to 80 dB below the tone for their third-order product.
     - threshold bench, sampling bench (third_order_dbc) at ss_cold
     - fixed
   * - DR5
     - 128 samples of the tone hold 32.25 cycles. A rectangular window scatters the wake step by up to
       0.9 dB on an ideal loop.
     - medium
     - Hann-windowed DFT at the tone frequency over each 128-sample block.
     - tests/test_spectrum.py: ideal loop at 64 phases below 0.1 dB, a 1 dB step read as 1.0 dB in both
       orders
     - fixed
   * - DR6
     - The whole-modulator run was budgeted at 30 min, which is also the default bench limit.
     - medium
     - Bench limit of 60 min on the modulator bench, 3 us or less of power-down in the power bench, and
       planted faults only on the short benches.
     - CPU time of the modulator run at tt and ss_cold, recorded in the README (31 min at tt, 2026-12-21)
     - open: 31 min at tt, ss_cold stops at 1.67 us, listed
   * - DR7
     - CD2 of 0.16 pF gave an out-of-band gain above 1.5.
     - low
     - CD2 = 0.15 pF, out-of-band gain 1.475.
     - the model's NTF test from the netlists' capacitors (model not built)
     - not built
   * - DR8
     - The quoted SQNR came from one tone placement and ranges from 77.2 to 80.1 dB over eight.
     - low
     - None now. The 76 dB stretch stays a stretch.
     - model bench, lowest SNDR over several placements (model not built)
     - not built
   * - R1
     - Sampled capacitor mismatch between sets A and B is left out of the SNDR budget. In the
       difference-equation loop a 0.11% error of set B's input capacitors alone (or of its DAC
       capacitors alone) puts an image at fs/2 - fin at -65 dBc, inside the channel, so a
       one-sigma part reaches about 64.5 dB against 70 dB. The same error on both capacitors of a
       set leaves the image below -85 dBc, so it is each set's ratio of input to DAC capacitance
       that counts. The model took capacitor errors only in the image bench.
     - high
     - The model's SNDR must include the sampled input and DAC capacitor mismatch of both sets,
       and the budget must carry that image. If 70 dB does not hold, the sets' ratios are to be
       equalized (for example by rotating R1's input and DAC capacitors between even and odd
       samples).
     - DR9: three slots in R1; tests/test_capacitor_schedule.py; model bench (not built)
     - fixed in the circuit (DR9); the model's term is not built, listed
   * - R2
     - Only one row was to be held on the extracted first resonator. Wiring at the virtual
       grounds and outputs can move settling and both phase margins, and 0.8 fF of extra
       plate-to-plate wiring on one set's DAC capacitors is a 0.1% set mismatch (-66 dBc image).
     - medium
     - Gain, settling, both phase margins and the whole-modulator rows run with the extracted
       first resonator at every corner, and the model takes its systematic set mismatch from the
       same netlist.
     - analog configuration of the drawn resonator (not built)
     - not built, listed
   * - R3
     - P1 to P4 repeat at fs/4. Unequal switch and wiring charge between P2 and P4 (or P1 and P3)
       enters R1 as an input exactly at fs/4, and 0.13 fC of difference is already a -70 dBc line.
       Neither the budget nor the model has the term.
     - medium
     - A budget for the fs/4 line, measured with the extracted resonator and switch mismatch and
       added to the model's SNDR; balanced P1/P3 and P2/P4 coupling in the layout.
     - DR10: feedthrough bench (quarter_line_dbc over 30 mismatch samples at tt, budget -76 dBc);
       the extracted resonator and the model's term wait for the layout and the model
     - still open, listed
   * - R4
     - The sequencer's flops power up in any state. With power_down held low from power-up they
       can start in the run step, with valid high before the bias has started and no resonator
       reset, or in a state outside the sequence.
     - medium
     - Every state that the sequence never visits leads back to its start, and the datasheet
       requires power_down high while the supply rises, which is the only cure for a start in
       the run step.
     - the power-up sequence goes into the Icarus reset test of the sequencer bench (not built)
     - fixed in the logic and the datasheet, test listed
   * - DR9
     - Each of R1's input and DAC capacitors served only even or only odd samples. With the kit's
       capacitor sigma the image at fs/2 - fin is -63 dBc at the worst of 30 parts, inside the
       channel, and SNDR falls to about 63 dB.
     - high
     - Three slots a side in R1, each a CS1 and a CD1 on one top plate, sample n in slot n mod 3,
       with its own switches and drivers. Capacitor mismatch then repeats every three samples and
       its images fall at fin +/- fs/3.
     - tests/test_capacitor_schedule.py: the sets schedule reads -62.5 dBc and the slot schedule
       below -85 dBc at the worst of 30 parts; the model bench's row at the worst of 30 samples is
       not built
     - fixed in the circuit; the model row is not built, listed
   * - DR10
     - P1 to P4 repeat at fs/4, so switch charge at R1's virtual ground with a period-four pattern
       is an input at the channel centre. MOS mismatch gave 0.14 to 0.38 fC, -63 to -54 dBc.
     - high
     - Slot switches and drivers rotate with the slots. Each set meets each virtual ground through
       one switch shared by both of its phases, with the straight and crossed steering behind it.
       Budget -76 dBc at the worst of 30 samples.
     - feedthrough bench (quarter_line_dbc, 30 mismatch samples at tt)
     - open: the worst sample misses -76 dBc, listed
   * - DR11
     - Slot lines driven by a counter had only the 0.5 ns non-overlap gap to change.
     - high
     - Each slot has an even and an odd enable, changed only during phases of the other parity.
     - phases bench (enable_margin_ns, enable_hold_ns, slot_errors), modulator bench
       (dac_bit_errors counts each slot latch and the slot order)
     - fixed
   * - DR12
     - The slot schedule puts CD1 at VCM while sampling and at the reference on transfer, the
       reverse of the set DAC. With the set DAC's polarity the feedback turns positive.
     - medium
     - The slot DAC steps the positive plate from VCM to VREFP for a bit of one, against the
       input's step from vin to VCM.
     - comparator bench (dac_sign_errors, both resonators)
     - fixed
   * - DR13
     - The plan's SNDR estimate summed its terms wrongly and took quantization from the median
       part. At the worst of 30 parts it is 70.5 dB, and 69.8 dB at the worst tone placement.
     - high
     - The estimate is restated at the worst of 30 parts. The fs/4 line and the DAC folding are
       where margin must be won.
     - model bench at every corner and its row at the worst of 30 samples (model not built)
     - not built, listed
   * - DR14
     - The ota bench drove the DAC plates from ideal sources. In the macro the plates are shorted
       through switches near threshold, and R1 then settles more slowly.
     - medium
     - A block bench drives a block through the block that drives it in the macro.
     - ota bench, its DAC plates from porlune_dac (settling_ns at every corner)
     - fixed
   * - DR15
     - The cascode in each bootstrap's pull-down saw 1.35 to 1.37 V at ss_cold and full scale.
     - medium
     - No bootstrap device sees more than 1.32 V across any two terminals at any corner.
     - sampling bench (bootstrap_max_v at every corner)
     - open at ff_hot, listed
   * - DR16
     - The whole-modulator numerics missed 1 mV decisions, stopped at ss_cold on a floating stack
       node of the phase generator, and with numerics that decide correctly the run took about
       50 min a corner.
     - high
     - One set of numerics for the modulator and comparator benches, shown to decide 1 mV at every
       corner, with reltol tightened to 1e-3 above 50 C, where the run otherwise stopped. No node
       of the phase generator floats.
     - comparator bench (decision_errors), phases bench (rail_excursion_mv), CPU time printed by CI
     - numerics fixed; floating nodes and CPU time open, listed
   * - DR17
     - The feedback switches open on the same early fall that strobes the comparator, and the gap
       including the complement lines was 0.43 ns at ff_hot.
     - low
     - Non-overlap is measured on both lines of every switch's gate pair.
     - phases bench (nonoverlap_ns)
     - fixed
