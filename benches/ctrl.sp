sram_ctrl power-up from every latch state, and reads at trim codes 0 and 7
.include ../spice/sram_decoder.spice
.include ../spice/sram_colload.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice

vvddl vddl 0 {vdd}
vvdd vddh 0 {vddh}

* STIMULUS
* CLK runs at 100 MHz with edges at 2, 12, 22 and 32 ns. The power-up copies see CEN high,
* so no access may start, and the read copies see CEN low and WEN high.
vclk clk_s 0 pulse(0 {vddh} 2n 100p 100p 2.9n 10n)
vhigh high_s 0 {vddh}
xbclk clk clk_s vddh 0 sg13g2_buf_2
xbhigh high high_s vddh 0 sg13g2_buf_2

* POWER-UP COPIES
* Copy pX_Y_Z starts with the enable latches set (X = 1) or clear, and the CEN and WEN
* latches holding Y and Z. The decoder and sram_colload load every line as in the macro.
xp100 clk high high 0 0 0 0 done_n_p100 rwlr_p100
+ al0_p100 al1_p100 al2_p100 al3_p100 an0_p100 an1_p100 an2_p100 an3_p100 en_p100 enb_p100
+ pclk_p100 rden_p100 wren_p100 pre_n_p100 foot_p100 we_p100 sarst_p100 vddl 0 sram_ctrl
xtp100 pclk_p100 rden_p100 pre_n_p100 sarst_p100 0 0 0 rwlr_p100 sae_p100 done_n_p100 vddl 0 sram_timer
xdp100 al0_p100 al1_p100 al2_p100 al3_p100 an0_p100 an1_p100 an2_p100 an3_p100 rden_p100 wren_p100
+ wwl0_p100 wwl1_p100 wwl2_p100 wwl3_p100 wwl4_p100 wwl5_p100 wwl6_p100 wwl7_p100 wwl8_p100 wwl9_p100 wwl10_p100 wwl11_p100 wwl12_p100 wwl13_p100 wwl14_p100 wwl15_p100
+ rwl0_p100 rwl1_p100 rwl2_p100 rwl3_p100 rwl4_p100 rwl5_p100 rwl6_p100 rwl7_p100 rwl8_p100 rwl9_p100 rwl10_p100 rwl11_p100 rwl12_p100 rwl13_p100 rwl14_p100 rwl15_p100
+ vddl 0 sram_decoder
xlp100 wwl0_p100 wwl1_p100 wwl2_p100 wwl3_p100 wwl4_p100 wwl5_p100 wwl6_p100 wwl7_p100 wwl8_p100 wwl9_p100 wwl10_p100 wwl11_p100 wwl12_p100 wwl13_p100 wwl14_p100 wwl15_p100
+ rwl0_p100 rwl1_p100 rwl2_p100 rwl3_p100 rwl4_p100 rwl5_p100 rwl6_p100 rwl7_p100 rwl8_p100 rwl9_p100 rwl10_p100 rwl11_p100 rwl12_p100 rwl13_p100 rwl14_p100 rwl15_p100
+ foot_p100 pre_n_p100 we_p100 sae_p100 sarst_p100 en_p100 enb_p100 vddl 0 sram_colload

