sram16x16 input timing: the CLK high and low phases
* Searches 17 to 18 of benches/timing_inputs.spice, with no input delay.
.param first_search=17 last_search=18 input_delay=0
.include timing_inputs.spice
.end
