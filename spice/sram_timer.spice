.subckt sram_timer PCLK RDEN TRIM0 TRIM1 TRIM2 SAE DONE VDDL VSS

* REPLICA WORDLINE
* A copy of the gated wordline driver, enabled by PCLK alone so that DONE comes in every
* access, deselected or not. PCLK and RDEN are both two stages from the pulse latch.
* The line is loaded like a real read wordline: 9 replica stack gates here, 23 more
* read-stack gates as one device, and 77 um of line.
xwd VDDL PCLK rwl VDDL VSS sram_wldrv
xmload VSS rwl VSS VSS sg13_lv_nmos w=11.5u l=0.13u ng=1 m=1
xcrwl rwl VSS cparasitic c=15.4f

* REPLICA BITLINE
* Precharged by a column periphery of its own while PCLK is low.
xpi1 PCLK pclkn VDDL VSS sram_inv
xpi2 pclkn rpre_n VDDL VSS sram_inv
xpre rbl rblb rpre_n VSS VSS VDDL VSS sram_colper
xcrbl rbl VSS cparasitic c=10.3f
xcrblb rblb VSS cparasitic c=10.3f

* REPLICA STACKS
* Two always on, then 1, 2 and 4 more enabled while TRIM0, TRIM1 and TRIM2 are low,
* so a higher code leaves fewer stacks and fires later. Rows 9 to 15 load only.
xgi0 TRIM0 g0 VDDL VSS sram_inv
xgi1 TRIM1 g1 VDDL VSS sram_inv
xgi2 TRIM2 g2 VDDL VSS sram_inv
xs0 rbl rwl VDDL VSS sram_rstack
xs1 rbl rwl VDDL VSS sram_rstack
xs2 rbl rwl g0 VSS sram_rstack
xs3 rbl rwl g1 VSS sram_rstack
xs4 rbl rwl g1 VSS sram_rstack
xs5 rbl rwl g2 VSS sram_rstack
xs6 rbl rwl g2 VSS sram_rstack
xs7 rbl rwl g2 VSS sram_rstack
xs8 rbl rwl g2 VSS sram_rstack
xs9 rbl VSS VSS VSS sram_rstack
xs10 rbl VSS VSS VSS sram_rstack
xs11 rbl VSS VSS VSS sram_rstack
xs12 rbl VSS VSS VSS sram_rstack
xs13 rbl VSS VSS VSS sram_rstack
xs14 rbl VSS VSS VSS sram_rstack
xs15 rbl VSS VSS VSS sram_rstack

* DETECTOR AND SENSE ENABLE
xdet rbl det VDDL VSS sram_inv4
xsg det RDEN sae_n VDDL VSS sram_nand2x4
xsd0 sae_n SAE VDDL VSS sram_inv16
xsd1 sae_n SAE VDDL VSS sram_inv16
xsd2 sae_n SAE VDDL VSS sram_inv16

* DONE
* Two stages after the detector, as SAE. The reset then takes six more stages to reach
* SARST, which covers regeneration and the level converter flip: the sense amplifier
* needs SARST at least 1.2 ns after SAE at ss_cold.
xd1 det d1 VDDL VSS sram_inv4
xd2 d1 DONE VDDL VSS sram_inv4
.ends sram_timer