xp101 clk high high 0 0 0 0 done_n_p101 rwlr_p101
+ al0_p101 al1_p101 al2_p101 al3_p101 an0_p101 an1_p101 an2_p101 an3_p101 en_p101 enb_p101
+ pclk_p101 rden_p101 wren_p101 pre_n_p101 foot_p101 we_p101 sarst_p101 vddl 0 sram_ctrl
xtp101 pclk_p101 rden_p101 pre_n_p101 sarst_p101 0 0 0 rwlr_p101 sae_p101 done_n_p101 vddl 0 sram_timer
xdp101 al0_p101 al1_p101 al2_p101 al3_p101 an0_p101 an1_p101 an2_p101 an3_p101 rden_p101 wren_p101
+ wwl0_p101 wwl1_p101 wwl2_p101 wwl3_p101 wwl4_p101 wwl5_p101 wwl6_p101 wwl7_p101 wwl8_p101 wwl9_p101 wwl10_p101 wwl11_p101 wwl12_p101 wwl13_p101 wwl14_p101 wwl15_p101
+ rwl0_p101 rwl1_p101 rwl2_p101 rwl3_p101 rwl4_p101 rwl5_p101 rwl6_p101 rwl7_p101 rwl8_p101 rwl9_p101 rwl10_p101 rwl11_p101 rwl12_p101 rwl13_p101 rwl14_p101 rwl15_p101
+ vddl 0 sram_decoder
xlp101 wwl0_p101 wwl1_p101 wwl2_p101 wwl3_p101 wwl4_p101 wwl5_p101 wwl6_p101 wwl7_p101 wwl8_p101 wwl9_p101 wwl10_p101 wwl11_p101 wwl12_p101 wwl13_p101 wwl14_p101 wwl15_p101
+ rwl0_p101 rwl1_p101 rwl2_p101 rwl3_p101 rwl4_p101 rwl5_p101 rwl6_p101 rwl7_p101 rwl8_p101 rwl9_p101 rwl10_p101 rwl11_p101 rwl12_p101 rwl13_p101 rwl14_p101 rwl15_p101
+ foot_p101 pre_n_p101 we_p101 sae_p101 sarst_p101 en_p101 enb_p101 vddl 0 sram_colload

xp110 clk high high 0 0 0 0 done_n_p110 rwlr_p110
+ al0_p110 al1_p110 al2_p110 al3_p110 an0_p110 an1_p110 an2_p110 an3_p110 en_p110 enb_p110
+ pclk_p110 rden_p110 wren_p110 pre_n_p110 foot_p110 we_p110 sarst_p110 vddl 0 sram_ctrl
xtp110 pclk_p110 rden_p110 pre_n_p110 sarst_p110 0 0 0 rwlr_p110 sae_p110 done_n_p110 vddl 0 sram_timer
xdp110 al0_p110 al1_p110 al2_p110 al3_p110 an0_p110 an1_p110 an2_p110 an3_p110 rden_p110 wren_p110
+ wwl0_p110 wwl1_p110 wwl2_p110 wwl3_p110 wwl4_p110 wwl5_p110 wwl6_p110 wwl7_p110 wwl8_p110 wwl9_p110 wwl10_p110 wwl11_p110 wwl12_p110 wwl13_p110 wwl14_p110 wwl15_p110
+ rwl0_p110 rwl1_p110 rwl2_p110 rwl3_p110 rwl4_p110 rwl5_p110 rwl6_p110 rwl7_p110 rwl8_p110 rwl9_p110 rwl10_p110 rwl11_p110 rwl12_p110 rwl13_p110 rwl14_p110 rwl15_p110
+ vddl 0 sram_decoder
xlp110 wwl0_p110 wwl1_p110 wwl2_p110 wwl3_p110 wwl4_p110 wwl5_p110 wwl6_p110 wwl7_p110 wwl8_p110 wwl9_p110 wwl10_p110 wwl11_p110 wwl12_p110 wwl13_p110 wwl14_p110 wwl15_p110
+ rwl0_p110 rwl1_p110 rwl2_p110 rwl3_p110 rwl4_p110 rwl5_p110 rwl6_p110 rwl7_p110 rwl8_p110 rwl9_p110 rwl10_p110 rwl11_p110 rwl12_p110 rwl13_p110 rwl14_p110 rwl15_p110
+ foot_p110 pre_n_p110 we_p110 sae_p110 sarst_p110 en_p110 enb_p110 vddl 0 sram_colload

