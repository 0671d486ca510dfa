.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 DONE_N RWLR
+ AL0 AL1 AL2 AL3 AN0 AN1 AN2 AN3 EN ENB
+ PCLK RDEN WREN PRE_N FOOT WE SARST VDDL VSS

* LATCH ENABLE
* Open only while CLK is low and RDEN, WREN and WE are low at the far ends of their lines.
* With its enable low no wordline driver can rise, so the next address may pass the
* latches and the decoder while the wordlines are still falling. The lows meet in a NAND,
* as in the precharge enable, because a NOR3 held the latches shut to 8.2 ns at ss_cold.
xqr RDEN rden_low VDDL VSS sram_inv4
xqw WREN wren_low VDDL VSS sram_inv4
xbusy rden_low wren_low we_low busy VDDL VSS sram_nand3
xlen CLK busy len VDDL VSS sram_nor2x4
xleb len ENB VDDL VSS sram_inv16
xlee ENB EN VDDL VSS sram_inv16
xcen EN VSS cparasitic c=10f
xcenb ENB VSS cparasitic c=10f

* INPUT LATCHES
* The data latches are a block of their own on the same EN and ENB.
xlcen CEN EN ENB cen_l sel VDDL VSS sram_latch
xlwen WEN EN ENB wen_l wen_ln VDDL VSS sram_latch
xla0 A0 EN ENB AL0 AN0 VDDL VSS sram_latch
xla1 A1 EN ENB AL1 AN1 VDDL VSS sram_latch
xla2 A2 EN ENB AL2 AN2 VDDL VSS sram_latch
xla3 A3 EN ENB AL3 AN3 VDDL VSS sram_latch

* ACCESS SELECT
* Settled from the latches during the low phase, off the timed path.
xrq sel wen_l rdsel_n VDDL VSS sram_nand2
xwq sel wen_ln wrsel_n VDDL VSS sram_nand2

* SET PULSES
* A pulse from the rising CLK edge while the delayed CLK is still low. The select enters
* on the delayed side, so CLK meets one gate before each enable latch.
xck1 CLK ck1 VDDL VSS sram_inv
xck2 ck1 ck2 VDDL VSS sram_inv
xck3 ck2 ck3 VDDL VSS sram_inv4
xck4 ck3 ck4 VDDL VSS sram_inv16
xcck1 ck1 VSS cparasitic c=3f
xcck2 ck2 VSS cparasitic c=3f
xcck3 ck3 VSS cparasitic c=3f
xcck4 ck4 VSS cparasitic c=3f
xckpc ck4 cen_l ckpc VDDL VSS sram_nor2x4
xckrd ck4 rdsel_n ckrd VDDL VSS sram_nor2x4
xckwr ck4 wrsel_n ckwr VDDL VSS sram_nor2x4
xsetpc CLK ckpc setpc_n VDDL VSS sram_nand2x4
xsetpr CLK ckpc setpr_n VDDL VSS sram_nand2x4
xsetrd CLK ckrd setrd_n VDDL VSS sram_nand2x4
xsetwr CLK ckwr setwr_n VDDL VSS sram_nand2x4

* ENABLE LATCHES
* PCLK, RDEN and WREN are set-reset latches of the same size, each driving its own line,
* so PCLK is the copy of RDEN that starts the replica wordline in every access. DONE_N
* resets all three directly. RDEN and WREN also reset whenever PCLK is clear, so no
* power-up state can leave one set without the replica that ends it. Two reset gates in
* parallel drive the four output gates of each latch.
xpc0 setpc_n pclkb PCLK VDDL VSS sram_nand2x4
xpc1 setpc_n pclkb PCLK VDDL VSS sram_nand2x4
xpc2 setpc_n pclkb PCLK VDDL VSS sram_nand2x4
xpc3 setpc_n pclkb PCLK VDDL VSS sram_nand2x4
xpcr0 DONE_N PCLK VDDL pclkb VDDL VSS sram_nand3
xpcr1 DONE_N PCLK VDDL pclkb VDDL VSS sram_nand3
xrd0 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd1 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd2 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrd3 setrd_n rdenb RDEN VDDL VSS sram_nand2x4
xrdr0 DONE_N RDEN PCLK rdenb VDDL VSS sram_nand3
xrdr1 DONE_N RDEN PCLK rdenb VDDL VSS sram_nand3
xwr0 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr1 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr2 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwr3 setwr_n wrenb WREN VDDL VSS sram_nand2x4
xwrr0 DONE_N WREN PCLK wrenb VDDL VSS sram_nand3
xwrr1 DONE_N WREN PCLK wrenb VDDL VSS sram_nand3

