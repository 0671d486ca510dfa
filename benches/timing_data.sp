sram16x16 input timing: setup and hold of D, rising and falling, in writes
* Searches 13 to 16 of benches/timing_inputs.spice, with no input delay.
.param first_search=13 last_search=16 input_delay=0
.include timing_inputs.spice
.end