xp111 clk high high 0 0 0 0 done_n_p111 rwlr_p111
+ al0_p111 al1_p111 al2_p111 al3_p111 an0_p111 an1_p111 an2_p111 an3_p111 en_p111 enb_p111
+ pclk_p111 rden_p111 wren_p111 pre_n_p111 foot_p111 we_p111 sarst_p111 vddl 0 sram_ctrl
xtp111 pclk_p111 rden_p111 pre_n_p111 sarst_p111 0 0 0 rwlr_p111 sae_p111 done_n_p111 vddl 0 sram_timer
xdp111 al0_p111 al1_p111 al2_p111 al3_p111 an0_p111 an1_p111 an2_p111 an3_p111 rden_p111 wren_p111
+ wwl0_p111 wwl1_p111 wwl2_p111 wwl3_p111 wwl4_p111 wwl5_p111 wwl6_p111 wwl7_p111 wwl8_p111 wwl9_p111 wwl10_p111 wwl11_p111 wwl12_p111 wwl13_p111 wwl14_p111 wwl15_p111
+ rwl0_p111 rwl1_p111 rwl2_p111 rwl3_p111 rwl4_p111 rwl5_p111 rwl6_p111 rwl7_p111 rwl8_p111 rwl9_p111 rwl10_p111 rwl11_p111 rwl12_p111 rwl13_p111 rwl14_p111 rwl15_p111
+ vddl 0 sram_decoder
xlp111 wwl0_p111 wwl1_p111 wwl2_p111 wwl3_p111 wwl4_p111 wwl5_p111 wwl6_p111 wwl7_p111 wwl8_p111 wwl9_p111 wwl10_p111 wwl11_p111 wwl12_p111 wwl13_p111 wwl14_p111 wwl15_p111
+ rwl0_p111 rwl1_p111 rwl2_p111 rwl3_p111 rwl4_p111 rwl5_p111 rwl6_p111 rwl7_p111 rwl8_p111 rwl9_p111 rwl10_p111 rwl11_p111 rwl12_p111 rwl13_p111 rwl14_p111 rwl15_p111
+ foot_p111 pre_n_p111 we_p111 sae_p111 sarst_p111 en_p111 enb_p111 vddl 0 sram_colload

xp000 clk high high 0 0 0 0 done_n_p000 rwlr_p000
+ al0_p000 al1_p000 al2_p000 al3_p000 an0_p000 an1_p000 an2_p000 an3_p000 en_p000 enb_p000
+ pclk_p000 rden_p000 wren_p000 pre_n_p000 foot_p000 we_p000 sarst_p000 vddl 0 sram_ctrl
xtp000 pclk_p000 rden_p000 pre_n_p000 sarst_p000 0 0 0 rwlr_p000 sae_p000 done_n_p000 vddl 0 sram_timer
xdp000 al0_p000 al1_p000 al2_p000 al3_p000 an0_p000 an1_p000 an2_p000 an3_p000 rden_p000 wren_p000
+ wwl0_p000 wwl1_p000 wwl2_p000 wwl3_p000 wwl4_p000 wwl5_p000 wwl6_p000 wwl7_p000 wwl8_p000 wwl9_p000 wwl10_p000 wwl11_p000 wwl12_p000 wwl13_p000 wwl14_p000 wwl15_p000
+ rwl0_p000 rwl1_p000 rwl2_p000 rwl3_p000 rwl4_p000 rwl5_p000 rwl6_p000 rwl7_p000 rwl8_p000 rwl9_p000 rwl10_p000 rwl11_p000 rwl12_p000 rwl13_p000 rwl14_p000 rwl15_p000
+ vddl 0 sram_decoder
xlp000 wwl0_p000 wwl1_p000 wwl2_p000 wwl3_p000 wwl4_p000 wwl5_p000 wwl6_p000 wwl7_p000 wwl8_p000 wwl9_p000 wwl10_p000 wwl11_p000 wwl12_p000 wwl13_p000 wwl14_p000 wwl15_p000
+ rwl0_p000 rwl1_p000 rwl2_p000 rwl3_p000 rwl4_p000 rwl5_p000 rwl6_p000 rwl7_p000 rwl8_p000 rwl9_p000 rwl10_p000 rwl11_p000 rwl12_p000 rwl13_p000 rwl14_p000 rwl15_p000
+ foot_p000 pre_n_p000 we_p000 sae_p000 sarst_p000 en_p000 enb_p000 vddl 0 sram_colload