* PRECHARGE
* Off from the set pulse, and back on only once PCLK, the replica wordline and WE are all
* low. The replica wordline has a read wordline's load, heavier than a write wordline's,
* so it falls last of every wordline. The three lows meet in a NAND because a stack of
* three PMOS at ss_cold took 1.5 ns to follow the replica wordline down.
xidp PCLK pclk_low VDDL VSS sram_inv4
xidr RWLR rwlr_low VDDL VSS sram_inv4
xidw WE we_low VDDL VSS sram_inv4
xidle0 pclk_low rwlr_low we_low idle_n VDDL VSS sram_nand3
xidle1 pclk_low rwlr_low we_low idle_n VDDL VSS sram_nand3
xidc idle_n idle VDDL VSS sram_inv16
xpre0 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre1 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre2 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre3 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre4 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre5 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre6 setpr_n idle PRE_N VDDL VSS sram_nand2x4
xpre7 setpr_n idle PRE_N VDDL VSS sram_nand2x4

* SENSE AMPLIFIER RESET
* Released while RDEN is high. The reset returns three stages after RDEN falls, six after
* SAE, which covers regeneration and the level converter flip. Each stage is about a
* fan-out of four, because minimum first stages released SARST 2.2 ns after RDEN at ss_cold
* and held SAE back at code 0.
xsr1 RDEN sr1 VDDL VSS sram_inv4
xsr2 sr1 sr2 VDDL VSS sram_inv16
xsr3 sr2 SARST VDDL VSS sram_inv16
xsr4 sr2 SARST VDDL VSS sram_inv16
xsr5 sr2 SARST VDDL VSS sram_inv16
xsr6 sr2 SARST VDDL VSS sram_inv16

* WRITE
* FOOT comes back on one stage after DONE_N, while WWL is still high, so the new state
* regenerates against a grounded latch before the wordline falls. WE falls with WREN.
xwe0 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwe1 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwe2 we_n WE VDDL VSS sram_inv16
xwe3 we_n WE VDDL VSS sram_inv16
xwe4 we_n WE VDDL VSS sram_inv16
xwe5 we_n WE VDDL VSS sram_inv16
xft WREN DONE_N FOOT VDDL VSS sram_nand2x4
.ends sram_ctrl

.subckt sram_din D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 EN ENB
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDL VSS
xld0 D0 EN ENB DL0 dn0 VDDL VSS sram_latch
xld1 D1 EN ENB DL1 dn1 VDDL VSS sram_latch
xld2 D2 EN ENB DL2 dn2 VDDL VSS sram_latch
xld3 D3 EN ENB DL3 dn3 VDDL VSS sram_latch
xld4 D4 EN ENB DL4 dn4 VDDL VSS sram_latch
xld5 D5 EN ENB DL5 dn5 VDDL VSS sram_latch
xld6 D6 EN ENB DL6 dn6 VDDL VSS sram_latch
xld7 D7 EN ENB DL7 dn7 VDDL VSS sram_latch
xld8 D8 EN ENB DL8 dn8 VDDL VSS sram_latch
xld9 D9 EN ENB DL9 dn9 VDDL VSS sram_latch
xld10 D10 EN ENB DL10 dn10 VDDL VSS sram_latch
xld11 D11 EN ENB DL11 dn11 VDDL VSS sram_latch
xld12 D12 EN ENB DL12 dn12 VDDL VSS sram_latch
xld13 D13 EN ENB DL13 dn13 VDDL VSS sram_latch
xld14 D14 EN ENB DL14 dn14 VDDL VSS sram_latch
xld15 D15 EN ENB DL15 dn15 VDDL VSS sram_latch
.ends sram_din
