sa_offset: input offset of sram_sa by bisection on the bitline split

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
* Bisection between -32 and +32 mV, 7 halvings (0.5 mV). A split above the offset must raise OUT.
* The bracket is about six sigma wide on each side. An offset outside it prints no figure, so
* the run fails rather than report the bracket's edge.
let edge = 0.032
let low = -edge
let high = edge
let step = 0
while step < 7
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
let inside = 0
if low > -edge
  if high < edge
    let inside = 1
  end
end
if inside > 0
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
else
  echo "offset outside the search bracket of +-32 mV"
end
.endc

.end