xp001 clk high high 0 0 0 0 done_n_p001 rwlr_p001
+ al0_p001 al1_p001 al2_p001 al3_p001 an0_p001 an1_p001 an2_p001 an3_p001 en_p001 enb_p001
+ pclk_p001 rden_p001 wren_p001 pre_n_p001 foot_p001 we_p001 sarst_p001 vddl 0 sram_ctrl
xtp001 pclk_p001 rden_p001 pre_n_p001 sarst_p001 0 0 0 rwlr_p001 sae_p001 done_n_p001 vddl 0 sram_timer
xdp001 al0_p001 al1_p001 al2_p001 al3_p001 an0_p001 an1_p001 an2_p001 an3_p001 rden_p001 wren_p001
+ wwl0_p001 wwl1_p001 wwl2_p001 wwl3_p001 wwl4_p001 wwl5_p001 wwl6_p001 wwl7_p001 wwl8_p001 wwl9_p001 wwl10_p001 wwl11_p001 wwl12_p001 wwl13_p001 wwl14_p001 wwl15_p001
+ rwl0_p001 rwl1_p001 rwl2_p001 rwl3_p001 rwl4_p001 rwl5_p001 rwl6_p001 rwl7_p001 rwl8_p001 rwl9_p001 rwl10_p001 rwl11_p001 rwl12_p001 rwl13_p001 rwl14_p001 rwl15_p001
+ vddl 0 sram_decoder
xlp001 wwl0_p001 wwl1_p001 wwl2_p001 wwl3_p001 wwl4_p001 wwl5_p001 wwl6_p001 wwl7_p001 wwl8_p001 wwl9_p001 wwl10_p001 wwl11_p001 wwl12_p001 wwl13_p001 wwl14_p001 wwl15_p001
+ rwl0_p001 rwl1_p001 rwl2_p001 rwl3_p001 rwl4_p001 rwl5_p001 rwl6_p001 rwl7_p001 rwl8_p001 rwl9_p001 rwl10_p001 rwl11_p001 rwl12_p001 rwl13_p001 rwl14_p001 rwl15_p001
+ foot_p001 pre_n_p001 we_p001 sae_p001 sarst_p001 en_p001 enb_p001 vddl 0 sram_colload

xp010 clk high high 0 0 0 0 done_n_p010 rwlr_p010
+ al0_p010 al1_p010 al2_p010 al3_p010 an0_p010 an1_p010 an2_p010 an3_p010 en_p010 enb_p010
+ pclk_p010 rden_p010 wren_p010 pre_n_p010 foot_p010 we_p010 sarst_p010 vddl 0 sram_ctrl
xtp010 pclk_p010 rden_p010 pre_n_p010 sarst_p010 0 0 0 rwlr_p010 sae_p010 done_n_p010 vddl 0 sram_timer
xdp010 al0_p010 al1_p010 al2_p010 al3_p010 an0_p010 an1_p010 an2_p010 an3_p010 rden_p010 wren_p010
+ wwl0_p010 wwl1_p010 wwl2_p010 wwl3_p010 wwl4_p010 wwl5_p010 wwl6_p010 wwl7_p010 wwl8_p010 wwl9_p010 wwl10_p010 wwl11_p010 wwl12_p010 wwl13_p010 wwl14_p010 wwl15_p010
+ rwl0_p010 rwl1_p010 rwl2_p010 rwl3_p010 rwl4_p010 rwl5_p010 rwl6_p010 rwl7_p010 rwl8_p010 rwl9_p010 rwl10_p010 rwl11_p010 rwl12_p010 rwl13_p010 rwl14_p010 rwl15_p010
+ vddl 0 sram_decoder
xlp010 wwl0_p010 wwl1_p010 wwl2_p010 wwl3_p010 wwl4_p010 wwl5_p010 wwl6_p010 wwl7_p010 wwl8_p010 wwl9_p010 wwl10_p010 wwl11_p010 wwl12_p010 wwl13_p010 wwl14_p010 wwl15_p010
+ rwl0_p010 rwl1_p010 rwl2_p010 rwl3_p010 rwl4_p010 rwl5_p010 rwl6_p010 rwl7_p010 rwl8_p010 rwl9_p010 rwl10_p010 rwl11_p010 rwl12_p010 rwl13_p010 rwl14_p010 rwl15_p010
+ foot_p010 pre_n_p010 we_p010 sae_p010 sarst_p010 en_p010 enb_p010 vddl 0 sram_colload

