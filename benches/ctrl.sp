sram_ctrl power-up from every latch state, and reads at trim codes 0 and 7
.include ../spice/sram_decload.spice
.include ../spice/sram_colload.spice
.include ../spice/sram_timer.spice
.include ../spice/sram_ctrl.spice
.include ../spice/sram_din.spice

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
* latches holding Y and Z. The decoder's enable gates, sram_colload and the data latches load
* every line as in the macro. No wordline is driven here, so the wordline gates of sram_colload are tied
* low.
xp100 clk high high 0 0 0 0 done_n_p100 idle_p100
+ al0_p100 al1_p100 al2_p100 al3_p100 an0_p100 an1_p100 an2_p100 an3_p100 en_p100 enb_p100
+ rden_p100 wren_p100 pre_n_p100 foot_p100 we_p100 sarst_p100 vddl 0 sram_ctrl
xtp100 rden_p100 wren_p100 we_p100 pre_n_p100 sarst_p100 0 0 0 rwlr_p100 idle_p100 sae_p100 done_n_p100 vddl 0 sram_timer
xdp100 rden_p100 wren_p100 vddl 0 sram_decload
xlp100 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p100 pre_n_p100 we_p100 sae_p100 sarst_p100 vddl 0 sram_colload
xnp100 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p100 enb_p100
+ dl0_p100 dl1_p100 dl2_p100 dl3_p100 dl4_p100 dl5_p100 dl6_p100 dl7_p100 dl8_p100 dl9_p100 dl10_p100 dl11_p100 dl12_p100 dl13_p100 dl14_p100 dl15_p100 vddl 0 sram_din

xp101 clk high high 0 0 0 0 done_n_p101 idle_p101
+ al0_p101 al1_p101 al2_p101 al3_p101 an0_p101 an1_p101 an2_p101 an3_p101 en_p101 enb_p101
+ rden_p101 wren_p101 pre_n_p101 foot_p101 we_p101 sarst_p101 vddl 0 sram_ctrl
xtp101 rden_p101 wren_p101 we_p101 pre_n_p101 sarst_p101 0 0 0 rwlr_p101 idle_p101 sae_p101 done_n_p101 vddl 0 sram_timer
xdp101 rden_p101 wren_p101 vddl 0 sram_decload
xlp101 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p101 pre_n_p101 we_p101 sae_p101 sarst_p101 vddl 0 sram_colload
xnp101 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p101 enb_p101
+ dl0_p101 dl1_p101 dl2_p101 dl3_p101 dl4_p101 dl5_p101 dl6_p101 dl7_p101 dl8_p101 dl9_p101 dl10_p101 dl11_p101 dl12_p101 dl13_p101 dl14_p101 dl15_p101 vddl 0 sram_din

xp110 clk high high 0 0 0 0 done_n_p110 idle_p110
+ al0_p110 al1_p110 al2_p110 al3_p110 an0_p110 an1_p110 an2_p110 an3_p110 en_p110 enb_p110
+ rden_p110 wren_p110 pre_n_p110 foot_p110 we_p110 sarst_p110 vddl 0 sram_ctrl
xtp110 rden_p110 wren_p110 we_p110 pre_n_p110 sarst_p110 0 0 0 rwlr_p110 idle_p110 sae_p110 done_n_p110 vddl 0 sram_timer
xdp110 rden_p110 wren_p110 vddl 0 sram_decload
xlp110 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p110 pre_n_p110 we_p110 sae_p110 sarst_p110 vddl 0 sram_colload
xnp110 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p110 enb_p110
+ dl0_p110 dl1_p110 dl2_p110 dl3_p110 dl4_p110 dl5_p110 dl6_p110 dl7_p110 dl8_p110 dl9_p110 dl10_p110 dl11_p110 dl12_p110 dl13_p110 dl14_p110 dl15_p110 vddl 0 sram_din

xp111 clk high high 0 0 0 0 done_n_p111 idle_p111
+ al0_p111 al1_p111 al2_p111 al3_p111 an0_p111 an1_p111 an2_p111 an3_p111 en_p111 enb_p111
+ rden_p111 wren_p111 pre_n_p111 foot_p111 we_p111 sarst_p111 vddl 0 sram_ctrl
xtp111 rden_p111 wren_p111 we_p111 pre_n_p111 sarst_p111 0 0 0 rwlr_p111 idle_p111 sae_p111 done_n_p111 vddl 0 sram_timer
xdp111 rden_p111 wren_p111 vddl 0 sram_decload
xlp111 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p111 pre_n_p111 we_p111 sae_p111 sarst_p111 vddl 0 sram_colload
xnp111 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p111 enb_p111
+ dl0_p111 dl1_p111 dl2_p111 dl3_p111 dl4_p111 dl5_p111 dl6_p111 dl7_p111 dl8_p111 dl9_p111 dl10_p111 dl11_p111 dl12_p111 dl13_p111 dl14_p111 dl15_p111 vddl 0 sram_din

