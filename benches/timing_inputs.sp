sram16x16 input timing: address setup and hold, CLK high and low phases, data setup
.include ../spice/sram_colload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice

* SEARCH
* Searches 1 to 5 print setup_ns, hold_ns, high_min_ns, low_min_ns and d_setup_ns.
* input_delay (ns) moves every A and D edge later.
.param first_search=1 last_search=5 input_delay=0

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* STIMULUS
* The control section rewrites these sources for every transient. All of A[3:0] move together,
* between row 0 (holding 0 in column 15) and row 15 (holding 1).
vclk_s clk_s 0 pwl(0 0 1n 0)
vcen_s cen_s 0 0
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
xctrl clk cen wen a0 a1 a2 a3 done_n rwlr
+ al0 al1 al2 al3 an0 an1 an2 an3 en enb
+ rden wren pre_n foot we sarst vddl 0 sram_ctrl
xdec al0 al1 al2 al3 an0 an1 an2 an3 rden wren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddl 0 sram_decoder
xtim rden wren pre_n sarst trim0 trim1 trim2 rwlr sae done_n vddl 0 sram_timer

* DATA LATCH OF COLUMN 15
xld15 d15 en enb dl15 dn15 vddl 0 sram_latch
xcdl15 dl15 0 cparasitic c=8f

* COLUMN 15 AND THE LOAD OF THE OTHER 15
xcol bl15 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot vddl 0 sram_column
xp15 bl15 blb15 pre_n we dl15 sae sarst q15 vddl vddh 0 sram_periph
xload wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot pre_n we sae sarst en enb vddl 0 sram_colload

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
  * BRACKET AND FIGURE
  if search eq 1
    set figure = setup_ns
    let low = -0.5
    let high = 3.5
    let halvings = 8
  end
  if search eq 2
    set figure = hold_ns
    let low = -3
    let high = 1.5
    let halvings = 8
  end
  if search eq 3
    set figure = high_min_ns
    let low = 0.12
    let high = 2.6
    let halvings = 7
  end
  if search eq 4
    set figure = low_min_ns
    let low = 0.2
    let high = 4.2
    let halvings = 8
  end
  if search eq 5
    set figure = d_setup_ns
    let low = -1
    let high = 3
    let halvings = 8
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
    * Two CLK edges, r1 and r2, read row 0 then row 15 unless the search says otherwise.
    let r1 = 2
    let f1 = 7
    let r2 = 12
    let f2 = 17
    let a0 = 0
    let ta1 = 4
    let a1 = 1
    let ta2 = 40
    let a2 = 1
    let w0 = 1
    let tw = 40
    let w1 = 1
    let d0 = 0
    let td1 = 40
    let d1 = 0
    let td2 = 41
    let d2 = 0
    let expect_first = 0
    let expect_second = 1
    let flip15 = 0
    if search eq 1
      let ta1 = r2 - trying
    end
    if search eq 2
      let ta2 = r2 + trying
      let a2 = 0
    end
    if search eq 3
      let f1 = r1 + trying
      let f2 = r2 + trying
    end
    if search eq 4
      let f1 = 10
      let r2 = f1 + trying
      let f2 = r2 + 5
    end
    if search ge 3
      let a0 = 1
      let a1 = 0
      let expect_first = 1
      let expect_second = 0
    end
    if search ge 5
      let a0 = 0
      let a1 = 1
      let tw = 4
      let w1 = 0
      let d0 = 1
      let expect_first = 0
      let expect_second = -1
      let flip15 = 1
    end
    if search eq 5
      let td1 = r2 - trying
    end
    let ta1 = ta1 + input_delay
    let ta2 = ta2 + input_delay
    let td1 = td1 + input_delay
    let td2 = td2 + input_delay
    let t_first = r2 * 1e-9
    let t_second = (r2 + 10) * 1e-9

    * SOURCES
    let c1 = (r1 - 0.05) * 1e-9
    let c2 = (r1 + 0.05) * 1e-9
    let c3 = (f1 - 0.05) * 1e-9
    let c4 = (f1 + 0.05) * 1e-9
    let c5 = (r2 - 0.05) * 1e-9
    let c6 = (r2 + 0.05) * 1e-9
    let c7 = (f2 - 0.05) * 1e-9
    let c8 = (f2 + 0.05) * 1e-9
    alter @vclk_s[pwl] = [ 0 0 $&c1 0 $&c2 $&vddh $&c3 $&vddh $&c4 0 $&c5 0 $&c6 $&vddh $&c7 $&vddh $&c8 0 ]
    let v0 = a0 * vddh
    let v1 = a1 * vddh
    let v2 = a2 * vddh
    let c1 = (ta1 - 0.05) * 1e-9
    let c2 = (ta1 + 0.05) * 1e-9
    let c3 = (ta2 - 0.05) * 1e-9
    let c4 = (ta2 + 0.05) * 1e-9
    alter @va_s[pwl] = [ 0 $&v0 $&c1 $&v0 $&c2 $&v1 $&c3 $&v1 $&c4 $&v2 ]
    let v0 = d0 * vddh
    let v1 = d1 * vddh
    let v2 = d2 * vddh
    let c1 = (td1 - 0.05) * 1e-9
    let c2 = (td1 + 0.05) * 1e-9
    let c3 = (td2 - 0.05) * 1e-9
    let c4 = (td2 + 0.05) * 1e-9
    alter @vd_s[pwl] = [ 0 $&v0 $&c1 $&v0 $&c2 $&v1 $&c3 $&v1 $&c4 $&v2 ]
    let v0 = w0 * vddh
    let v1 = w1 * vddh
    let c1 = (tw - 0.05) * 1e-9
    let c2 = (tw + 0.05) * 1e-9
    alter @vwen_s[pwl] = [ 0 $&v0 $&c1 $&v0 $&c2 $&v1 ]

    * TRANSIENT
    run
    set wave = $curplot
    let t_first = {$store}.t_first
    let t_second = {$store}.t_second
    let vdd = {$store}.vdd
    let flip15 = {$store}.flip15
    let points = length(time)
    let index = vector(points)
    let after_first = vecmin(index + 1e9 * (time lt t_first))
    let after_second = vecmin(index + 1e9 * (time lt t_second))
    let q = v(q15)
    let q_first = q[after_first - 1] + (q[after_first] - q[after_first - 1]) * (t_first - time[after_first - 1]) / (time[after_first] - time[after_first - 1])
    let q_second = q[after_second - 1] + (q[after_second] - q[after_second - 1]) * (t_second - time[after_second - 1]) / (time[after_second] - time[after_second - 1])

    * CELLS AT THE END
    * A cell keeps its data while q - qb has the preset sign and at least half of VDDL.
    let wrong_cells = 0
    let row = 0
    while row < 16
      set r = "$&row"
      let cell = v(xcol.xc{$r}_q) - v(xcol.xc{$r}_qb)
      let expected = 2 * (row - 2 * floor(row / 2)) - 1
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
.end