xp011 clk high high 0 0 0 0 done_n_p011 rwlr_p011
+ al0_p011 al1_p011 al2_p011 al3_p011 an0_p011 an1_p011 an2_p011 an3_p011 en_p011 enb_p011
+ pclk_p011 rden_p011 wren_p011 pre_n_p011 foot_p011 we_p011 sarst_p011 vddl 0 sram_ctrl
xtp011 pclk_p011 rden_p011 pre_n_p011 sarst_p011 0 0 0 rwlr_p011 sae_p011 done_n_p011 vddl 0 sram_timer
xdp011 al0_p011 al1_p011 al2_p011 al3_p011 an0_p011 an1_p011 an2_p011 an3_p011 rden_p011 wren_p011
+ wwl0_p011 wwl1_p011 wwl2_p011 wwl3_p011 wwl4_p011 wwl5_p011 wwl6_p011 wwl7_p011 wwl8_p011 wwl9_p011 wwl10_p011 wwl11_p011 wwl12_p011 wwl13_p011 wwl14_p011 wwl15_p011
+ rwl0_p011 rwl1_p011 rwl2_p011 rwl3_p011 rwl4_p011 rwl5_p011 rwl6_p011 rwl7_p011 rwl8_p011 rwl9_p011 rwl10_p011 rwl11_p011 rwl12_p011 rwl13_p011 rwl14_p011 rwl15_p011
+ vddl 0 sram_decoder
xlp011 wwl0_p011 wwl1_p011 wwl2_p011 wwl3_p011 wwl4_p011 wwl5_p011 wwl6_p011 wwl7_p011 wwl8_p011 wwl9_p011 wwl10_p011 wwl11_p011 wwl12_p011 wwl13_p011 wwl14_p011 wwl15_p011
+ rwl0_p011 rwl1_p011 rwl2_p011 rwl3_p011 rwl4_p011 rwl5_p011 rwl6_p011 rwl7_p011 rwl8_p011 rwl9_p011 rwl10_p011 rwl11_p011 rwl12_p011 rwl13_p011 rwl14_p011 rwl15_p011
+ foot_p011 pre_n_p011 we_p011 sae_p011 sarst_p011 en_p011 enb_p011 vddl 0 sram_colload

* READ COPIES
* Address 0, read in every cycle, at the fastest and the slowest trim code.
xr0 clk 0 high 0 0 0 0 done_n_r0 rwlr_r0
+ al0_r0 al1_r0 al2_r0 al3_r0 an0_r0 an1_r0 an2_r0 an3_r0 en_r0 enb_r0
+ pclk_r0 rden_r0 wren_r0 pre_n_r0 foot_r0 we_r0 sarst_r0 vddl 0 sram_ctrl
xtr0 pclk_r0 rden_r0 pre_n_r0 sarst_r0 0 0 0 rwlr_r0 sae_r0 done_n_r0 vddl 0 sram_timer
xdr0 al0_r0 al1_r0 al2_r0 al3_r0 an0_r0 an1_r0 an2_r0 an3_r0 rden_r0 wren_r0
+ wwl0_r0 wwl1_r0 wwl2_r0 wwl3_r0 wwl4_r0 wwl5_r0 wwl6_r0 wwl7_r0 wwl8_r0 wwl9_r0 wwl10_r0 wwl11_r0 wwl12_r0 wwl13_r0 wwl14_r0 wwl15_r0
+ rwl0_r0 rwl1_r0 rwl2_r0 rwl3_r0 rwl4_r0 rwl5_r0 rwl6_r0 rwl7_r0 rwl8_r0 rwl9_r0 rwl10_r0 rwl11_r0 rwl12_r0 rwl13_r0 rwl14_r0 rwl15_r0
+ vddl 0 sram_decoder
xlr0 wwl0_r0 wwl1_r0 wwl2_r0 wwl3_r0 wwl4_r0 wwl5_r0 wwl6_r0 wwl7_r0 wwl8_r0 wwl9_r0 wwl10_r0 wwl11_r0 wwl12_r0 wwl13_r0 wwl14_r0 wwl15_r0
+ rwl0_r0 rwl1_r0 rwl2_r0 rwl3_r0 rwl4_r0 rwl5_r0 rwl6_r0 rwl7_r0 rwl8_r0 rwl9_r0 rwl10_r0 rwl11_r0 rwl12_r0 rwl13_r0 rwl14_r0 rwl15_r0
+ foot_r0 pre_n_r0 we_r0 sae_r0 sarst_r0 en_r0 enb_r0 vddl 0 sram_colload

