.subckt sram_timer RDEN WREN PRE_N SARST TRIM0 TRIM1 TRIM2 RWLR SAE DONE_N VDDL VSS

* REPLICA WORDLINE
* Driven from RDEN or WREN at the far ends of both lines, so any access, and any line left
* set at power-up, starts the replica. Its stack gates and the restore PMOS load it about
* as much as a real read wordline, so it carries no wire of its own.
xwd RDEN WREN RWLR VDDL VSS sram_wldrvr

* REPLICA BITLINE
* A column's precharge devices and the extracted bitline wire (22.45 fF). The 4 um PMOS on
* the replica wordline restores it as soon as the stacks turn off, well before the next edge.
xpre rbl rblb PRE_N VSS VSS VDDL VSS sram_colper
xmpre rbl RWLR VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xcrbl rbl VSS cparasitic c=22.45f
xcrblb rblb VSS cparasitic c=10.3f

* REPLICA STACKS
* 12 + 3 x (7 - code) stacks: a higher code enables fewer and fires later
xgi0 TRIM0 g0 VDDL VSS sram_inv
xgi1 TRIM1 g1 VDDL VSS sram_inv
xgi2 TRIM2 g2 VDDL VSS sram_inv4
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
xs12 rbl RWLR g0 VSS sram_rstack
xs13 rbl RWLR g0 VSS sram_rstack
xs14 rbl RWLR g0 VSS sram_rstack
xs15 rbl RWLR g1 VSS sram_rstack
xs16 rbl RWLR g1 VSS sram_rstack
xs17 rbl RWLR g1 VSS sram_rstack
xs18 rbl RWLR g1 VSS sram_rstack
xs19 rbl RWLR g1 VSS sram_rstack
xs20 rbl RWLR g1 VSS sram_rstack
xs21 rbl RWLR g2 VSS sram_rstack
xs22 rbl RWLR g2 VSS sram_rstack
xs23 rbl RWLR g2 VSS sram_rstack
xs24 rbl RWLR g2 VSS sram_rstack
xs25 rbl RWLR g2 VSS sram_rstack
xs26 rbl RWLR g2 VSS sram_rstack
xs27 rbl RWLR g2 VSS sram_rstack
xs28 rbl RWLR g2 VSS sram_rstack
xs29 rbl RWLR g2 VSS sram_rstack
xs30 rbl RWLR g2 VSS sram_rstack
xs31 rbl RWLR g2 VSS sram_rstack
xs32 rbl RWLR g2 VSS sram_rstack

* DETECTOR
* NAND2 with tied inputs for a higher threshold, still near 0.15 V at ss_cold
xdet0 rbl rbl det VDDL VSS sram_nand2x4
xdet1 rbl rbl det VDDL VSS sram_nand2x4
xdet2 rbl rbl det VDDL VSS sram_nand2x4
xdet3 rbl rbl det VDDL VSS sram_nand2x4

* SENSE ENABLE
* Gated by SARST, so SAE stays low in a write and falls only after the amplifiers are back
* in reset. The x16 sarst_n inverter keeps that fall, and so DONE, inside the period.
xsrn SARST sarst_n VDDL VSS sram_inv16
xsg0 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg1 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg2 det sarst_n sae_n VDDL VSS sram_nand2x4
xsd0 sae_n SAE VDDL VSS sram_inv16
xsd1 sae_n SAE VDDL VSS sram_inv16
xsd2 sae_n SAE VDDL VSS sram_inv16

* SENSE ENABLE COPY
* Ends writes. Half the real NAND stage into three quarters of a third of the SAE line's
* load, so DONE comes slightly early and the latches reopen inside 7 ns after a write.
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
