* sram16x16 input timing: the circuit and searches that the timing decks include
* Each deck (benches/timing_*.sp) has its own title and sets first_search, last_search and
* input_delay before it includes this file.
.include ../spice/sram_colload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
.include ../spice/sram_din.spice

* SEARCHES
* Each search prints one figure (ns):
*  1 a_setup_rise_ns    2 a_setup_fall_ns    3 a_hold_rise_ns     4 a_hold_fall_ns
*  5 cen_setup_rise_ns  6 cen_setup_fall_ns  7 cen_hold_rise_ns   8 cen_hold_fall_ns
*  9 wen_setup_rise_ns 10 wen_setup_fall_ns 11 wen_hold_rise_ns  12 wen_hold_fall_ns
* 13 d_setup_rise_ns   14 d_setup_fall_ns   15 d_hold_rise_ns    16 d_hold_fall_ns
* 17 clk_high_min_ns   18 clk_low_min_ns
* A setup figure names the direction of the input edge before CLK rises, a hold figure that of
* the edge after it. input_delay (ns) moves every A, CEN, WEN and D edge later.

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* STIMULUS
* The control section rewrites these sources for every transient. All of A[3:0] move together,
* between row 0 (holding 0 in column 15) and row 15 (holding 1).
vclk_s clk_s 0 pwl(0 0 1n 0)
vcen_s cen_s 0 pwl(0 0 1n 0)
vwen_s wen_s 0 pwl(0 {vddh} 1n {vddh})
va_s a_s 0 pwl(0 0 1n 0)
vd_s d_s 0 pwl(0 0 1n 0)

* INPUT BUFFERS
xbclk clk clk_s vddh 0 sg13g2_buf_2
xbcen cen cen_s vddh 0 sg13g2_buf_2
xbwen wen wen_s vddh 0 sg13g2_buf_2
xba0 a0 a_s vddh 0 sg13g2_buf_2
xba1 a1 a_s vddh 0 sg13g2_buf_2
xba2 a2 a_s vddh 0 sg13g2_buf_2
xba3 a3 a_s vddh 0 sg13g2_buf_2
xbd15 d15 d_s vddh 0 sg13g2_buf_2

* TRIM CODE 4
vtrim_hi trim_hi 0 {vddh}
xbt0 trim0 0 vddh 0 sg13g2_buf_2
xbt1 trim1 0 vddh 0 sg13g2_buf_2
xbt2 trim2 trim_hi vddh 0 sg13g2_buf_2

* CONTROL, DECODE AND TIMING
xctrl clk cen wen a0 a1 a2 a3 done_n idle
+ al0 al1 al2 al3 an0 an1 an2 an3 en enb
+ rden wren pre_n foot we sarst vddl 0 sram_ctrl
xdec al0 al1 al2 al3 an0 an1 an2 an3 rden wren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddl 0 sram_decoder
xtim rden wren we pre_n sarst trim0 trim1 trim2 rwlr idle sae done_n vddl 0 sram_timer

* DATA LATCHES
* The whole block with its enable buffers. Only D15 moves; the other inputs are held low.
xdin 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 d15 en enb
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 vddl 0 sram_din

* COLUMN 15 AND THE LOAD OF THE OTHER 15
xcol bl15 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot vddl 0 sram_column
xp15 bl15 blb15 pre_n we dl15 sae sarst q15 vddl vddh 0 sram_periph
xload wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot pre_n we sae sarst vddl 0 sram_colload

* Q LOAD
xlq15 ql15 q15 vddh 0 sg13g2_buf_2
xcq15 q15 0 cparasitic c=10f

