sa_offset: input offset of sram_sa, searched on the bitline split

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
* The offset is the split at which the decision at 4.5 ns (OUT above OUTB) flips. Secant steps
* place each transient, and the search ends at two opposite decisions at most 1 mV apart.
setplot new
set store = $curplot
let vdd = @vvddl[dc]
let edge = 0.032
let width = 1e-3
let first = 5e-3
let linear = 0.25 * vdd
let unsaturated = 0.3 * vdd
let fallback_after = 8
let limit = 16

let split = 0
let split_low = -1
let split_high = 1
let runs = 0
let finished = 0
let found = 0
while finished < 1
  * TRANSIENT AT THE SPLIT
  * The sources are altered in place, with the corners of vbl and vblb above, because
  * alterparam and reset would add about half a transient to every run.
  let level_bl = vdd - max(-split, 0)
  let level_blb = vdd - max(split, 0)
  alter @vbl[pwl] = [ 0 $&vdd 0.6n $&vdd 1.1n $&level_bl ]
  alter @vblb[pwl] = [ 0 $&vdd 0.6n $&vdd 1.1n $&level_blb ]
  run
  set wave = $curplot
  let decision = v(out) - v(outb)
  let decision_end = decision[length(decision) - 1]
  linearize v(xsa.sense) v(xsa.senseb)
  set grid = $curplot
  let latch = v(xsa.sense) - v(xsa.senseb)
  setplot $store
  let latch_now = {$grid}.latch
  let decision_now = {$wave}.decision_end
  destroy $wave $grid
  let runs = runs + 1

  * BRACKET AND THE LAST TWO RUNS
  if runs > 1
    let split_previous = split_last
    let latch_previous = latch_last
  end
  let split_last = split
  let latch_last = latch_now
  if decision_now > 0
    if split < split_high
      let split_high = split
      let decision_high = decision_now
      let latch_high = latch_now
    end
  else
    if split > split_low
      let split_low = split
      let decision_low = decision_now
      let latch_low = latch_now
    end
  end
  let bracketed = (split_low gt -1) * (split_high lt 1)

  * ESTIMATE FROM TWO RUNS
  * The latch differential is compared at the last time point at which both runs are still
  * below a quarter of VDDL, so the pair is read while it amplifies linearly and as late as
  * that allows. Inside a bracket whose decisions are both small (slow corners, where OUT and
  * OUTB are still near ground at 4.5 ns) the decisions themselves are interpolated.
  if runs > 1
    if bracketed > 0
      let split_a = split_low
      let latch_a = latch_low
      let split_b = split_high
      let latch_b = latch_high
    else
      let split_a = split_previous
      let latch_a = latch_previous
      let split_b = split_last
      let latch_b = latch_last
    end
    let points = length(latch_a)
    let index = vector(points)
    let beyond = (abs(latch_a) ge linear) + (abs(latch_b) ge linear)
    let shared = vecmin(index + 1e6 * (beyond eq 0)) - 1
    if shared > points - 1
      let shared = points - 1
    end
    let slope = latch_b[shared] - latch_a[shared]
    if abs(slope) > 0
      let estimate = split_a - latch_a[shared] * (split_b - split_a) / slope
    else
      let estimate = (split_a + split_b) / 2
    end
    if bracketed > 0
      if abs(decision_low) < unsaturated
        if decision_high < unsaturated
          let estimate = split_low - decision_low * (split_high - split_low) / (decision_high - decision_low)
        end
      end
      let estimate = max(min(estimate, split_high), split_low)
    end
  end

  * NEXT SPLIT
  if runs eq 1
    let split = first * (1 - 2 * (decision_now gt 0))
  end
  if runs > 1
    if bracketed > 0
      if split_high - split_low < width + 1e-9
        let found = 1
        let finished = 1
      end
      let half = width / 2
      if estimate - split_low < width
        let split = min(estimate + half, split_low + width)
      else
        if split_high - estimate < width
          let split = max(estimate - half, split_high - width)
        else
          if estimate - split_low < split_high - estimate
            let split = estimate - half
          else
            let split = estimate + half
          end
        end
      end
      if runs ge fallback_after
        let split = (split_low + split_high) / 2
      end
    else
      if abs(split_last) > edge - 1e-9
        let finished = 1
      end
      let step = split_last - split_previous
      let direction = step / abs(step)
      if (estimate - split_last) * direction < width
        let estimate = split_last + step
      else
        let estimate = estimate + direction * width / 2
      end
      if runs ge fallback_after
        let estimate = split_last + 2 * step
      end
      let split = max(min(estimate, edge), -edge)
    end
  end
  if runs ge limit
    let finished = 1
  end
end

if found > 0
  let offset_mv = 1000 * estimate
  print offset_mv
  let transients = runs
  print transients
else
  if bracketed > 0
    echo "offset search did not close within $&limit transients"
  else
    echo "offset outside the search bracket of +-32 mV"
  end
end
.endc

.end
