sa_offset: input offset of sram_sa by bisection on the bitline split

.include ../build/xschem/sram_sa.spice
.include ../build/xschem/sram_lc.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Split is v(BL) - v(BLB) in volts. Only the lowered line moves.
.param split=0
.param drop_bl={max(-split, 0)}
.param drop_blb={max(split, 0)}

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* CONTROLS
vsarst sarst_in 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vsae sae_in 0 pwl(0 0 1.8n 0 1.85n {vdd})
xbufsarst sarst sarst_in vddl 0 sg13g2_buf_2
xbufsae sae sae_in vddl 0 sg13g2_buf_2
xwiresarst sarst 0 cparasitic c=8f
xwiresae sae 0 cparasitic c=8f

* BITLINES
vbl blsource 0 pwl(0 {vdd} 0.6n {vdd} 1.1n {vdd - drop_bl})
vblb blbsource 0 pwl(0 {vdd} 0.6n {vdd} 1.1n {vdd - drop_blb})
xrbl blsource bl 0 rppd w=0.5e-6 l=5e-6
xrblb blbsource blb 0 rppd w=0.5e-6 l=5e-6
xcbl bl 0 cparasitic c=30f
xcblb blb 0 cparasitic c=30f

* AMPLIFIER AND ITS LOAD
xsa bl blb sae sarst out outb vddl 0 sram_sa
xlc out outb q vddh 0 sram_lc
xqload qload q vddh 0 sg13g2_buf_2
xwireq q 0 cparasitic c=10f

.tran 50p 4.5n

.control
* Bisection between -60 and +60 mV, 9 halvings (0.23 mV). A split above the offset must raise OUT.
let low = -0.06
let high = 0.06
let step = 0
while step < 9
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  run
  let decision = v(out) - v(outb)
  if decision[length(decision) - 1] > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc

.end
