sram16x16 input timing: setup and hold of A, rising and falling, in reads
* Searches 1 to 4 of benches/timing_inputs.spice, with no input delay.
.param first_search=1 last_search=4 input_delay=0
.include timing_inputs.spice
.end
