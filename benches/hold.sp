sram_cell10t hold butterfly

* SUPPLIES
vvddl vddl 0 {vdd}
vvss vss 0 0

* CELL IN HOLD
* VGND is tied to VSS. A footer in its place adds about 8 mV to the margin at tt, because
* the forcing current raises VGND, and that gain is not taken.
x1 vddl vddl vss vss vss vddl vss sram_cell10t

* FORCING
* Each internal node is forced through 1 ohm, and the path that is not in use is opened
* by raising its resistor to 1e15 ohm, so both curves come from the same mismatch draw.
vq force_q 0 0
rq force_q x1.q 1
vqb force_qb 0 0
rqb force_qb x1.qb 1

.control
op
let top = v(vddl)
set sweep_top = "$&top"

* QB AGAINST Q
alter rqb = 1e15
dc vq 0 $sweep_top 1m
let q_forced = v(x1.q)
let qb_free = v(x1.qb)

* Q AGAINST QB
alter rqb = 1
alter rq = 1e15
dc vqb 0 $sweep_top 1m
let q_free = v(x1.q)
let qb_forced = v(x1.qb)

set wr_vecnames
set wr_singlescale
wrdata vtc.dat dc1.q_forced dc1.qb_free q_free qb_forced
.endc
.end
