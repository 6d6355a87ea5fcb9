* wake sequencer in Icarus between bridges at VCCD levels, COUNT tied low; the deck compiles
* wake_sequencer.vvp into the run folder, where ngspice runs
abridge [CLK EN BIAS_OK 0 0 0 0] [clock_logic enable_logic bias_logic count_logic3 count_logic2 count_logic1 count_logic0] to_logic
.model to_logic adc_bridge(in_low={vccd/2} in_high={vccd/2} rise_delay=1p fall_delay=1p)
asequencer [clock_logic enable_logic bias_logic count_logic3 count_logic2 count_logic1 count_logic0] [mute_logic ready_logic] wake_sequencer
.model wake_sequencer d_cosim simulation="ivlng" sim_args=["wake_sequencer.vvp"] delay=0
aoutputs [mute_logic ready_logic] [MUTESOURCE READY] to_supply
.model to_supply dac_bridge(out_low=0 out_high={vccd} t_rise=100p t_fall=100p)
