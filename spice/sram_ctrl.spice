.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 DONE_N RWLR
+ AL0 AL1 AL2 AL3 AN0 AN1 AN2 AN3 EN ENB
+ RDEN WREN PRE_N FOOT WE SARST VDDL VSS

* LATCH ENABLE
* Open while CLK is low and RDEN, WREN and WE are low at the far ends of their lines. With
* its enable low no wordline driver can rise, so the next address may pass early.
xqrw0 RDEN WREN rw_idle VDDL VSS sram_nor2x4
xqrw1 RDEN WREN rw_idle VDDL VSS sram_nor2x4
xqwc0 WE CLK wc_idle VDDL VSS sram_nor2x4
xqwc1 WE CLK wc_idle VDDL VSS sram_nor2x4
xleb0 rw_idle wc_idle ENB VDDL VSS sram_nand2x4
xleb1 rw_idle wc_idle ENB VDDL VSS sram_nand2x4
xleb2 rw_idle wc_idle ENB VDDL VSS sram_nand2x4
xlee0 ENB EN VDDL VSS sram_inv16
xcen EN VSS cparasitic c=10f
xcenb ENB VSS cparasitic c=10f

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
xcck1 ck1 VSS cparasitic c=3f
xcck2 ck2 VSS cparasitic c=3f
xcck3 ck3 VSS cparasitic c=3f
xcck4 ck4 VSS cparasitic c=3f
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
* set at ss_cold of the sizes tried.
xrd0 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd1 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd2 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd3 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd4 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd5 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrdr0 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xrdr1 DONE_N RDEN rdenb VDDL VSS sram_nand2x4
xwr0 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr1 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr2 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr3 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr4 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr5 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwrr0 DONE_N WREN wrenb VDDL VSS sram_nand2x4
xwrr1 DONE_N WREN wrenb VDDL VSS sram_nand2x4

* PRECHARGE
* Back on only once the replica wordline, which falls last of every wordline, and WE are low
xidle0 RWLR WE idle VDDL VSS sram_nor2x4
xql0 RDEN WREN rw_low VDDL VSS sram_nor2x4
xpre0 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre1 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre2 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre3 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3

* SENSE AMPLIFIER RESET
* Released while RDEN is high and back three stages after it falls, which covers
* regeneration and the level converter flip
xsr1 RDEN sr1 VDDL VSS sram_inv4
xsr2 sr1 sr2 VDDL VSS sram_inv16
xsr3 sr2 SARST VDDL VSS sram_inv16
xsr4 sr2 SARST VDDL VSS sram_inv16

* WRITE
* FOOT returns three stages after DONE_N, one before WWL falls, so the new state
* regenerates against a grounded latch. The two inverters of DONE_N load nothing else.
xwn0 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwn1 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwd0 we_n WE VDDL VSS sram_inv16
xwd1 we_n WE VDDL VSS sram_inv16
xfd1 DONE_N fd1 VDDL VSS sram_inv
xfd2 fd1 done_nd VDDL VSS sram_inv4
xft WREN done_nd FOOT VDDL VSS sram_nand2x4
.ends sram_ctrl
