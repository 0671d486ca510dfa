sram16x16 input timing: setup and hold of CEN, rising and falling
* Searches 5 to 8 of benches/timing_inputs.spice, with no input delay.
.param first_search=5 last_search=8 input_delay=0
.include timing_inputs.spice
.end
