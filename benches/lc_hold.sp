lc_hold: sram_lc holds both states for 20 us each with OUT and OUTB low

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* INPUTS
* OUT writes a 1 at 10 ns and OUTB a 0 at 20.01 us, each pulse 2 ns wide.
vout out_in 0 pwl(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
voutb outb_in 0 pwl(0 0 20.01u 0 20.01005u {vdd} 20.012u {vdd} 20.01205u 0)
xbufout out out_in vddl 0 sg13g2_buf_2
xbufoutb outb outb_in vddl 0 sg13g2_buf_2
xwireout out 0 cparasitic c=4f
xwireoutb outb 0 cparasitic c=4f

* CONVERTER AND Q LOAD
xlc out outb q vddh 0 sram_lc
xqload qload q vddh 0 sg13g2_buf_2
xwireq q 0 cparasitic c=10f

* The 50 ns maximum step keeps 40 us affordable. The pulses are PWL corners, so the
* simulator still lands on their edges.
.tran 1n 40.02u 0 50n

.control
run
let rail = v(vddh)[0]
let half = rail / 2

* IDLE WINDOWS
* Q = 1 from 0.1 us to 20 us, Q = 0 from 20.1 us to 40 us.
let first = (time gt 0.1u) * (time lt 20u)
let second = (time gt 20.1u) * (time lt 40u)
let droop_high = vecmax(first * (rail - v(q)))
let droop_low = vecmax(second * v(q))
let q_droop_mv = 1000 * droop_high
if droop_low gt droop_high
  let q_droop_mv = 1000 * droop_low
end

* FLIPS
let points = length(time)
let above = v(q) gt half
let window = first + second
let changes = abs(above[1,points - 1] - above[0,points - 2]) * window[1,points - 1] * window[0,points - 2]
let lc_flips = mean(changes) * length(changes)

* A state never written also counts as a flip.
if (above[points - 1] ne 0) | (vecmax(first * above) eq 0)
  let lc_flips = lc_flips + 1
end
print q_droop_mv lc_flips
.endc

.end