xr7 clk 0 high 0 0 0 0 done_n_r7 rwlr_r7
+ al0_r7 al1_r7 al2_r7 al3_r7 an0_r7 an1_r7 an2_r7 an3_r7 en_r7 enb_r7
+ pclk_r7 rden_r7 wren_r7 pre_n_r7 foot_r7 we_r7 sarst_r7 vddl 0 sram_ctrl
xtr7 pclk_r7 rden_r7 pre_n_r7 sarst_r7 vddl vddl vddl rwlr_r7 sae_r7 done_n_r7 vddl 0 sram_timer
xdr7 al0_r7 al1_r7 al2_r7 al3_r7 an0_r7 an1_r7 an2_r7 an3_r7 rden_r7 wren_r7
+ wwl0_r7 wwl1_r7 wwl2_r7 wwl3_r7 wwl4_r7 wwl5_r7 wwl6_r7 wwl7_r7 wwl8_r7 wwl9_r7 wwl10_r7 wwl11_r7 wwl12_r7 wwl13_r7 wwl14_r7 wwl15_r7
+ rwl0_r7 rwl1_r7 rwl2_r7 rwl3_r7 rwl4_r7 rwl5_r7 rwl6_r7 rwl7_r7 rwl8_r7 rwl9_r7 rwl10_r7 rwl11_r7 rwl12_r7 rwl13_r7 rwl14_r7 rwl15_r7
+ vddl 0 sram_decoder
xlr7 wwl0_r7 wwl1_r7 wwl2_r7 wwl3_r7 wwl4_r7 wwl5_r7 wwl6_r7 wwl7_r7 wwl8_r7 wwl9_r7 wwl10_r7 wwl11_r7 wwl12_r7 wwl13_r7 wwl14_r7 wwl15_r7
+ rwl0_r7 rwl1_r7 rwl2_r7 rwl3_r7 rwl4_r7 rwl5_r7 rwl6_r7 rwl7_r7 rwl8_r7 rwl9_r7 rwl10_r7 rwl11_r7 rwl12_r7 rwl13_r7 rwl14_r7 rwl15_r7
+ foot_r7 pre_n_r7 we_r7 sae_r7 sarst_r7 en_r7 enb_r7 vddl 0 sram_colload

* INITIAL STATES
.ic v(pclk_p100)={vdd} v(xp100.pclkb)=0 v(rden_p100)={vdd} v(xp100.rdenb)=0 v(wren_p100)={vdd} v(xp100.wrenb)=0
.ic v(xp100.xlcen.x)={vdd} v(xp100.xlwen.x)={vdd}
.ic v(pclk_p101)={vdd} v(xp101.pclkb)=0 v(rden_p101)={vdd} v(xp101.rdenb)=0 v(wren_p101)={vdd} v(xp101.wrenb)=0
.ic v(xp101.xlcen.x)={vdd} v(xp101.xlwen.x)=0
.ic v(pclk_p110)={vdd} v(xp110.pclkb)=0 v(rden_p110)={vdd} v(xp110.rdenb)=0 v(wren_p110)={vdd} v(xp110.wrenb)=0
.ic v(xp110.xlcen.x)=0 v(xp110.xlwen.x)={vdd}
.ic v(pclk_p111)={vdd} v(xp111.pclkb)=0 v(rden_p111)={vdd} v(xp111.rdenb)=0 v(wren_p111)={vdd} v(xp111.wrenb)=0
.ic v(xp111.xlcen.x)=0 v(xp111.xlwen.x)=0
.ic v(pclk_p000)=0 v(xp000.pclkb)={vdd} v(rden_p000)=0 v(xp000.rdenb)={vdd} v(wren_p000)=0 v(xp000.wrenb)={vdd}
.ic v(xp000.xlcen.x)={vdd} v(xp000.xlwen.x)={vdd}
.ic v(pclk_p001)=0 v(xp001.pclkb)={vdd} v(rden_p001)=0 v(xp001.rdenb)={vdd} v(wren_p001)=0 v(xp001.wrenb)={vdd}
.ic v(xp001.xlcen.x)={vdd} v(xp001.xlwen.x)=0
.ic v(pclk_p010)=0 v(xp010.pclkb)={vdd} v(rden_p010)=0 v(xp010.rdenb)={vdd} v(wren_p010)=0 v(xp010.wrenb)={vdd}
.ic v(xp010.xlcen.x)=0 v(xp010.xlwen.x)={vdd}
.ic v(pclk_p011)=0 v(xp011.pclkb)={vdd} v(rden_p011)=0 v(xp011.rdenb)={vdd} v(wren_p011)=0 v(xp011.wrenb)={vdd}
.ic v(xp011.xlcen.x)=0 v(xp011.xlwen.x)=0
.ic v(pclk_r0)=0 v(xr0.pclkb)={vdd} v(rden_r0)=0 v(xr0.rdenb)={vdd} v(wren_r0)=0 v(xr0.wrenb)={vdd}
.ic v(pclk_r7)=0 v(xr7.pclkb)={vdd} v(rden_r7)=0 v(xr7.rdenb)={vdd} v(wren_r7)=0 v(xr7.wrenb)={vdd}

