sram16x16 model parameters: replica timer at every trim code
.include ../spice/sram_colload.spice
.include ../spice/sram_decload.spice
.include ../spice/sram_periph.spice
.include ../spice/sram_timer.spice

* SUPPLIES
vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* ACCESS START
* The amplifiers leave reset at 1 ns and precharge turns off at 1.5 ns, each through two x16
* inverters as in the control block, so that neither gates SAE. RDEN follows at 2.2 ns through
* an x16 inverter into the load of its line. WREN stays low.
vsarst_s sarst_s 0 pwl(0 0 1n 0 1.1n {vdd})
vpre_s pre_s 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vrden_s rden_s 0 pwl(0 {vdd} 2.2n {vdd} 2.3n 0)
xbsarst sarst_b sarst_s vddl 0 sg13g2_buf_2
xisarst0 sarst_b sarst vddl 0 sram_inv16
xisarst1 sarst_b sarst vddl 0 sram_inv16
xbpre pre_b pre_s vddl 0 sg13g2_buf_2
xipre0 pre_b pre_n vddl 0 sram_inv16
xipre1 pre_b pre_n vddl 0 sram_inv16
xbrden rden_b rden_s vddl 0 sg13g2_buf_2
xirden rden_b rden vddl 0 sram_inv16

* TRIM CODE
* Set from the control section, one run a code.
vtrim0 trim0_s 0 0
vtrim1 trim1_s 0 0
vtrim2 trim2_s 0 0
xbt0 trim0 trim0_s vddh 0 sg13g2_buf_2
xbt1 trim1 trim1_s vddh 0 sg13g2_buf_2
xbt2 trim2 trim2_s vddh 0 sg13g2_buf_2

* TIMER AND ITS LOADS
xtim rden 0 0 pre_n sarst trim0 trim1 trim2 rwlr idle sae done_n vddl 0 sram_timer
xdl rden 0 vddl 0 sram_decload
xp15 bl15 blb15 pre_n 0 0 sae sarst q15 vddl vddh 0 sram_periph
xcbl bl15 0 cparasitic c=22.45f
xcblb blb15 0 cparasitic c=22.45f
xload 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 pre_n 0 sae sarst vddl 0 sram_colload
xldone done_n 0 vddl 0 sram_inv4
xcq15 q15 0 cparasitic c=10f

.tran 20p 8n 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(rwlr) v(sae)
let vddh_now = @vvdd[dc]
* CODE 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code0.dat rwlr sae
* CODE 1
alter vtrim0 dc = vddh_now
alter vtrim1 dc = 0
alter vtrim2 dc = 0
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code1.dat rwlr sae
* CODE 2
alter vtrim0 dc = 0
alter vtrim1 dc = vddh_now
alter vtrim2 dc = 0
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code2.dat rwlr sae
* CODE 3
alter vtrim0 dc = vddh_now
alter vtrim1 dc = vddh_now
alter vtrim2 dc = 0
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code3.dat rwlr sae
* CODE 4
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = vddh_now
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code4.dat rwlr sae
* CODE 5
alter vtrim0 dc = vddh_now
alter vtrim1 dc = 0
alter vtrim2 dc = vddh_now
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code5.dat rwlr sae
* CODE 6
alter vtrim0 dc = 0
alter vtrim1 dc = vddh_now
alter vtrim2 dc = vddh_now
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code6.dat rwlr sae
* CODE 7
alter vtrim0 dc = vddh_now
alter vtrim1 dc = vddh_now
alter vtrim2 dc = vddh_now
run
let rwlr = v(rwlr)
let sae = v(sae)
wrdata timer_code7.dat rwlr sae
.endc
.end
