.subckt sram_timer RDEN WREN WE PRE_N SARST TRIM0 TRIM1 TRIM2 RWLR IDLE SAE DONE_N VDDL VSS

* REPLICA WORDLINE
* Driven from RDEN or WREN at the far ends of both lines, so any access, and any line left
* set at power-up, starts the replica. It runs up the replica column past the 33 stacks and
* carries more wire than a real read wordline, so two drivers keep its rise with the real
* one's at ss_cold and ff_hot.
xwd RDEN WREN RWLR VDDL VSS sram_wldrvr
xwd2 RDEN WREN RWLR VDDL VSS sram_wldrvr

* REPLICA BITLINE
xpre rbl rblb PRE_N VSS VSS VDDL VSS sram_colper
xmpre rbl RWLR VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xcrbl rbl VSS cparasitic c=22.45f
xcrblb rblb VSS cparasitic c=10.3f

* PMOS BLEEDER
* Holds back the discharge most where PMOS is strong against NMOS (sf), where the sense
* enable PMOS would otherwise fire early, and least at fs. Much wider, it stalls the replica
* at sf_cold at the higher codes. SAE and WREN turn it off once a read has fired and for the
* whole of a write, since its current against the stacks cost about 20 uW at tt. The two in
* series match the strength of the single 2.6 um device they replace.
xmbleed rbl SAE bleed VDDL sg13_lv_pmos w=5.6u l=0.13u ng=2 m=1
xmbleedw bleed WREN VDDL VDDL sg13_lv_pmos w=5.6u l=0.13u ng=2 m=1

* WRITE PULL-DOWN
* In a write WREN pulls the replica bitline down beside the stacks, so DONE still ends the
* write early enough for the input latches to reopen within 7 ns and the bitlines to recover
* before the next read at ss_cold. At 2 um a write at the default code ended so late with the
* wire estimates that the whole macro misread the first read after a write at ss_cold.
xmwr rbl WREN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1

* REPLICA STACKS
* 22 + (7 - code) stacks, so code 0 fires first, one stack (about 2 to 6 mV of split) a
* step. Four more with their gates off bring the wordline load to 33 stacks. With the wire
* estimates the replica ran fast enough at sf that the trim picked code 7, the end of the
* range, so one stack went from always on to off; with two off, a read at code 7 ran past
* its period at ss_cold.
xgi0 TRIM0 g0 VDDL VSS sram_inv
xgi1 TRIM1 g1 VDDL VSS sram_inv
xgi2 TRIM2 g2 VDDL VSS sram_inv
xs0 rbl RWLR VDDL VSS sram_rstack
xs1 rbl RWLR VDDL VSS sram_rstack
xs2 rbl RWLR VDDL VSS sram_rstack
xs3 rbl RWLR VDDL VSS sram_rstack
xs4 rbl RWLR VDDL VSS sram_rstack
xs5 rbl RWLR VDDL VSS sram_rstack
xs6 rbl RWLR VDDL VSS sram_rstack
xs7 rbl RWLR VDDL VSS sram_rstack
xs8 rbl RWLR VDDL VSS sram_rstack
xs9 rbl RWLR VDDL VSS sram_rstack
xs10 rbl RWLR VDDL VSS sram_rstack
xs11 rbl RWLR VDDL VSS sram_rstack
xs12 rbl RWLR VDDL VSS sram_rstack
xs13 rbl RWLR VDDL VSS sram_rstack
xs14 rbl RWLR VDDL VSS sram_rstack
xs15 rbl RWLR VDDL VSS sram_rstack
xs16 rbl RWLR VDDL VSS sram_rstack
xs17 rbl RWLR VDDL VSS sram_rstack
xs18 rbl RWLR VDDL VSS sram_rstack
xs19 rbl RWLR VDDL VSS sram_rstack
xs20 rbl RWLR VDDL VSS sram_rstack
xs21 rbl RWLR VDDL VSS sram_rstack
xs22 rbl RWLR VSS VSS sram_rstack
xs23 rbl RWLR g0 VSS sram_rstack
xs24 rbl RWLR g1 VSS sram_rstack
xs25 rbl RWLR g1 VSS sram_rstack
xs26 rbl RWLR g2 VSS sram_rstack
xs27 rbl RWLR g2 VSS sram_rstack
xs28 rbl RWLR g2 VSS sram_rstack
xs29 rbl RWLR g2 VSS sram_rstack
xs30 rbl RWLR VSS VSS sram_rstack
xs31 rbl RWLR VSS VSS sram_rstack
xs32 rbl RWLR VSS VSS sram_rstack

