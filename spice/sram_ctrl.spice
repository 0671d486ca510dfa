.subckt sram_ctrl CLK CEN WEN A0 A1 A2 A3 DONE_N RWLR
+ AL0 AL1 AL2 AL3 AN0 AN1 AN2 AN3 EN ENB
+ RDEN WREN PRE_N FOOT WE SARST VDDL VSS

* The currents and times quoted in these comments come from the runs named in the design
* notes (timing rebuild, second and third attempts), on copies of the column and control
* benches; the figures of the adopted circuit come from its CI runs named there.

* LATCH ENABLE
* Open only while CLK is low and RDEN, WREN and WE are low at the far ends of their lines.
* With its enable low no wordline driver can rise, so the next address may pass the
* latches and the decoder while the wordlines are still falling. Three stages from the
* last low to EN, because a chain of five reopened the latches 7.5 to 8 ns after the edge
* at ss_cold and left the next row select settling at the edge. The 22 latches load EN and
* ENB with about 40 fF each, so one x16 inverter drives EN, three NAND gates drive ENB
* (two opened the latches 0.1 ns later at ss_cold), and two NOR gates take RDEN and WREN
* and two take WE and CLK.
* With three NOR gates, three NAND gates and two inverters the chain drew 18 uA of VDDL on
* the column bench at tt and 0.72 V, against 15 uA now.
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
* Settled from the latches during the low phase, off the timed path. The hold-off below
* keeps every select low until the latches have reopened.
xsa cen_l hold sel_a VDDL VSS sram_nor2x4
xrq sel_a wen_l rdsel_n VDDL VSS sram_nand2x4
xwq sel_a wen_ln wrsel_n VDDL VSS sram_nand2x4

* HOLD-OFF
* Set by DONE while RDEN or WREN is high, cleared once the input latches open, so an edge that
* comes before they do starts no access from the select they still hold. A power-up state
* in the middle of an access otherwise kept the latches shut past the first edge, which
* then started an access from the stale CEN. The open latches win over DONE, so the flag
* clears in every cycle however long DONE stays up.
xhs DONE_N rw_low hold_set VDDL VSS sram_nor2
xh0 EN hold_b hold VDDL VSS sram_nor2
xh1 hold_set hold hold_b VDDL VSS sram_nor2

* SET PULSES
* A pulse from the rising CLK edge while the delayed CLK is still low. The select enters
* on the delayed side, so CLK meets one gate before each enable latch. Two set gates drive
* the six output gates of each enable latch, a fan-out of three. The delayed CLK only ends
* the pulse, so its chain is small. ckpc turns precharge off at the start of every access.
* The hold-off falls last of its three inputs, so it drives the PMOS at the output end of
* the stack; at the supply end, with one NOR3 driving three set gates, ckpc rose so late at
* ss_cold that each access started later than the one before.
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
* RDEN and WREN are set-reset latches of the same size, each driving its own line, and
* DONE_N resets both directly. Either line starts the replica wordline in the timer, so no
* power-up state can leave one set without the replica that ends it. Six output gates
* drive each line: eight, with the set gates above, set the line 0.06 ns later at ss_cold,
* because they load their own line and the set pulse, and four set it 0.14 ns later. Two
* reset gates drive each latch, because one let the line fall 0.2 ns later at ss_cold and
* the latches then reopened after the next edge. A third latch of the same size, PCLK,
* once carried a copy of the RDEN line's load to start the replica; with its set gates it
* drew about 20 uA of VDDL on the column bench at tt and 0.72 V.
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
* Off from the set pulse and while RDEN or WREN is high, and back on once the replica
* wordline and WE are low. The replica wordline has a read wordline's load, heavier than a write
* wordline's, so it falls last of every wordline. Two stages from the last low, because a
* chain of four took 2 ns at ss_cold. Four NAND3 gates pull PRE_N up as fast as the two x16
* inverters of the earlier control; eight, with three idle gates, drew 23 uA of VDDL on the
* column bench at tt and 0.72 V, against 16 uA now with the NOR gate of RDEN and WREN.
xidle0 RWLR WE idle VDDL VSS sram_nor2x4
xql0 RDEN WREN rw_low VDDL VSS sram_nor2x4
xpre0 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre1 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre2 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3
xpre3 setpr_n rw_low idle PRE_N VDDL VSS sram_nand3

* SENSE AMPLIFIER RESET
* Released while RDEN is high. The reset returns three stages after RDEN falls, six after
* SAE, which covers regeneration and the level converter flip. Each stage is about a
* fan-out of four, because minimum first stages released SARST 2.2 ns after RDEN at ss_cold
* and held SAE back at code 0. Two x16 inverters drive the 16 sense amplifiers, as in the
* earlier control, where four drew 4 uA more of VDDL on the column bench at tt. An x4
* inverter in place of the middle x16 one released SARST so late that SAE came 0.4 ns later
* at ss_cold.
xsr1 RDEN sr1 VDDL VSS sram_inv4
xsr2 sr1 sr2 VDDL VSS sram_inv16
xsr3 sr2 SARST VDDL VSS sram_inv16
xsr4 sr2 SARST VDDL VSS sram_inv16

* WRITE
* FOOT turns off one stage after WREN rises and comes back on three stages after DONE_N,
* through two inverters of DONE_N that no other gate sees, while WWL is still high (four
* stages after DONE_N), so the new state regenerates against a grounded latch before the
* wordline falls. One stage after DONE_N left the write window 0.319 ns over the cell's
* flip at the fast_wcs crossing, where worst-case wire slows the write. WE falls two
* stages after DONE_N, from two x16 inverters as in the earlier control; four, from three
* NAND gates, drew 2.4 uA more of VDDL on the column bench at tt and 0.72 V.
xwn0 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwn1 WREN DONE_N we_n VDDL VSS sram_nand2x4
xwd0 we_n WE VDDL VSS sram_inv16
xwd1 we_n WE VDDL VSS sram_inv16
xfd1 DONE_N fd1 VDDL VSS sram_inv
xfd2 fd1 done_nd VDDL VSS sram_inv4
xft WREN done_nd FOOT VDDL VSS sram_nand2x4
.ends sram_ctrl
