sram16x16 input timing: setup and hold of WEN, rising and falling
* Searches 9 to 12 of benches/timing_inputs.spice, with no input delay.
.param first_search=9 last_search=12 input_delay=0
.include timing_inputs.spice
.end