* RUN
.tran 20p 42n 0 100p
.control
save v(pre_n_p100) v(pre_n_p101) v(pre_n_p110) v(pre_n_p111) v(pre_n_p000) v(pre_n_p001) v(pre_n_p010) v(pre_n_p011) v(sae_r0) v(done_n_r0) v(sae_r7) v(done_n_r7) v(vddl)
run

* PRECHARGE AFTER ONE PERIOD
let pre_n_after_period_mv = 0
meas tran peak_p100 max v(pre_n_p100) from=10n to=42n
let peak = peak_p100 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p101 max v(pre_n_p101) from=10n to=42n
let peak = peak_p101 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p110 max v(pre_n_p110) from=10n to=42n
let peak = peak_p110 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p111 max v(pre_n_p111) from=10n to=42n
let peak = peak_p111 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p000 max v(pre_n_p000) from=10n to=42n
let peak = peak_p000 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p001 max v(pre_n_p001) from=10n to=42n
let peak = peak_p001 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p010 max v(pre_n_p010) from=10n to=42n
let peak = peak_p010 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
meas tran peak_p011 max v(pre_n_p011) from=10n to=42n
let peak = peak_p011 * 1000
let pre_n_after_period_mv = (peak gt pre_n_after_period_mv) * peak + (peak le pre_n_after_period_mv) * pre_n_after_period_mv
print pre_n_after_period_mv

* SENSE ENABLE AND DONE IN EVERY READ
* A read counts as missed where SAE never passes VDDL/2 inside its period, or DONE_N falls
* through VDDL/2 before SAE rises through it or not at all. The first samples past the
* threshold are compared on the 20 ps print grid.
linearize
let half = vecmax(v(vddl)) / 2
let sae_missed_reads = 0
let sae_to_done_min_ps = 1e6
let stop = 1e-6
foreach code r0 r7
  foreach edge 2e-9 12e-9 22e-9 32e-9
    let inside = (time ge $edge) and (time lt $edge + 10e-9)
    let sae_up = inside and (v(sae_$code) gt half)
    let done_down = inside and (v(done_n_$code) lt half)
    let sae_at = vecmin(time * sae_up + stop * (1 - sae_up))
    let done_at = vecmin(time * done_down + stop * (1 - done_down))
    if (sae_at ge stop) or (done_at ge stop) or (done_at lt sae_at)
      let sae_missed_reads = sae_missed_reads + 1
    else
      let lag = (done_at - sae_at) * 1e12
      let sae_to_done_min_ps = (lag lt sae_to_done_min_ps) * lag + (lag ge sae_to_done_min_ps) * sae_to_done_min_ps
    end
  end
end
print sae_missed_reads
print sae_to_done_min_ps
.endc
.end