* SENSE ENABLE
* NOR of the replica bitline and SARST, driving the SAE line in one stage, so the replica's
* discharge and not a buffer chain sets most of the delay. SARST keeps SAE low in a write
* and pulls it down once the amplifiers are back in reset. The rbl NMOS only holds SAE low
* until the discharge, so it is small and fights the PMOS little.
xmsr sae_p SARST VDDL VDDL sg13_lv_pmos w=96u l=0.13u ng=24 m=1
xmsd SAE rbl sae_p VDDL sg13_lv_pmos w=96u l=0.13u ng=24 m=1
xmsn SAE rbl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2 m=1
xmsrn SAE SARST VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1

* DETECTOR
* Drives only the sense enable copy below, so one gate: the replica bitline carries less
xdet0 rbl rbl det VDDL VSS sram_nand2x4

* SENSE ENABLE COPY
* Ends writes. A NAND stage and an x16 inverter into the DONE gates, the line's wire and a
* 3.85 fF load, so that after a write the latches reopen inside 7 ns at ss_cold while the
* written cell has flipped well before FOOT returns at ff_hot. WREN enables it, so it stays
* off in a read.
xcg0 det WREN saec_n VDDL VSS sram_nand2x4
xcg1 det WREN saec_n VDDL VSS sram_nand2
xcg2 det WREN saec_n VDDL VSS sram_nand2
xcd0 saec_n saec VDDL VSS sram_inv16
xcsaec saec VSS cparasitic c=3.85f

* IDLE
* High once the replica wordline, which falls last of every wordline, and WE at the far end of
* its line are both low, so that the control turns the precharge back on. Taken here, beside
* the replica wordline's end, so that the long replica wordline does not also run back to the
* control in the corner. Two x4 NORs drive the route there; a third loaded the replica
* wordline enough to put it 0.10 ns behind the real one at ss_cold.
xidle0 RWLR WE IDLE VDDL VSS sram_nor2x4
xidle1 RWLR WE IDLE VDDL VSS sram_nor2x4

* DONE
* Six x4 NORs: DONE_N runs back to the control in the corner into the reset gates.
xdone0 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone1 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone2 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone3 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone4 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone5 SAE saec DONE_N VDDL VSS sram_nor2x4

* WIRE ESTIMATES, typed by scripts/wire_estimates.py; run it, do not edit by hand.
* Rule: 0.32 fF/um of Metal1, 0.35 fF/um of Metal2 or Metal3; a local net
* 3 um of Metal1 for each pin in the block plus 3 um (design notes, Wire estimates).
* Route: enables from the control in the corner to the replica wordline driver at the array's right edge, 74 um, 25.9f a net
xcr_rden RDEN VSS cparasitic c=25.9f
xcr_wren WREN VSS cparasitic c=25.9f
* Route: DONE_N back to the control in the corner, 74 um, 25.9f a net
xcr_done_n DONE_N VSS cparasitic c=25.9f
* Route: replica wordline up the replica column past its 33 stacks, 63.4 um, 22.19f a net
xcr_rwlr RWLR VSS cparasitic c=22.19f
* Route: IDLE back to the control in the corner, 74 um, 25.9f a net
xcr_idle IDLE VSS cparasitic c=25.9f
* Route: WE from the last column to the IDLE gates, 5 um, 1.75f a net
xcr_we WE VSS cparasitic c=1.75f
* Route: trim code from the pins below the timer, 20 um, 7f a net
xcr_trim0 TRIM0 VSS cparasitic c=7f
xcr_trim1 TRIM1 VSS cparasitic c=7f
xcr_trim2 TRIM2 VSS cparasitic c=7f
* Local nets: pins in the block
xcl_done_n DONE_N VSS cparasitic c=6.72f
xcl_idle IDLE VSS cparasitic c=2.88f
xcl_pre_n PRE_N VSS cparasitic c=1.92f
xcl_rden RDEN VSS cparasitic c=2.88f
xcl_sae SAE VSS cparasitic c=10.56f
xcl_sarst SARST VSS cparasitic c=2.88f
xcl_trim0 TRIM0 VSS cparasitic c=1.92f
xcl_trim1 TRIM1 VSS cparasitic c=1.92f
xcl_trim2 TRIM2 VSS cparasitic c=1.92f
xcl_we WE VSS cparasitic c=2.88f
xcl_wren WREN VSS cparasitic c=7.68f
xcl_bleed bleed VSS cparasitic c=2.88f
xcl_det det VSS cparasitic c=4.8f
xcl_g0 g0 VSS cparasitic c=2.88f
xcl_g1 g1 VSS cparasitic c=3.84f
xcl_g2 g2 VSS cparasitic c=5.76f
xcl_sae_p sae_p VSS cparasitic c=2.88f
xcl_saec saec VSS cparasitic c=7.68f
xcl_saec_n saec_n VSS cparasitic c=4.8f
* rbl: the extracted array bitline's capacitance; its section below the array follows the drawn slice, below
* rblb: the replica column's other bitline, below
* END OF WIRE ESTIMATES
.ends sram_timer
