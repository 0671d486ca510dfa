sram_ctrl power-up from both states of the pulse generator
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice

vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* STIMULUS
* CLK runs at 100 MHz with a 3 ns high phase, and CEN stays high, so no access may start.
vclk clk_s 0 pulse(0 {vddh} 2n 100p 100p 2.9n 10n)
vcen cen_s 0 {vddh}
xbclk clk clk_s vddh 0 sg13g2_buf_2
xbcen cen cen_s vddh 0 sg13g2_buf_2

* TWO COPIES, ONE STARTED SET AND ONE CLEAR
xset clk cen 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 done_s
+ al0_s al1_s al2_s al3_s an0_s an1_s an2_s an3_s
+ dl0_s dl1_s dl2_s dl3_s dl4_s dl5_s dl6_s dl7_s dl8_s dl9_s dl10_s dl11_s dl12_s dl13_s dl14_s dl15_s
+ pclk_s rden_s wren_s pre_n_s foot_s we_s sarst_s vddl 0 sram_ctrl
xtset pclk_s rden_s 0 0 vddh sae_s done_s vddl 0 sram_timer
xclr clk cen 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 done_c
+ al0_c al1_c al2_c al3_c an0_c an1_c an2_c an3_c
+ dl0_c dl1_c dl2_c dl3_c dl4_c dl5_c dl6_c dl7_c dl8_c dl9_c dl10_c dl11_c dl12_c dl13_c dl14_c dl15_c
+ pclk_c rden_c wren_c pre_n_c foot_c we_c sarst_c vddl 0 sram_ctrl
xtclr pclk_c rden_c 0 0 vddh sae_c done_c vddl 0 sram_timer

* LOADS
* The lines as the macro loads them: 16 column peripheries and 77 um of line.
xlpre_s pre_n_s 0 cparasitic c=60f
xlpre_c pre_n_c 0 cparasitic c=60f
xlfoot_s foot_s 0 cparasitic c=30f
xlfoot_c foot_c 0 cparasitic c=30f
xlsae_s sae_s 0 cparasitic c=50f
xlsae_c sae_c 0 cparasitic c=50f

.ic v(xset.pclk_i)={vdd} v(xset.pclkb)=0 v(xclr.pclk_i)=0 v(xclr.pclkb)={vdd}

.tran 20p 40n 0 100p
.meas tran pclk_start_set find v(pclk_s) at=20p
.meas tran pre_n_set_mv max par('v(pre_n_s)*1000') from=10n to=40n
.meas tran pre_n_clear_mv max par('v(pre_n_c)*1000') from=10n to=40n
.meas tran pre_n_after_period_mv param='max(pre_n_set_mv, pre_n_clear_mv)'
.end
