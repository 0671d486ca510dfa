sram16x16 model parameters: two reads of the extracted critical column
.include ../spice/sram_colload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
.include ../spice/sram_din.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* STIMULUS
* Edges at 5 and 15 ns: a read of row 0 (holding 0), then of row 15 (the worst cell, holding
* 1). The worst cell is read right after the other bitline was discharged, as in the
* pattern's read-all phase, which gives it the smaller split. The address moves 0.5 ns after
* the first edge.
vclk_s clk_s 0 pwl(0 0 4.95n 0 5.05n {vddh} 7.95n {vddh} 8.05n 0
+ 14.95n 0 15.05n {vddh} 17.95n {vddh} 18.05n 0)
vcen_s cen_s 0 0
vwen_s wen_s 0 {vddh}
va_s a_s 0 pwl(0 0 5.45n 0 5.55n {vddh})
vd_s d_s 0 0

* INPUT BUFFERS
xbclk clk clk_s vddh 0 sg13g2_buf_2
xbcen cen cen_s vddh 0 sg13g2_buf_2
xbwen wen wen_s vddh 0 sg13g2_buf_2
xba0 a0 a_s vddh 0 sg13g2_buf_2
xba1 a1 a_s vddh 0 sg13g2_buf_2
xba2 a2 a_s vddh 0 sg13g2_buf_2
xba3 a3 a_s vddh 0 sg13g2_buf_2
xbd15 d15 d_s vddh 0 sg13g2_buf_2

* TRIM CODE
.param trim_code=4
.param trim_bit0={trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1={floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2={floor(trim_code / 4)}
vtrim0 trim0_s 0 {trim_bit0 * vddh}
vtrim1 trim1_s 0 {trim_bit1 * vddh}
vtrim2 trim2_s 0 {trim_bit2 * vddh}
xbt0 trim0 trim0_s vddh 0 sg13g2_buf_2
xbt1 trim1 trim1_s vddh 0 sg13g2_buf_2
xbt2 trim2 trim2_s vddh 0 sg13g2_buf_2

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
* Enable latches clear, Q high, and column 15 holding the checkerboard (1 in odd rows), so
* both reads turn Q over.
.ic v(rden)=0 v(xctrl.rdenb)={vdd} v(wren)=0 v(xctrl.wrenb)={vdd}
.ic v(xp15.xlc.hold)=0 v(xp15.xlc.holdb)={vddh}
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)={vdd} v(xcol.xc1_qb)=0
.ic v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd} v(xcol.xc3_q)={vdd} v(xcol.xc3_qb)=0
.ic v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)={vdd} v(xcol.xc5_qb)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)={vdd} v(xcol.xc7_qb)=0
.ic v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd} v(xcol.xc9_q)={vdd} v(xcol.xc9_qb)=0
.ic v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)={vdd} v(xcol.xc11_qb)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)={vdd} v(xcol.xc13_qb)=0
.ic v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd} v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0

* RUN
.tran 50p 25n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rden) v(rwl0) v(rwl15) v(rwlr) v(sae) v(bl15) v(blb15) v(xp15.out) v(xp15.outb)
save v(xp15.xlc.hold) v(xp15.xlc.holdb) v(q15)
run
let clk = v(clk)
let rden = v(rden)
let rwl0 = v(rwl0)
let rwl15 = v(rwl15)
let sae = v(sae)
let bl = v(bl15)
let blb = v(blb15)
let out = v(xp15.out)
let outb = v(xp15.outb)
let hold = v(xp15.xlc.hold)
let holdb = v(xp15.xlc.holdb)
let q = v(q15)
wrdata model_column.dat clk rden rwl0 rwl15 sae bl blb out outb hold holdb q
.endc
.end
