.subckt sram_timer RDEN WREN PRE_N SARST TRIM0 TRIM1 TRIM2 RWLR SAE DONE_N VDDL VSS

* REPLICA WORDLINE
* Driven from RDEN or WREN at the far ends of both lines, so any access, and any line left
* set at power-up, starts the replica. Its stack gates and the restore PMOS load it about
* as much as a real read wordline, so it carries no wire of its own.
xwd RDEN WREN RWLR VDDL VSS sram_wldrvr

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
* write early enough for the input latches to reopen within 7 ns at ss_cold.
xmwr rbl WREN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1

* REPLICA STACKS
* 23 + (7 - code) stacks, so code 0 fires first, one stack (about 2 to 6 mV of split) a
* step. Three more with their gates off bring the wordline load to 33 stacks.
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
xs22 rbl RWLR VDDL VSS sram_rstack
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
* Drives only the sense enable copy below
xdet0 rbl rbl det VDDL VSS sram_nand2x4
xdet1 rbl rbl det VDDL VSS sram_nand2x4
xdet2 rbl rbl det VDDL VSS sram_nand2x4
xdet3 rbl rbl det VDDL VSS sram_nand2x4

* SENSE ENABLE COPY
* Ends writes. A NAND stage and an x16 inverter into three quarters of a third of the SAE
* line's load, so DONE comes slightly early and the latches reopen inside 7 ns after a write.
* WREN enables it, so it stays off in a read.
xcg0 det WREN saec_n VDDL VSS sram_nand2x4
xcg1 det WREN saec_n VDDL VSS sram_nand2
xcg2 det WREN saec_n VDDL VSS sram_nand2
xcd0 saec_n saec VDDL VSS sram_inv16
xmsaep VDDL saec VDDL VDDL sg13_lv_pmos w=15u l=0.13u ng=8 m=1
xmsaen VSS saec VSS VSS sg13_lv_nmos w=15u l=0.13u ng=8 m=1
xcsaec saec VSS cparasitic c=3.85f

* DONE
xdone0 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone1 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone2 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone3 SAE saec DONE_N VDDL VSS sram_nor2x4
.ends sram_timer
