sram16x16 column bench: critical column 15 with the load of the other 15, default trim code
.include ../spice/sram_colload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_decoder.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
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
xbd0 d0 d0_s vddh 0 sg13g2_buf_2
xbd1 d1 d1_s vddh 0 sg13g2_buf_2
xbd2 d2 d2_s vddh 0 sg13g2_buf_2
xbd3 d3 d3_s vddh 0 sg13g2_buf_2
xbd4 d4 d4_s vddh 0 sg13g2_buf_2
xbd5 d5 d5_s vddh 0 sg13g2_buf_2
xbd6 d6 d6_s vddh 0 sg13g2_buf_2
xbd7 d7 d7_s vddh 0 sg13g2_buf_2
xbd8 d8 d8_s vddh 0 sg13g2_buf_2
xbd9 d9 d9_s vddh 0 sg13g2_buf_2
xbd10 d10 d10_s vddh 0 sg13g2_buf_2
xbd11 d11 d11_s vddh 0 sg13g2_buf_2
xbd12 d12 d12_s vddh 0 sg13g2_buf_2
xbd13 d13 d13_s vddh 0 sg13g2_buf_2
xbd14 d14 d14_s vddh 0 sg13g2_buf_2
xbd15 d15 d15_s vddh 0 sg13g2_buf_2

* TRIM CODE 4
vtrim_hi trim_hi 0 {vddh}
xbt0 trim0 0 vddh 0 sg13g2_buf_2
xbt1 trim1 0 vddh 0 sg13g2_buf_2
xbt2 trim2 trim_hi vddh 0 sg13g2_buf_2

* CONTROL, DECODE AND TIMING
xctrl clk cen wen a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 done
+ al0 al1 al2 al3 an0 an1 an2 an3
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15
+ pclk rden wren pre_n foot we sarst vddl 0 sram_ctrl
xdec al0 al1 al2 al3 an0 an1 an2 an3 rden wren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddl 0 sram_decoder
xtim pclk rden trim0 trim1 trim2 sae done vddl 0 sram_timer

* COLUMN 15 AND THE LOAD OF THE OTHER 15
xcol bl15 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot vddl 0 sram_column
xp15 bl15 blb15 pre_n we dl15 sae sarst q15 vddl vddh 0 sram_periph
xload wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot pre_n we sae sarst vddl 0 sram_colload

* DATA LINES
xcdl0 dl0 0 cparasitic c=8f
xcdl1 dl1 0 cparasitic c=8f
xcdl2 dl2 0 cparasitic c=8f
xcdl3 dl3 0 cparasitic c=8f
xcdl4 dl4 0 cparasitic c=8f
xcdl5 dl5 0 cparasitic c=8f
xcdl6 dl6 0 cparasitic c=8f
xcdl7 dl7 0 cparasitic c=8f
xcdl8 dl8 0 cparasitic c=8f
xcdl9 dl9 0 cparasitic c=8f
xcdl10 dl10 0 cparasitic c=8f
xcdl11 dl11 0 cparasitic c=8f
xcdl12 dl12 0 cparasitic c=8f
xcdl13 dl13 0 cparasitic c=8f
xcdl14 dl14 0 cparasitic c=8f
xcdl15 dl15 0 cparasitic c=8f

* Q LOAD
xlq15 ql15 q15 vddh 0 sg13g2_buf_2
xcq15 q15 0 cparasitic c=10f

* POWER-UP STATE OF THE PULSE LATCH
.ic v(xctrl.pclk_i)=0 v(xctrl.pclkb)={vdd}

* POWER-UP STATE OF THE LEVEL CONVERTERS
.ic v(xp15.xlc.hold)={vddh} v(xp15.xlc.holdb)=0

* RUN
.tran 50p {pattern_stop} 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(q15) v(bl15) v(blb15) v(sae)
run
let clk = v(clk)
let q15 = v(q15)
let bl = v(bl15)
let blb = v(blb15)
let sae = v(sae)
wrdata column.dat clk q15 bl blb sae
.endc
.end