xp000 clk high high 0 0 0 0 done_n_p000 idle_p000
+ al0_p000 al1_p000 al2_p000 al3_p000 an0_p000 an1_p000 an2_p000 an3_p000 en_p000 enb_p000
+ rden_p000 wren_p000 pre_n_p000 foot_p000 we_p000 sarst_p000 vddl 0 sram_ctrl
xtp000 rden_p000 wren_p000 we_p000 pre_n_p000 sarst_p000 0 0 0 rwlr_p000 idle_p000 sae_p000 done_n_p000 vddl 0 sram_timer
xdp000 rden_p000 wren_p000 vddl 0 sram_decload
xlp000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p000 pre_n_p000 we_p000 sae_p000 sarst_p000 vddl 0 sram_colload
xnp000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p000 enb_p000
+ dl0_p000 dl1_p000 dl2_p000 dl3_p000 dl4_p000 dl5_p000 dl6_p000 dl7_p000 dl8_p000 dl9_p000 dl10_p000 dl11_p000 dl12_p000 dl13_p000 dl14_p000 dl15_p000 vddl 0 sram_din

xp001 clk high high 0 0 0 0 done_n_p001 idle_p001
+ al0_p001 al1_p001 al2_p001 al3_p001 an0_p001 an1_p001 an2_p001 an3_p001 en_p001 enb_p001
+ rden_p001 wren_p001 pre_n_p001 foot_p001 we_p001 sarst_p001 vddl 0 sram_ctrl
xtp001 rden_p001 wren_p001 we_p001 pre_n_p001 sarst_p001 0 0 0 rwlr_p001 idle_p001 sae_p001 done_n_p001 vddl 0 sram_timer
xdp001 rden_p001 wren_p001 vddl 0 sram_decload
xlp001 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p001 pre_n_p001 we_p001 sae_p001 sarst_p001 vddl 0 sram_colload
xnp001 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p001 enb_p001
+ dl0_p001 dl1_p001 dl2_p001 dl3_p001 dl4_p001 dl5_p001 dl6_p001 dl7_p001 dl8_p001 dl9_p001 dl10_p001 dl11_p001 dl12_p001 dl13_p001 dl14_p001 dl15_p001 vddl 0 sram_din

xp010 clk high high 0 0 0 0 done_n_p010 idle_p010
+ al0_p010 al1_p010 al2_p010 al3_p010 an0_p010 an1_p010 an2_p010 an3_p010 en_p010 enb_p010
+ rden_p010 wren_p010 pre_n_p010 foot_p010 we_p010 sarst_p010 vddl 0 sram_ctrl
xtp010 rden_p010 wren_p010 we_p010 pre_n_p010 sarst_p010 0 0 0 rwlr_p010 idle_p010 sae_p010 done_n_p010 vddl 0 sram_timer
xdp010 rden_p010 wren_p010 vddl 0 sram_decload
xlp010 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p010 pre_n_p010 we_p010 sae_p010 sarst_p010 vddl 0 sram_colload
xnp010 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p010 enb_p010
+ dl0_p010 dl1_p010 dl2_p010 dl3_p010 dl4_p010 dl5_p010 dl6_p010 dl7_p010 dl8_p010 dl9_p010 dl10_p010 dl11_p010 dl12_p010 dl13_p010 dl14_p010 dl15_p010 vddl 0 sram_din

xp011 clk high high 0 0 0 0 done_n_p011 idle_p011
+ al0_p011 al1_p011 al2_p011 al3_p011 an0_p011 an1_p011 an2_p011 an3_p011 en_p011 enb_p011
+ rden_p011 wren_p011 pre_n_p011 foot_p011 we_p011 sarst_p011 vddl 0 sram_ctrl
xtp011 rden_p011 wren_p011 we_p011 pre_n_p011 sarst_p011 0 0 0 rwlr_p011 idle_p011 sae_p011 done_n_p011 vddl 0 sram_timer
xdp011 rden_p011 wren_p011 vddl 0 sram_decload
xlp011 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_p011 pre_n_p011 we_p011 sae_p011 sarst_p011 vddl 0 sram_colload
xnp011 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_p011 enb_p011
+ dl0_p011 dl1_p011 dl2_p011 dl3_p011 dl4_p011 dl5_p011 dl6_p011 dl7_p011 dl8_p011 dl9_p011 dl10_p011 dl11_p011 dl12_p011 dl13_p011 dl14_p011 dl15_p011 vddl 0 sram_din

