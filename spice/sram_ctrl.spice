.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 DONE_N IDLE
+ AL0 AL1 AL2 AL3 AN0 AN1 AN2 AN3 EN ENB
+ RDEN WREN PRE_N FOOT WE SARST VDDL VSS

* LATCH ENABLE
* Open while CLK is low, WE is low at the far end of its line and both enable latches are
* reset. The reset latches stand for RDEN and WREN low: at ss_cold RDEN reaches 10% of VDDL
* 1.2 ns after its latch resets, while a new address takes 3.6 ns from EN through the
* predecoders to a row select, so no wordline driver can rise; at the fast corners an access
* ends before CLK falls. WE must be low first, so that new data never reaches a write driver
* that is still on. wc_idle, the last to rise after a write, drives the NMOS at the output end.
xqwc0 WE CLK wc_idle VDDL VSS sram_nor2x4
xqwc1 WE CLK wc_idle VDDL VSS sram_nor2x4
xleb0 wc_idle rdenb wrenb ENB VDDL VSS sram_nand3
xleb1 wc_idle rdenb wrenb ENB VDDL VSS sram_nand3
xleb2 wc_idle rdenb wrenb ENB VDDL VSS sram_nand3
xleb3 wc_idle rdenb wrenb ENB VDDL VSS sram_nand3
xlee0 ENB EN VDDL VSS sram_inv16

* INPUT LATCHES
xlcen CEN EN ENB cen_l sel VDDL VSS sram_latch
xlwen WEN EN ENB wen_l wen_ln VDDL VSS sram_latch
xla0 A0 EN ENB AL0 AN0 VDDL VSS sram_latch
xla1 A1 EN ENB AL1 AN1 VDDL VSS sram_latch
xla2 A2 EN ENB AL2 AN2 VDDL VSS sram_latch
xla3 A3 EN ENB AL3 AN3 VDDL VSS sram_latch

* ACCESS SELECT
xsa cen_l hold sel_a VDDL VSS sram_nor2x4
xrq sel_a wen_l rdsel_n VDDL VSS sram_nand2x4
xwq sel_a wen_ln wrsel_n VDDL VSS sram_nand2x4

* HOLD-OFF
* Set by DONE during an access and cleared once the latches open, so an edge that comes
* before they do, as after some power-up states, starts nothing from a stale select.
xhs DONE_N rw_low hold_set VDDL VSS sram_nor2
xh0 EN hold_b hold VDDL VSS sram_nor2
xh1 hold_set hold hold_b VDDL VSS sram_nor2

* SET PULSES
* The hold-off falls last of ckpc's inputs, so it drives the PMOS at the output end.
xck1 CLK ck1 VDDL VSS sram_inv
xck2 ck1 ck2 VDDL VSS sram_inv
xck3 ck2 ck3 VDDL VSS sram_inv
xck4 ck3 ck4 VDDL VSS sram_inv4
xckpc0 hold cen_l ck4 ckpc VDDL VSS sram_nor3
xckrd0 ck4 rdsel_n ckrd VDDL VSS sram_nor2x4
xckwr0 ck4 wrsel_n ckwr VDDL VSS sram_nor2x4
xsetpr CLK ckpc setpr_n VDDL VSS sram_nand2x4
xsetrd CLK ckrd setrd_n VDDL VSS sram_nand2x4
xsetrdb CLK ckrd setrd_n VDDL VSS sram_nand2x4
xsetwr CLK ckwr setwr_n VDDL VSS sram_nand2x4
xsetwrb CLK ckwr setwr_n VDDL VSS sram_nand2x4

* ENABLE LATCHES
* DONE_N resets both directly. Two set gates and six output gates per line, the fastest
* set at ss_cold of the sizes tried. Four reset gates a line, so that the lines fall soon
* after DONE at ss_cold with their wire.
xrd0 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd1 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd2 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd3 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd4 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd5 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrdr0 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xrdr1 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xrdr2 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xrdr3 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xwr0 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr1 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr2 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr3 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr4 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr5 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwrr0 DONE_N WREN wrenb VDDL VSS sram_nand2x4
xwrr1 DONE_N WREN wrenb VDDL VSS sram_nand2x4
xwrr2 DONE_N WREN wrenb VDDL VSS sram_nand2x4
xwrr3 DONE_N WREN wrenb VDDL VSS sram_nand2x4

* PRECHARGE
* Back on only once IDLE from the timer says that the replica wordline, which falls last of
* every wordline, and WE are low. Five gates, so that PRE_N falls fast enough into the 16
* columns' precharge gates and its line for the bitlines to recover before the next edge at
* ss_cold.
xql0 RDEN WREN rw_low VDDL VSS sram_nor2x4
xpre0 setpr_n rw_low IDLE PRE_N VDDL VSS sram_nand3
xpre1 setpr_n rw_low IDLE PRE_N VDDL VSS sram_nand3
xpre2 setpr_n rw_low IDLE PRE_N VDDL VSS sram_nand3
xpre3 setpr_n rw_low IDLE PRE_N VDDL VSS sram_nand3
xpre4 setpr_n rw_low IDLE PRE_N VDDL VSS sram_nand3

