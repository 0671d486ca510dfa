.subckt sram_timer PCLK RDEN PRE_N SARST TRIM0 TRIM1 TRIM2 RWLR SAE DONE_N VDDL VSS

* REPLICA ENABLE LINE
* PCLK carries the load of the RDEN line: 15 more 1.2 um driver enables and 52 um of line,
* so the replica wordline rises with the real one.
xmenp VDDL PCLK VDDL VDDL sg13_lv_pmos w=18u l=0.13u ng=12 m=1
xmenn VSS PCLK VSS VSS sg13_lv_nmos w=18u l=0.13u ng=12 m=1
xcen PCLK VSS cparasitic c=10.4f

* REPLICA WORDLINE
* The 33 replica stack gates and the three precharge idle gates load it about as much as
* 32 read-stack gates and 15.5 fF of extracted wire load a real read wordline, so it
* carries no wire load of its own.
xwd VDDL PCLK RWLR VDDL VSS sram_wldrv

* REPLICA BITLINE
* Precharged from the far end of PRE_N, as the real columns are. It carries the wire of a
* drawn bitline, 22.45 fF in the extracted array, as a replica column beside the array
* would. An extra 4 um PMOS restores it within 0.5 ns at ss_cold, so the detector is low
* again before the next access.
xpre rbl rblb PRE_N VSS VSS VDDL VSS sram_colper
xmpre rbl PRE_N VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xcrbl rbl VSS cparasitic c=22.45f
xcrblb rblb VSS cparasitic c=10.3f

* REPLICA STACKS
* Twelve always on, then 3, 6 and 12 more enabled while TRIM0, TRIM1 and TRIM2 are low, so
* a higher code leaves fewer stacks and fires later: 12 + 3 x (7 - code) stacks. A step
* moves the replica's discharge by about 15% at the default code. A range of 6 to 41
* stacks made code 7 take 5.8 ns to SAE at ss_cold and kept DONE up past the next edge.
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
* NAND2 gates with tied inputs: two parallel PMOS over two stacked NMOS raise the
* threshold, which still sits near 0.15 V at ss_cold because the PMOS turn on late.
* Four of them drive the twelve sense enable gates.
xdet0 rbl rbl det VDDL VSS sram_nand2x4
xdet1 rbl rbl det VDDL VSS sram_nand2x4
xdet2 rbl rbl det VDDL VSS sram_nand2x4
xdet3 rbl rbl det VDDL VSS sram_nand2x4

* SENSE ENABLE
* Only while SARST is released, so SAE stays low in a write and falls only after the sense
* amplifiers are back in reset.
xsrn SARST sarst_n VDDL VSS sram_inv16
xsg0 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg1 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg2 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg3 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg4 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg5 det sarst_n sae_n VDDL VSS sram_nand2x4
xsd0 sae_n SAE VDDL VSS sram_inv16
xsd1 sae_n SAE VDDL VSS sram_inv16
xsd2 sae_n SAE VDDL VSS sram_inv16
xsd3 sae_n SAE VDDL VSS sram_inv16

* SENSE ENABLE COPY
* The same buffer, enabled while PCLK is high and RDEN low, into the load of the SAE line:
* 16 sense amplifiers with two 3 um isolation PMOS and a 6 um tail each, and 77 um of
* line. PCLK in the enable ends DONE once the latches are clear, without waiting for the
* replica bitline to recharge. RDEN in the enable keeps the copy off in a read. SARST was
* used first, but it is released 2.2 ns after RDEN at ss_cold, and at code 0 the copy
* fired DONE before SAE.
xcpr RDEN rden_low VDDL VSS sram_inv
xcpe rden_low PCLK cpe_n VDDL VSS sram_nand2x4
xcpb cpe_n cpe VDDL VSS sram_inv16
xcg0 det cpe saec_n VDDL VSS sram_nand2x4
xcg1 det cpe saec_n VDDL VSS sram_nand2x4
xcg2 det cpe saec_n VDDL VSS sram_nand2x4
xcg3 det cpe saec_n VDDL VSS sram_nand2x4
xcg4 det cpe saec_n VDDL VSS sram_nand2x4
xcg5 det cpe saec_n VDDL VSS sram_nand2x4
xcd0 saec_n saec VDDL VSS sram_inv16
xcd1 saec_n saec VDDL VSS sram_inv16
xcd2 saec_n saec VDDL VSS sram_inv16
xcd3 saec_n saec VDDL VSS sram_inv16
xmsaep VDDL saec VDDL VDDL sg13_lv_pmos w=96u l=0.13u ng=32 m=1
xmsaen VSS saec VSS VSS sg13_lv_nmos w=96u l=0.13u ng=32 m=1
xcsaec saec VSS cparasitic c=15.4f

* DONE
* From SAE at the far end of its line in a read, and from the copy otherwise. Six gates
* pull DONE_N down into the eleven reset, write and hold-off gates it drives.
xdone0 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone1 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone2 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone3 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone4 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone5 SAE saec DONE_N VDDL VSS sram_nor2x4
.ends sram_timer