* INITIAL STATES
* Enable latches clear, Q low, and column 15 holding the checkerboard (1 in odd rows).
.ic v(rden)=0 v(xctrl.rdenb)={vdd} v(wren)=0 v(xctrl.wrenb)={vdd}
.ic v(xp15.xlc.hold)={vddh} v(xp15.xlc.holdb)=0
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)={vdd} v(xcol.xc1_qb)=0
.ic v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd} v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0
.ic v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc5_qb)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)={vdd} v(xcol.xc7_qb)=0
.ic v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd} v(xcol.xc9_q)={vdd} v(xcol.xc9_qb)=0
.ic v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)={vdd} v(xcol.xc11_qb)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)={vdd} v(xcol.xc13_qb)=0
.ic v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd} v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0

* The stop time covers the low-phase search, whose second read ends at most 24.2 ns.
.tran 50p 24.5n 0 200p
.csparam first_search={first_search} last_search={last_search} input_delay={input_delay}

.control
* Every figure is the smallest value (ns) of a time at which the access still works, found by
* halving a bracket whose lower end fails and whose upper end passes. Source times are the 50%
* points of 0.1 ns ramps at the buffer inputs.
setplot new
set store = $curplot
let vdd = @vvddl[dc]
let vddh = @vvdd[dc]
let search = first_search
while search le last_search
  * FIGURE AND BRACKET
  * Searches 1 to 16 come in fours, one input each (A, CEN, WEN, D): setup with the input
  * rising, setup with it falling, hold with it rising, hold with it falling. rise says the
  * direction of the timed edge, and at_edge the input's level at the second CLK edge.
  let input = floor((search - 1) / 4)
  let kind = search - 1 - 4 * input
  let rise = (kind eq 0) + (kind eq 2)
  let setup = (kind lt 2)
  let at_edge = rise
  if setup eq 0
    let at_edge = 1 - rise
  end
  if input eq 0
    set name = a
  end
  if input eq 1
    set name = cen
  end
  if input eq 2
    set name = wen
  end
  if input eq 3
    set name = d
  end
  if input eq 4
    set name = clk
  end
  if kind eq 0
    set edge = setup_rise
  end
  if kind eq 1
    set edge = setup_fall
  end
  if kind eq 2
    set edge = hold_rise
  end
  if kind eq 3
    set edge = hold_fall
  end
  set figure = {$name}_{$edge}_ns
  let low = -0.5
  let high = 3.5
  let halvings = 8
  if setup eq 0
    let low = -3.5
    let high = 1.5
  end
  if search eq 17
    set figure = clk_high_min_ns
    let low = 0.12
    let high = 2.6
    let halvings = 7
  end
  if search eq 18
    set figure = clk_low_min_ns
    let low = 0.2
    let high = 4.2
  end
  let bracket_low = low
  let bracket_high = high
  let low_seen = 0
  let high_seen = 0
  let runs = 0
  let finished = 0
  while finished < 1
    * NEXT TIME
    * After the halvings, an end of the bracket that no run has confirmed is run itself.
    let trying = (low + high) / 2
    if runs ge halvings
      if high_seen eq 0
        let trying = high
      else
        let trying = low
      end
    end

    * STIMULUS
    * Two CLK edges, r1 and r2, 10 ns apart and each 5 ns high unless a CLK search moves them.
    * Each input holds its first level until its first time, then its second until its second
    * time, then its third. Times of 40 ns and later lie beyond the run, so the levels after
    * them are never reached. The first edge always reads. The timed edge comes trying before
    * r2 for setup and trying after it for hold.
    let r1 = 2
    let f1 = 7
    let r2 = 12
    let f2 = 17
    let timed = r2 - trying
    if setup eq 0
      let timed = r2 + trying
    end
    let a0 = 1
    let ta1 = 4
    let a1 = 0
    let ta2 = 40
    let a2 = 0
    let c0 = 0
    let tc1 = 40
    let c1 = 0
    let tc2 = 41
    let c2 = 0
    let w0 = 1
    let tw1 = 40
    let w1 = 1
    let tw2 = 41
    let w2 = 1
    let d0 = 0
    let td1 = 40
    let d1 = 0
    let td2 = 41
    let d2 = 0
    let expect_first = 1
    let expect_second = 0
    let flip0 = 0
    let flip15 = 0
    if input eq 0
      * A reads row 0 or row 15 at r1 and the other at r2.
      let a0 = 1 - rise
      let ta1 = timed
      let a1 = rise
      if setup eq 0
        let a0 = rise
        let ta1 = 4
        let a1 = 1 - rise
        let ta2 = timed
        let a2 = rise
      end
      let expect_first = a0
      let expect_second = at_edge
    end
    if input eq 1
      * Row 15 at r1 with CEN low, row 0 at r2 if CEN is low there, else Q keeps its 1.
      let tc1 = timed
      let c1 = 1
      if rise eq 0
        let tc1 = 4
        let tc2 = timed
        let c2 = 0
      end
      let expect_second = at_edge
    end
    if input eq 2
      * A write of 0 into row 15 at r2 if WEN is low there, else a read of row 0 with D high.
      let tw1 = timed
      let w1 = 0
      if rise > 0
        let tw1 = 4
        let tw2 = timed
        let w2 = 1
      end
      if at_edge eq 0
        let a0 = 0
        let a1 = 1
        let expect_first = 0
        let expect_second = -1
        let flip15 = 1
      else
        let d0 = 1
      end
    end
    if input eq 3
      * WEN low from 4 ns, and a write at r2 of 1 into row 0 or of 0 into row 15.
      let tw1 = 4
      let w1 = 0
      let d0 = 1 - rise
      let td1 = timed
      let d1 = rise
      let expect_second = -1
      if at_edge eq 0
        let a0 = 0
        let a1 = 1
        let expect_first = 0
        let flip15 = 1
      else
        let flip0 = 1
      end
    end
    if search eq 17
      let f1 = r1 + trying
      let f2 = r2 + trying
    end
    if search eq 18
      let f1 = 10
      let r2 = f1 + trying
      let f2 = r2 + 5
    end
    let ta1 = ta1 + input_delay
    let ta2 = ta2 + input_delay
    let tc1 = tc1 + input_delay
    let tc2 = tc2 + input_delay
    let tw1 = tw1 + input_delay
    let tw2 = tw2 + input_delay
    let td1 = td1 + input_delay
    let td2 = td2 + input_delay
    let t_first = r2 * 1e-9
    let t_second = (r2 + 10) * 1e-9

    * SOURCES
    let c1n = (r1 - 0.05) * 1e-9
    let c2n = (r1 + 0.05) * 1e-9
    let c3n = (f1 - 0.05) * 1e-9
    let c4n = (f1 + 0.05) * 1e-9
    let c5n = (r2 - 0.05) * 1e-9
    let c6n = (r2 + 0.05) * 1e-9
    let c7n = (f2 - 0.05) * 1e-9
    let c8n = (f2 + 0.05) * 1e-9
    alter @vclk_s[pwl] = [ 0 0 $&c1n 0 $&c2n $&vddh $&c3n $&vddh $&c4n 0 $&c5n 0 $&c6n $&vddh $&c7n $&vddh $&c8n 0 ]
    let v0 = a0 * vddh
    let v1 = a1 * vddh
    let v2 = a2 * vddh
    let c1n = (ta1 - 0.05) * 1e-9
    let c2n = (ta1 + 0.05) * 1e-9
    let c3n = (ta2 - 0.05) * 1e-9
    let c4n = (ta2 + 0.05) * 1e-9
    alter @va_s[pwl] = [ 0 $&v0 $&c1n $&v0 $&c2n $&v1 $&c3n $&v1 $&c4n $&v2 ]
    let v0 = c0 * vddh
    let v1 = c1 * vddh
    let v2 = c2 * vddh
    let c1n = (tc1 - 0.05) * 1e-9
    let c2n = (tc1 + 0.05) * 1e-9
    let c3n = (tc2 - 0.05) * 1e-9
    let c4n = (tc2 + 0.05) * 1e-9
    alter @vcen_s[pwl] = [ 0 $&v0 $&c1n $&v0 $&c2n $&v1 $&c3n $&v1 $&c4n $&v2 ]
    let v0 = w0 * vddh
    let v1 = w1 * vddh
    let v2 = w2 * vddh
    let c1n = (tw1 - 0.05) * 1e-9
    let c2n = (tw1 + 0.05) * 1e-9
    let c3n = (tw2 - 0.05) * 1e-9
    let c4n = (tw2 + 0.05) * 1e-9
    alter @vwen_s[pwl] = [ 0 $&v0 $&c1n $&v0 $&c2n $&v1 $&c3n $&v1 $&c4n $&v2 ]
    let v0 = d0 * vddh
    let v1 = d1 * vddh
    let v2 = d2 * vddh
    let c1n = (td1 - 0.05) * 1e-9
    let c2n = (td1 + 0.05) * 1e-9
    let c3n = (td2 - 0.05) * 1e-9
    let c4n = (td2 + 0.05) * 1e-9
    alter @vd_s[pwl] = [ 0 $&v0 $&c1n $&v0 $&c2n $&v1 $&c3n $&v1 $&c4n $&v2 ]

    * TRANSIENT
    run
    set wave = $curplot
    let t_first = {$store}.t_first
    let t_second = {$store}.t_second
    let vdd = {$store}.vdd
    let flip0 = {$store}.flip0
    let flip15 = {$store}.flip15
    let points = length(time)
    let index = vector(points)
    let after_first = vecmin(index + 1e9 * (time lt t_first))
    let after_second = vecmin(index + 1e9 * (time lt t_second))
    let q = v(q15)
    let q_first = q[after_first - 1] + (q[after_first] - q[after_first - 1]) * (t_first - time[after_first - 1]) / (time[after_first] - time[after_first - 1])
    let q_second = q[after_second - 1] + (q[after_second] - q[after_second - 1]) * (t_second - time[after_second - 1]) / (time[after_second] - time[after_second - 1])

    * CELLS AT THE END
    * A cell keeps its data while q - qb has the preset sign, or the written one, and at least
    * half of VDDL.
    let wrong_cells = 0
    let row = 0
    while row < 16
      set r = "$&row"
      let cell = v(xcol.xc{$r}_q) - v(xcol.xc{$r}_qb)
      let expected = 2 * (row - 2 * floor(row / 2)) - 1
      if row eq 0
        let expected = expected * (1 - 2 * flip0)
      end
      if row eq 15
        let expected = expected * (1 - 2 * flip15)
      end
      let wrong_cells = wrong_cells + (cell[points - 1] * expected lt 0.5 * vdd)
      let row = row + 1
    end
    setplot $store
    let q_first = {$wave}.q_first
    let q_second = {$wave}.q_second
    let wrong_cells = {$wave}.wrong_cells
    destroy $wave

    * VERDICT
    let passed = (wrong_cells eq 0)
    if expect_first ge 0
      let passed = passed * (abs(q_first - expect_first * vddh) lt 0.1 * vddh)
    end
    if expect_second ge 0
      let passed = passed * (abs(q_second - expect_second * vddh) lt 0.1 * vddh)
    end
    let runs = runs + 1
    if passed > 0
      echo "$figure search: $&trying ns passes"
      let high = trying
      let high_seen = 1
    else
      echo "$figure search: $&trying ns fails"
      let low = trying
      let low_seen = 1
    end
    if runs ge halvings
      let finished = low_seen * high_seen
    end
    if runs ge halvings + 1
      let finished = 1
    end
  end

  * FIGURE
  * A bracket with no failing or no passing end holds no boundary, so nothing is printed.
  if low_seen * high_seen > 0
    if high - low le (bracket_high - bracket_low) / 2 ^ halvings + 1e-6
      let $figure = high
      print $figure
    else
      echo "$figure search: no pass and fail boundary between $&bracket_low and $&bracket_high ns"
    end
  else
    echo "$figure search: no pass and fail boundary between $&bracket_low and $&bracket_high ns"
  end
  let search = search + 1
end
.endc