* SENSE AMPLIFIER RESET
* Released while RDEN is high and back three stages after it falls, which covers
* regeneration and the level converter flip. Its release also frees the sense enable
* driver, so two x16 inverters drive it: with one, SAE fired late at ss_cold.
xsr1 RDEN sr1 VDDL VSS sram_inv4
xsr2 sr1 sr2 VDDL VSS sram_inv16
xsr3 sr2 SARST VDDL VSS sram_inv16
xsr4 sr2 SARST VDDL VSS sram_inv16

* WRITE
* FOOT returns three stages after DONE_N, one before WWL falls, so the new state
* regenerates against a grounded latch. The two inverters of DONE_N load nothing else.
* Three gates a stage for WE, whose fall after a write opens the input latches.
xwn0 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwn1 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwn2 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwd0 we_n WE VDDL VSS sram_inv16
xwd1 we_n WE VDDL VSS sram_inv16
xwd2 we_n WE VDDL VSS sram_inv16
xfd1 DONE_N fd1 VDDL VSS sram_inv
xfd2 fd1 done_nd VDDL VSS sram_inv4
xft WREN done_nd FOOT VDDL VSS sram_nand2x4

* WIRE ESTIMATES, typed by scripts/wire_estimates.py; run it, do not edit by hand.
* Rule: 0.32 fF/um of Metal1, 0.35 fF/um of Metal2 or Metal3; a local net
* 3 um of Metal1 for each pin in the block plus 3 um (design notes, Wire estimates).
* Route: input pins from the macro's lower edge up to their latches, 15 um, 5.25f a net
xcr_clk CLK VSS cparasitic c=5.25f
xcr_cen CEN VSS cparasitic c=5.25f
xcr_wen WEN VSS cparasitic c=5.25f
xcr_a0 A0 VSS cparasitic c=5.25f
xcr_a1 A1 VSS cparasitic c=5.25f
xcr_a2 A2 VSS cparasitic c=5.25f
xcr_a3 A3 VSS cparasitic c=5.25f
* Local nets: pins in the block
xcl_a0 A0 VSS cparasitic c=1.92f
xcl_a1 A1 VSS cparasitic c=1.92f
xcl_a2 A2 VSS cparasitic c=1.92f
xcl_a3 A3 VSS cparasitic c=1.92f
xcl_al0 AL0 VSS cparasitic c=1.92f
xcl_al1 AL1 VSS cparasitic c=1.92f
xcl_al2 AL2 VSS cparasitic c=1.92f
xcl_al3 AL3 VSS cparasitic c=1.92f
xcl_an0 AN0 VSS cparasitic c=1.92f
xcl_an1 AN1 VSS cparasitic c=1.92f
xcl_an2 AN2 VSS cparasitic c=1.92f
xcl_an3 AN3 VSS cparasitic c=1.92f
xcl_cen CEN VSS cparasitic c=1.92f
xcl_clk CLK VSS cparasitic c=8.64f
xcl_done_n DONE_N VSS cparasitic c=13.44f
xcl_en EN VSS cparasitic c=8.64f
xcl_enb ENB VSS cparasitic c=11.52f
xcl_foot FOOT VSS cparasitic c=1.92f
xcl_idle IDLE VSS cparasitic c=5.76f
xcl_pre_n PRE_N VSS cparasitic c=5.76f
xcl_rden RDEN VSS cparasitic c=12.48f
xcl_sarst SARST VSS cparasitic c=2.88f
xcl_we WE VSS cparasitic c=5.76f
xcl_wen WEN VSS cparasitic c=1.92f
xcl_wren WREN VSS cparasitic c=15.36f
xcl_cen_l cen_l VSS cparasitic c=3.84f
xcl_ck1 ck1 VSS cparasitic c=2.88f
xcl_ck2 ck2 VSS cparasitic c=2.88f
xcl_ck3 ck3 VSS cparasitic c=2.88f
xcl_ck4 ck4 VSS cparasitic c=4.8f
xcl_ckpc ckpc VSS cparasitic c=2.88f
xcl_ckrd ckrd VSS cparasitic c=3.84f
xcl_ckwr ckwr VSS cparasitic c=3.84f
xcl_done_nd done_nd VSS cparasitic c=2.88f
xcl_fd1 fd1 VSS cparasitic c=2.88f
xcl_hold hold VSS cparasitic c=4.8f
xcl_hold_b hold_b VSS cparasitic c=2.88f
xcl_hold_set hold_set VSS cparasitic c=2.88f
xcl_rdenb rdenb VSS cparasitic c=14.4f
xcl_rdsel_n rdsel_n VSS cparasitic c=2.88f
xcl_rw_low rw_low VSS cparasitic c=7.68f
xcl_sel sel VSS cparasitic c=1.92f
xcl_sel_a sel_a VSS cparasitic c=3.84f
xcl_setpr_n setpr_n VSS cparasitic c=6.72f
xcl_setrd_n setrd_n VSS cparasitic c=8.64f
xcl_setwr_n setwr_n VSS cparasitic c=8.64f
xcl_sr1 sr1 VSS cparasitic c=2.88f
xcl_sr2 sr2 VSS cparasitic c=3.84f
xcl_wc_idle wc_idle VSS cparasitic c=6.72f
xcl_we_n we_n VSS cparasitic c=6.72f
xcl_wen_l wen_l VSS cparasitic c=2.88f
xcl_wen_ln wen_ln VSS cparasitic c=2.88f
xcl_wrenb wrenb VSS cparasitic c=14.4f
xcl_wrsel_n wrsel_n VSS cparasitic c=2.88f
* END OF WIRE ESTIMATES
.ends sram_ctrl
