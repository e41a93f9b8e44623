.subckt porlune_sequencer vdd vss clock power_down bias_enable clock_enable resonator_reset valid

* INPUT CELLS
Xclock_input clock_cell clock vdd vss sg13g2_buf_1
Xpower_down_input power_down_cell power_down vdd vss sg13g2_buf_1

* RTL IN ICARUS
Ainputs [clock_cell power_down_cell] [clock_digital power_down_digital] input_bridge
Asequencer [clock_digital power_down_digital] [bias_digital clock_enable_digital reset_digital valid_digital] sequencer_rtl
Aoutputs [bias_digital clock_enable_digital reset_digital valid_digital] [bias_cell clock_enable_cell reset_cell valid_cell] output_bridge

* OUTPUT CELLS
Xbias_output bias_enable bias_cell vdd vss sg13g2_buf_2
Xclock_enable_output clock_enable clock_enable_cell vdd vss sg13g2_buf_2
Xreset_output resonator_reset reset_cell vdd vss sg13g2_buf_2
Xvalid_output valid valid_cell vdd vss sg13g2_buf_2

* BRIDGE TIMING
* XSPICE bridges and d_cosim default to 1 ns delays. The kit cells around the
* RTL carry the real delays, so the bridges get 10 ps and the RTL outputs 0.2 ns
* (clock-to-Q of sg13g2_dfrbpq_1 at light load, typical Liberty).
* The input threshold has no undefined band, because an X on the clock would
* clock the RTL twice.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/porlune_sequencer.vvp"] delay=0.2n
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.ends