* READ COPIES
* Address 0, read in every cycle, at the fastest and the slowest trim code.
xr0 clk 0 high 0 0 0 0 done_n_r0 idle_r0
+ al0_r0 al1_r0 al2_r0 al3_r0 an0_r0 an1_r0 an2_r0 an3_r0 en_r0 enb_r0
+ rden_r0 wren_r0 pre_n_r0 foot_r0 we_r0 sarst_r0 vddl 0 sram_ctrl
xtr0 rden_r0 wren_r0 we_r0 pre_n_r0 sarst_r0 0 0 0 rwlr_r0 idle_r0 sae_r0 done_n_r0 vddl 0 sram_timer
xdr0 rden_r0 wren_r0 vddl 0 sram_decload
xlr0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_r0 pre_n_r0 we_r0 sae_r0 sarst_r0 vddl 0 sram_colload
xnr0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_r0 enb_r0
+ dl0_r0 dl1_r0 dl2_r0 dl3_r0 dl4_r0 dl5_r0 dl6_r0 dl7_r0 dl8_r0 dl9_r0 dl10_r0 dl11_r0 dl12_r0 dl13_r0 dl14_r0 dl15_r0 vddl 0 sram_din

xr7 clk 0 high 0 0 0 0 done_n_r7 idle_r7
+ al0_r7 al1_r7 al2_r7 al3_r7 an0_r7 an1_r7 an2_r7 an3_r7 en_r7 enb_r7
+ rden_r7 wren_r7 pre_n_r7 foot_r7 we_r7 sarst_r7 vddl 0 sram_ctrl
xtr7 rden_r7 wren_r7 we_r7 pre_n_r7 sarst_r7 vddl vddl vddl rwlr_r7 idle_r7 sae_r7 done_n_r7 vddl 0 sram_timer
xdr7 rden_r7 wren_r7 vddl 0 sram_decload
xlr7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ foot_r7 pre_n_r7 we_r7 sae_r7 sarst_r7 vddl 0 sram_colload
xnr7 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 en_r7 enb_r7
+ dl0_r7 dl1_r7 dl2_r7 dl3_r7 dl4_r7 dl5_r7 dl6_r7 dl7_r7 dl8_r7 dl9_r7 dl10_r7 dl11_r7 dl12_r7 dl13_r7 dl14_r7 dl15_r7 vddl 0 sram_din

* INITIAL STATES
.ic v(rden_p100)={vdd} v(xp100.rdenb)=0 v(wren_p100)={vdd} v(xp100.wrenb)=0
.ic v(xp100.xlcen.x)={vdd} v(xp100.xlwen.x)={vdd}
.ic v(rden_p101)={vdd} v(xp101.rdenb)=0 v(wren_p101)={vdd} v(xp101.wrenb)=0
.ic v(xp101.xlcen.x)={vdd} v(xp101.xlwen.x)=0
.ic v(rden_p110)={vdd} v(xp110.rdenb)=0 v(wren_p110)={vdd} v(xp110.wrenb)=0
.ic v(xp110.xlcen.x)=0 v(xp110.xlwen.x)={vdd}
.ic v(rden_p111)={vdd} v(xp111.rdenb)=0 v(wren_p111)={vdd} v(xp111.wrenb)=0
.ic v(xp111.xlcen.x)=0 v(xp111.xlwen.x)=0
.ic v(rden_p000)=0 v(xp000.rdenb)={vdd} v(wren_p000)=0 v(xp000.wrenb)={vdd}
.ic v(xp000.xlcen.x)={vdd} v(xp000.xlwen.x)={vdd}
.ic v(rden_p001)=0 v(xp001.rdenb)={vdd} v(wren_p001)=0 v(xp001.wrenb)={vdd}
.ic v(xp001.xlcen.x)={vdd} v(xp001.xlwen.x)=0
.ic v(rden_p010)=0 v(xp010.rdenb)={vdd} v(wren_p010)=0 v(xp010.wrenb)={vdd}
.ic v(xp010.xlcen.x)=0 v(xp010.xlwen.x)={vdd}
.ic v(rden_p011)=0 v(xp011.rdenb)={vdd} v(wren_p011)=0 v(xp011.wrenb)={vdd}
.ic v(xp011.xlcen.x)=0 v(xp011.xlwen.x)=0
.ic v(rden_r0)=0 v(xr0.rdenb)={vdd} v(wren_r0)=0 v(xr0.wrenb)={vdd}
.ic v(rden_r7)=0 v(xr7.rdenb)={vdd} v(wren_r7)=0 v(xr7.wrenb)={vdd}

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
