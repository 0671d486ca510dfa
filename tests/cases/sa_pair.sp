sa_pair: sram_sa into sram_lc, reads of 0 and 1 with writes between them

.include ../../build/xschem/sram_sa.spice
.include ../../build/xschem/sram_lc.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param slope=0.15e9
.param lead=1.2n
.param fire=1

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* CONTROLS
* Reads start at 0, 10 and 20 ns and writes at 5 and 15 ns. SAE also pulses in the writes while
* SARST stays high, which is harsher than the controller.
vsarst sarst_in 0 pwl(0 {vdd}
+ 0.5n {vdd} 0.55n 0 4n 0 4.05n {vdd}
+ 10.5n {vdd} 10.55n 0 14n 0 14.05n {vdd}
+ 20.5n {vdd} 20.55n 0 24n 0 24.05n {vdd})
vsae sae_in 0 pwl(0 0
+ 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0
+ 7n 0 7.05n {fire*vdd} 9n {fire*vdd} 9.05n 0
+ 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0
+ 17n 0 17.05n {fire*vdd} 19n {fire*vdd} 19.05n 0
+ 22n 0 22.05n {vdd} 24n {vdd} 24.05n 0)
xbufsarst sarst sarst_in vddl 0 sg13g2_buf_2
xbufsae sae sae_in vddl 0 sg13g2_buf_2
xwiresarst sarst 0 cparasitic c=8f
xwiresae sae 0 cparasitic c=8f

* BITLINES
* Read 0 (BL falls), write 1 (BLB to ground), read 1 (BLB falls), write 0, read 0. A read line
* falls at a constant slope from lead before the SAE edge on, as under a read stack.
.param fall={slope * (4n - 2n + lead)}
vbl blsource 0 pwl(0 {vdd}
+ {2n - lead} {vdd} 4n {vdd - fall} 4.2n {vdd}
+ 15.6n {vdd} 15.8n 0 19.2n 0 19.4n {vdd}
+ {22n - lead} {vdd} 24n {vdd - fall} 24.2n {vdd})
vblb blbsource 0 pwl(0 {vdd}
+ 5.6n {vdd} 5.8n 0 9.2n 0 9.4n {vdd}
+ {12n - lead} {vdd} 14n {vdd - fall} 14.2n {vdd})
xrbl blsource bl 0 rppd w=0.5e-6 l=5e-6
xrblb blbsource blb 0 rppd w=0.5e-6 l=5e-6
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* AMPLIFIER, CONVERTER AND Q LOAD
xsa bl blb sae sarst out outb vddl 0 sram_sa
xlc out outb q vddh 0 sram_lc
xqload qload q vddh 0 sg13g2_buf_2
xwireq q 0 cparasitic c=10f

.tran 20p 25n 0 50p

.control
* RAMP ALIGNMENT
* Two trial runs move the ramp start so that the split on the bitlines is 120 mV when SAE crosses
* half VDDL. SAE kicks the bitlines, so the lag is not a constant.
let target = 0.12
let lead = 1.2n
let trial = 0
while trial < 2
  alterparam lead = $&lead
  reset
  run
  let half = v(vddl)[0] / 2
  let trial_split = v(bl) - v(blb)
  meas tran trial_value find trial_split when v(sae)=$&half rise=1 td=11n
  let lead = lead + (target - trial_value) / 0.15e9
  destroy all
  let trial = trial + 1
end
alterparam lead = $&lead
reset
run

* DELAYS
let half = v(vddl)[0] / 2
let halfh = v(vddh)[0] / 2
let bitline_split = v(bl) - v(blb)
let latch_split = v(xsa.sense) - v(xsa.senseb)
meas tran split_one find bitline_split when v(sae)=$&half rise=1 td=11n
meas tran split_zero find bitline_split when v(sae)=$&half rise=1 td=21n
meas tran latch_one find latch_split when v(sae)=$&half rise=1 td=11n
meas tran t_idle trig v(sae) val=$&half td=1n rise=1 targ v(outb) val=$&half td=1n rise=1
meas tran t_out_one trig v(sae) val=$&half td=11n rise=1 targ v(out) val=$&half td=11n rise=1
meas tran t_q_one trig v(sae) val=$&half td=11n rise=1 targ v(q) val=$&halfh td=11n rise=1
meas tran t_out_zero trig v(sae) val=$&half td=21n rise=1 targ v(outb) val=$&half td=21n rise=1
meas tran t_q_zero trig v(sae) val=$&half td=21n rise=1 targ v(q) val=$&halfh td=21n fall=1

* WRITES
meas tran q_write_one max v(q) from=6n to=10n
meas tran q_write_zero min v(q) from=16n to=20n
meas tran out_write_one max v(out) from=6n to=10n
meas tran outb_write_one max v(outb) from=6n to=10n
meas tran out_write_zero max v(out) from=16n to=20n
meas tran outb_write_zero max v(outb) from=16n to=20n

let split_1_mv = 1000 * split_one
let split_0_mv = -1000 * split_zero
let latch_split_1_mv = 1000 * latch_one
let sae_to_outb_idle_ns = 1e9 * t_idle
let sae_to_out_1_ns = 1e9 * t_out_one
let sae_to_q_1_ns = 1e9 * t_q_one
let sae_to_outb_0_ns = 1e9 * t_out_zero
let sae_to_q_0_ns = 1e9 * t_q_zero
let q_drop_write_mv = 1000 * (halfh * 2 - q_write_zero)
let q_rise_write_mv = 1000 * q_write_one
let out_write_mv = 1000 * vecmax(out_write_one)
if out_write_zero gt out_write_one
  let out_write_mv = 1000 * out_write_zero
end
let outb_write_mv = 1000 * outb_write_one
if outb_write_zero gt outb_write_one
  let outb_write_mv = 1000 * outb_write_zero
end
print split_1_mv split_0_mv latch_split_1_mv
print sae_to_outb_idle_ns sae_to_out_1_ns sae_to_q_1_ns sae_to_outb_0_ns sae_to_q_0_ns
print q_rise_write_mv q_drop_write_mv out_write_mv outb_write_mv
.endc

.end
