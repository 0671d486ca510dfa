sram16x16 column bench: critical column 15 with the load of the other 15
.include ../spice/sram_colload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
.include ../spice/sram_din.spice
.include pattern.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* INPUT BUFFERS
xbclk clk clk_s vddh 0 sg13g2_buf_2
xbcen cen cen_s vddh 0 sg13g2_buf_2
xbwen wen wen_s vddh 0 sg13g2_buf_2
xba0 a0 a0_s vddh 0 sg13g2_buf_2
xba1 a1 a1_s vddh 0 sg13g2_buf_2
xba2 a2 a2_s vddh 0 sg13g2_buf_2
xba3 a3 a3_s vddh 0 sg13g2_buf_2
xbd15 d15 d15_s vddh 0 sg13g2_buf_2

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

* POWER-UP STATE OF THE ENABLE LATCHES
.ic v(rden)=0 v(xctrl.rdenb)={vdd} v(wren)=0 v(xctrl.wrenb)={vdd}

* POWER-UP STATE OF THE LEVEL CONVERTERS
.ic v(xp15.xlc.hold)={vddh} v(xp15.xlc.holdb)=0

* RUN
.tran 50p {pattern_stop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q15) v(bl15) v(blb15) v(sae) v(rwlr) v(we) v(pre_n) v(en)
save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
save v(foot)
save v(xcol.xc0_q) v(xcol.xc0_qb) v(xcol.xc1_q) v(xcol.xc1_qb) v(xcol.xc2_q) v(xcol.xc2_qb) v(xcol.xc3_q) v(xcol.xc3_qb) v(xcol.xc4_q) v(xcol.xc4_qb) v(xcol.xc5_q) v(xcol.xc5_qb) v(xcol.xc6_q) v(xcol.xc6_qb) v(xcol.xc7_q) v(xcol.xc7_qb)
save v(xcol.xc8_q) v(xcol.xc8_qb) v(xcol.xc9_q) v(xcol.xc9_qb) v(xcol.xc10_q) v(xcol.xc10_qb) v(xcol.xc11_q) v(xcol.xc11_qb) v(xcol.xc12_q) v(xcol.xc12_qb) v(xcol.xc13_q) v(xcol.xc13_qb) v(xcol.xc14_q) v(xcol.xc14_qb) v(xcol.xc15_q) v(xcol.xc15_qb)
run
let clk = v(clk)
let q15 = v(q15)
let bl = v(bl15)
let blb = v(blb15)
let sae = v(sae)
wrdata column.dat clk q15 bl blb sae

* TIMING ORDER
* One row is up at a time, so the sum of the rows stands for the addressed wordline.
let rwl = v(rwl0) + v(rwl1) + v(rwl2) + v(rwl3) + v(rwl4) + v(rwl5) + v(rwl6) + v(rwl7) + v(rwl8) + v(rwl9) + v(rwl10) + v(rwl11) + v(rwl12) + v(rwl13) + v(rwl14) + v(rwl15)
let wwl = v(wwl0) + v(wwl1) + v(wwl2) + v(wwl3) + v(wwl4) + v(wwl5) + v(wwl6) + v(wwl7) + v(wwl8) + v(wwl9) + v(wwl10) + v(wwl11) + v(wwl12) + v(wwl13) + v(wwl14) + v(wwl15)
let rwlr = v(rwlr)
let we = v(we)
let pre_n = v(pre_n)
let en = v(en)
wrdata order.dat clk rwl rwlr wwl we pre_n en

* WRITE WINDOW
* q - qb of each row of the drawn column, by its flat extracted names.
let foot = v(foot)
let cell0 = v(xcol.xc0_q) - v(xcol.xc0_qb)
let cell1 = v(xcol.xc1_q) - v(xcol.xc1_qb)
let cell2 = v(xcol.xc2_q) - v(xcol.xc2_qb)
let cell3 = v(xcol.xc3_q) - v(xcol.xc3_qb)
let cell4 = v(xcol.xc4_q) - v(xcol.xc4_qb)
let cell5 = v(xcol.xc5_q) - v(xcol.xc5_qb)
let cell6 = v(xcol.xc6_q) - v(xcol.xc6_qb)
let cell7 = v(xcol.xc7_q) - v(xcol.xc7_qb)
let cell8 = v(xcol.xc8_q) - v(xcol.xc8_qb)
let cell9 = v(xcol.xc9_q) - v(xcol.xc9_qb)
let cell10 = v(xcol.xc10_q) - v(xcol.xc10_qb)
let cell11 = v(xcol.xc11_q) - v(xcol.xc11_qb)
let cell12 = v(xcol.xc12_q) - v(xcol.xc12_qb)
let cell13 = v(xcol.xc13_q) - v(xcol.xc13_qb)
let cell14 = v(xcol.xc14_q) - v(xcol.xc14_qb)
let cell15 = v(xcol.xc15_q) - v(xcol.xc15_qb)
wrdata write.dat clk foot cell0 cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15
.endc
.end
