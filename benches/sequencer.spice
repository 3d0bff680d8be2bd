.subckt sequencer clk rst_n trk valid vdd

* The bridges take their levels from the vdd parameter, not from the vdd pin.
* The deck must set the parameter to the supply it puts on the pin.

* CLOCK AND RESET IN
ain [clk rst_n] [clk_d rst_n_d] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* adc_bridge and d_cosim default to 1 ns delays, so both are set to 10 ps.
* dac_bridge has no delay parameter and starts its ramp at the event.
alogic [clk_d rst_n_d] [trk_d valid_d] seq_logic
.model seq_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/th_seq.vvp"] delay=10p)

* PHASES OUT
aout [trk_d valid_d] [trk valid] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

.ends
