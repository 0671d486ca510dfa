.subckt sram_timer RDEN WREN PRE_N SARST TRIM0 TRIM1 TRIM2 RWLR SAE DONE_N VDDL VSS

* The currents and times quoted in these comments come from the runs named in the design
* notes (timing rebuild, second and third attempts), on copies of the column and control
* benches; the figures of the adopted circuit come from its CI runs named there.

* REPLICA WORDLINE
* The wordline driver with a NOR of RDEN and WREN in place of its NAND, at the far ends of
* both lines: it rises with the real read wordline in a read and with the write wordline in
* a write, and any line left set at power-up starts it. The 33 replica stack gates, the
* precharge idle gate and the 4 um replica precharge PMOS (26.5 um of gate) load it about
* as much as 32 read-stack gates and 15.5 fF of extracted wire load a real read wordline,
* so it carries no wire load of its own.
xwd RDEN WREN RWLR VDDL VSS sram_wldrvr

* REPLICA BITLINE
* It carries a column's precharge devices on PRE_N and the wire of a drawn bitline,
* 22.45 fF in the extracted array, as a replica column beside the array would. A 4 um PMOS
* on the replica wordline restores it as soon as the replica stacks are off, and is off
* before they conduct. Restored from PRE_N alone, it left the detector high until 0.5 ns
* before the next edge at ss_cold, so any later back half of the cycle reached the edge.
xpre rbl rblb PRE_N VSS VSS VDDL VSS sram_colper
xmpre rbl RWLR VDDL VDDL sg13_lv_pmos w=4u l=0.13u ng=2 m=1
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
* Four of them drive the three sense enable gates and the copy's gates; they also set the
* replica bitline's load, on which the trim codes were set.
xdet0 rbl rbl det VDDL VSS sram_nand2x4
xdet1 rbl rbl det VDDL VSS sram_nand2x4
xdet2 rbl rbl det VDDL VSS sram_nand2x4
xdet3 rbl rbl det VDDL VSS sram_nand2x4

* SENSE ENABLE
* Only while SARST is released, so SAE stays low in a write and falls only after the sense
* amplifiers are back in reset. Three NAND gates and three x16 inverters drive the 16 sense
* amplifiers and the DONE gates; four NAND gates gave clock to Q 0.08 ns sooner at
* ss_cold and took 5.7 mV of split there and 5.1 mV at sf_cold. SAE ends a read only once SARST is back, so its
* fall sets how long DONE stays up: with an x4 inverter for sarst_n, DONE was still up
* 0.3 ns into the next period at code 7 and ss_cold on the control bench.
xsrn SARST sarst_n VDDL VSS sram_inv16
xsg0 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg1 det sarst_n sae_n VDDL VSS sram_nand2x4
xsg2 det sarst_n sae_n VDDL VSS sram_nand2x4
xsd0 sae_n SAE VDDL VSS sram_inv16
xsd1 sae_n SAE VDDL VSS sram_inv16
xsd2 sae_n SAE VDDL VSS sram_inv16

* SENSE ENABLE COPY
* A smaller copy of the same buffer, enabled while WREN is high, into a smaller copy of the
* load of the SAE line. The SAE line carries 16 sense amplifiers with two 3 um isolation
* PMOS and a 6 um tail each, 77 um of line and the four DONE gates: 216 um of gate and
* 15.4 fF on three x16 inverters. The copy's x16 inverter carries the four DONE gates, 30 um
* of dummy gate and 3.85 fF, three quarters of a third of the line, and its NAND stage is
* half the real one. It fires DONE about 0.2 ns sooner in a write than an exact third would
* at ss_cold, which keeps the latches' reopening after a write inside 7 ns; a write needs
* only the cell's flip before DONE, which the write window row measures. At full size the
* copy drew 14 uA of VDDL on the column bench at tt and 0.72 V. WREN in the enable keeps the
* copy off in a read and ends DONE once the WREN latch is clear, without waiting for the
* replica bitline to recharge. SARST was used first, but it is released 2.2 ns after RDEN at
* ss_cold, and at code 0 the copy fired DONE before SAE.
xcg0 det WREN saec_n VDDL VSS sram_nand2x4
xcg1 det WREN saec_n VDDL VSS sram_nand2
xcg2 det WREN saec_n VDDL VSS sram_nand2
xcd0 saec_n saec VDDL VSS sram_inv16
xmsaep VDDL saec VDDL VDDL sg13_lv_pmos w=15u l=0.13u ng=8 m=1
xmsaen VSS saec VSS VSS sg13_lv_nmos w=15u l=0.13u ng=8 m=1
xcsaec saec VSS cparasitic c=3.85f

* DONE
* From SAE at the far end of its line in a read, and from the copy otherwise. Four gates
* pull DONE_N down into the eight reset, write and hold-off gates it drives, about 35 um
* of gate on 4.8 um of NMOS.
xdone0 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone1 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone2 SAE saec DONE_N VDDL VSS sram_nor2x4
xdone3 SAE saec DONE_N VDDL VSS sram_nor2x4
.ends sram_timer
