.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DONE
+ AL0 AL1 AL2 AL3 AN0 AN1 AN2 AN3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ PCLK RDEN WREN PRE_N FOOT WE SARST VDDL VSS

* LATCH ENABLE
* Open only while CLK is low and PCLK has fallen, so inputs that change right after the
* hold time never reach an access still running. The wordlines and WE fall within two
* stages of PCLK, well before a new address or data word can pass the latches and the
* decoder.
xlen CLK PCLK len VDDL VSS sram_nor2x4
xleb len enb VDDL VSS sram_inv4
xlee enb en VDDL VSS sram_inv4
xcen en VSS cparasitic c=10f
xcenb enb VSS cparasitic c=10f

* INPUT LATCHES
xlcen CEN en enb cen_l sel VDDL VSS sram_latch
xlwen WEN en enb wen_l wen_ln VDDL VSS sram_latch
xla0 A0 en enb AL0 AN0 VDDL VSS sram_latch
xla1 A1 en enb AL1 AN1 VDDL VSS sram_latch
xla2 A2 en enb AL2 AN2 VDDL VSS sram_latch
xla3 A3 en enb AL3 AN3 VDDL VSS sram_latch
xld0 D0 en enb DL0 dn0 VDDL VSS sram_latch
xld1 D1 en enb DL1 dn1 VDDL VSS sram_latch
xld2 D2 en enb DL2 dn2 VDDL VSS sram_latch
xld3 D3 en enb DL3 dn3 VDDL VSS sram_latch
xld4 D4 en enb DL4 dn4 VDDL VSS sram_latch
xld5 D5 en enb DL5 dn5 VDDL VSS sram_latch
xld6 D6 en enb DL6 dn6 VDDL VSS sram_latch
xld7 D7 en enb DL7 dn7 VDDL VSS sram_latch
xld8 D8 en enb DL8 dn8 VDDL VSS sram_latch
xld9 D9 en enb DL9 dn9 VDDL VSS sram_latch
xld10 D10 en enb DL10 dn10 VDDL VSS sram_latch
xld11 D11 en enb DL11 dn11 VDDL VSS sram_latch
xld12 D12 en enb DL12 dn12 VDDL VSS sram_latch
xld13 D13 en enb DL13 dn13 VDDL VSS sram_latch
xld14 D14 en enb DL14 dn14 VDDL VSS sram_latch
xld15 D15 en enb DL15 dn15 VDDL VSS sram_latch

* ACCESS SELECT
* Settled from the latches during the low phase, off the timed path.
xrq sel wen_l rdsel_n VDDL VSS sram_nand2
xrqi rdsel_n rdsel VDDL VSS sram_inv
xwq sel wen_ln wrsel_n VDDL VSS sram_nand2
xwqi wrsel_n wrsel VDDL VSS sram_inv

* PULSE GENERATOR
* A short set pulse from the rising CLK edge, only when the latched CEN is low: the
* delayed side of the pulse carries the select, so CLK meets one gate before the latch.
* DONE resets the pulse latch. From either power-up state it settles with PCLK low: a set
* latch fires the timer, whose DONE clears it.
xck1 CLK ck1 VDDL VSS sram_inv
xck2 ck1 ck2 VDDL VSS sram_inv
xck3 ck2 ck3 VDDL VSS sram_inv
xck4 ck3 ck4 VDDL VSS sram_inv
xcck1 ck1 VSS cparasitic c=3f
xcck2 ck2 VSS cparasitic c=3f
xcck3 ck3 VSS cparasitic c=3f
xcck4 ck4 VSS cparasitic c=3f
xckd ck4 cen_l ckd VDDL VSS sram_nor2
xset CLK ckd set_n VDDL VSS sram_nand2x4
xdn DONE done_n VDDL VSS sram_inv4
xsr1 set_n pclkb pclk_i VDDL VSS sram_nand2x4
xsr2 done_n pclk_i pclkb VDDL VSS sram_nand2x4
xpb1 pclk_i pclkn VDDL VSS sram_inv4
xpb2 pclkn PCLK VDDL VSS sram_inv4

* PRECHARGE
xpre pclk_i pre_a VDDL VSS sram_inv4
xpre0 pre_a PRE_N VDDL VSS sram_inv16
xpre1 pre_a PRE_N VDDL VSS sram_inv16

* READ
* RDEN takes two stages from the pulse latch, as PCLK does, so the replica wordline
* in the timer rises with the real one.
xrd pclk_i rdsel rd_n VDDL VSS sram_nand2x4
xrden rd_n RDEN VDDL VSS sram_inv16
xrs pclk_i rdsel rs_n VDDL VSS sram_nand2
xrsb rs_n rs VDDL VSS sram_inv4
xsr0 rs SARST VDDL VSS sram_inv16
xsr1b rs SARST VDDL VSS sram_inv16

* WRITE
* FOOT comes back on at DONE, while WWL is still high, so the new state regenerates
* against a grounded latch before the wordline falls.
xwr pclk_i wrsel wr_n VDDL VSS sram_nand2x4
xwren wr_n WREN VDDL VSS sram_inv16
xws pclk_i wrsel ws_n VDDL VSS sram_nand2x4
xwe0 ws_n WE VDDL VSS sram_inv16
xwe1 ws_n WE VDDL VSS sram_inv16
xft ws_n DONE foot_n VDDL VSS sram_nor2
xfb foot_n FOOT VDDL VSS sram_inv4
.ends sram_ctrl
