.subckt sram_decoder A0 A1 A2 A3 A_N0 A_N1 A_N2 A_N3 RDEN WREN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDL VSS

* PREDECODE, LOW PAIR
xpl0 A_N1 A_N0 pln0 VDDL VSS sram_nand2
xpl1 A_N1 A0 pln1 VDDL VSS sram_nand2
xpl2 A1 A_N0 pln2 VDDL VSS sram_nand2
xpl3 A1 A0 pln3 VDDL VSS sram_nand2
xpli0 pln0 pl0 VDDL VSS sram_inv4
xpli1 pln1 pl1 VDDL VSS sram_inv4
xpli2 pln2 pl2 VDDL VSS sram_inv4
xpli3 pln3 pl3 VDDL VSS sram_inv4

* PREDECODE, HIGH PAIR
xph0 A_N3 A_N2 phn0 VDDL VSS sram_nand2
xph1 A_N3 A2 phn1 VDDL VSS sram_nand2
xph2 A3 A_N2 phn2 VDDL VSS sram_nand2
xph3 A3 A2 phn3 VDDL VSS sram_nand2
xphi0 phn0 ph0 VDDL VSS sram_inv4
xphi1 phn1 ph1 VDDL VSS sram_inv4
xphi2 phn2 ph2 VDDL VSS sram_inv4
xphi3 phn3 ph3 VDDL VSS sram_inv4

* ROW SELECT
xr0 ph0 pl0 sn0 VDDL VSS sram_nand2
xr1 ph0 pl1 sn1 VDDL VSS sram_nand2
xr2 ph0 pl2 sn2 VDDL VSS sram_nand2
xr3 ph0 pl3 sn3 VDDL VSS sram_nand2
xr4 ph1 pl0 sn4 VDDL VSS sram_nand2
xr5 ph1 pl1 sn5 VDDL VSS sram_nand2
xr6 ph1 pl2 sn6 VDDL VSS sram_nand2
xr7 ph1 pl3 sn7 VDDL VSS sram_nand2
xr8 ph2 pl0 sn8 VDDL VSS sram_nand2
xr9 ph2 pl1 sn9 VDDL VSS sram_nand2
xr10 ph2 pl2 sn10 VDDL VSS sram_nand2
xr11 ph2 pl3 sn11 VDDL VSS sram_nand2
xr12 ph3 pl0 sn12 VDDL VSS sram_nand2
xr13 ph3 pl1 sn13 VDDL VSS sram_nand2
xr14 ph3 pl2 sn14 VDDL VSS sram_nand2
xr15 ph3 pl3 sn15 VDDL VSS sram_nand2
xri0 sn0 sel0 VDDL VSS sram_inv4
xri1 sn1 sel1 VDDL VSS sram_inv4
xri2 sn2 sel2 VDDL VSS sram_inv4
xri3 sn3 sel3 VDDL VSS sram_inv4
xri4 sn4 sel4 VDDL VSS sram_inv4
xri5 sn5 sel5 VDDL VSS sram_inv4
xri6 sn6 sel6 VDDL VSS sram_inv4
xri7 sn7 sel7 VDDL VSS sram_inv4
xri8 sn8 sel8 VDDL VSS sram_inv4
xri9 sn9 sel9 VDDL VSS sram_inv4
xri10 sn10 sel10 VDDL VSS sram_inv4
xri11 sn11 sel11 VDDL VSS sram_inv4
xri12 sn12 sel12 VDDL VSS sram_inv4
xri13 sn13 sel13 VDDL VSS sram_inv4
xri14 sn14 sel14 VDDL VSS sram_inv4
xri15 sn15 sel15 VDDL VSS sram_inv4

* WORDLINE DRIVERS
xw0 sel0 WREN WWL0 VDDL VSS sram_wldrv
xw1 sel1 WREN WWL1 VDDL VSS sram_wldrv
xw2 sel2 WREN WWL2 VDDL VSS sram_wldrv
xw3 sel3 WREN WWL3 VDDL VSS sram_wldrv
xw4 sel4 WREN WWL4 VDDL VSS sram_wldrv
xw5 sel5 WREN WWL5 VDDL VSS sram_wldrv
xw6 sel6 WREN WWL6 VDDL VSS sram_wldrv
xw7 sel7 WREN WWL7 VDDL VSS sram_wldrv
xw8 sel8 WREN WWL8 VDDL VSS sram_wldrv
xw9 sel9 WREN WWL9 VDDL VSS sram_wldrv
xw10 sel10 WREN WWL10 VDDL VSS sram_wldrv
xw11 sel11 WREN WWL11 VDDL VSS sram_wldrv
xw12 sel12 WREN WWL12 VDDL VSS sram_wldrv
xw13 sel13 WREN WWL13 VDDL VSS sram_wldrv
xw14 sel14 WREN WWL14 VDDL VSS sram_wldrv
xw15 sel15 WREN WWL15 VDDL VSS sram_wldrv
xr0d sel0 RDEN RWL0 VDDL VSS sram_wldrv
xr1d sel1 RDEN RWL1 VDDL VSS sram_wldrv
xr2d sel2 RDEN RWL2 VDDL VSS sram_wldrv
xr3d sel3 RDEN RWL3 VDDL VSS sram_wldrv
xr4d sel4 RDEN RWL4 VDDL VSS sram_wldrv
xr5d sel5 RDEN RWL5 VDDL VSS sram_wldrv
xr6d sel6 RDEN RWL6 VDDL VSS sram_wldrv
xr7d sel7 RDEN RWL7 VDDL VSS sram_wldrv
xr8d sel8 RDEN RWL8 VDDL VSS sram_wldrv
xr9d sel9 RDEN RWL9 VDDL VSS sram_wldrv
xr10d sel10 RDEN RWL10 VDDL VSS sram_wldrv
xr11d sel11 RDEN RWL11 VDDL VSS sram_wldrv
xr12d sel12 RDEN RWL12 VDDL VSS sram_wldrv
xr13d sel13 RDEN RWL13 VDDL VSS sram_wldrv
xr14d sel14 RDEN RWL14 VDDL VSS sram_wldrv
xr15d sel15 RDEN RWL15 VDDL VSS sram_wldrv

* WIRE ESTIMATES, typed by scripts/wire_estimates.py; run it, do not edit by hand.
* Rule: 0.32 fF/um of Metal1, 0.35 fF/um of Metal2 or Metal3; a local net
* 3 um of Metal1 for each pin in the block plus 3 um (design notes, Wire estimates).
* Route: predecode lines up the 16 rows from the predecoders below row 0, 68.4 um, 23.94f a net
xcr_pl0 pl0 VSS cparasitic c=23.94f
xcr_pl1 pl1 VSS cparasitic c=23.94f
xcr_pl2 pl2 VSS cparasitic c=23.94f
xcr_pl3 pl3 VSS cparasitic c=23.94f
xcr_ph0 ph0 VSS cparasitic c=23.94f
xcr_ph1 ph1 VSS cparasitic c=23.94f
xcr_ph2 ph2 VSS cparasitic c=23.94f
xcr_ph3 ph3 VSS cparasitic c=23.94f
* Route: enables past the 16 row drivers of each, 68.4 um, 23.94f a net
xcr_rden RDEN VSS cparasitic c=23.94f
xcr_wren WREN VSS cparasitic c=23.94f
* Local nets: pins in the block
xcl_a0 A0 VSS cparasitic c=2.88f
xcl_a1 A1 VSS cparasitic c=2.88f
xcl_a2 A2 VSS cparasitic c=2.88f
xcl_a3 A3 VSS cparasitic c=2.88f
xcl_a_n0 A_N0 VSS cparasitic c=2.88f
xcl_a_n1 A_N1 VSS cparasitic c=2.88f
xcl_a_n2 A_N2 VSS cparasitic c=2.88f
xcl_a_n3 A_N3 VSS cparasitic c=2.88f
xcl_rwl0 RWL0 VSS cparasitic c=1.92f
xcl_rwl1 RWL1 VSS cparasitic c=1.92f
xcl_rwl10 RWL10 VSS cparasitic c=1.92f
xcl_rwl11 RWL11 VSS cparasitic c=1.92f
xcl_rwl12 RWL12 VSS cparasitic c=1.92f
xcl_rwl13 RWL13 VSS cparasitic c=1.92f
xcl_rwl14 RWL14 VSS cparasitic c=1.92f
xcl_rwl15 RWL15 VSS cparasitic c=1.92f
xcl_rwl2 RWL2 VSS cparasitic c=1.92f
xcl_rwl3 RWL3 VSS cparasitic c=1.92f
xcl_rwl4 RWL4 VSS cparasitic c=1.92f
xcl_rwl5 RWL5 VSS cparasitic c=1.92f
xcl_rwl6 RWL6 VSS cparasitic c=1.92f
xcl_rwl7 RWL7 VSS cparasitic c=1.92f
xcl_rwl8 RWL8 VSS cparasitic c=1.92f
xcl_rwl9 RWL9 VSS cparasitic c=1.92f
xcl_wwl0 WWL0 VSS cparasitic c=1.92f
xcl_wwl1 WWL1 VSS cparasitic c=1.92f
xcl_wwl10 WWL10 VSS cparasitic c=1.92f
xcl_wwl11 WWL11 VSS cparasitic c=1.92f
xcl_wwl12 WWL12 VSS cparasitic c=1.92f
xcl_wwl13 WWL13 VSS cparasitic c=1.92f
xcl_wwl14 WWL14 VSS cparasitic c=1.92f
xcl_wwl15 WWL15 VSS cparasitic c=1.92f
xcl_wwl2 WWL2 VSS cparasitic c=1.92f
xcl_wwl3 WWL3 VSS cparasitic c=1.92f
xcl_wwl4 WWL4 VSS cparasitic c=1.92f
xcl_wwl5 WWL5 VSS cparasitic c=1.92f
xcl_wwl6 WWL6 VSS cparasitic c=1.92f
xcl_wwl7 WWL7 VSS cparasitic c=1.92f
xcl_wwl8 WWL8 VSS cparasitic c=1.92f
xcl_wwl9 WWL9 VSS cparasitic c=1.92f
xcl_phn0 phn0 VSS cparasitic c=2.88f
xcl_phn1 phn1 VSS cparasitic c=2.88f
xcl_phn2 phn2 VSS cparasitic c=2.88f
xcl_phn3 phn3 VSS cparasitic c=2.88f
xcl_pln0 pln0 VSS cparasitic c=2.88f
xcl_pln1 pln1 VSS cparasitic c=2.88f
xcl_pln2 pln2 VSS cparasitic c=2.88f
xcl_pln3 pln3 VSS cparasitic c=2.88f
xcl_sel0 sel0 VSS cparasitic c=3.84f
xcl_sel1 sel1 VSS cparasitic c=3.84f
xcl_sel10 sel10 VSS cparasitic c=3.84f
xcl_sel11 sel11 VSS cparasitic c=3.84f
xcl_sel12 sel12 VSS cparasitic c=3.84f
xcl_sel13 sel13 VSS cparasitic c=3.84f
xcl_sel14 sel14 VSS cparasitic c=3.84f
xcl_sel15 sel15 VSS cparasitic c=3.84f
xcl_sel2 sel2 VSS cparasitic c=3.84f
xcl_sel3 sel3 VSS cparasitic c=3.84f
xcl_sel4 sel4 VSS cparasitic c=3.84f
xcl_sel5 sel5 VSS cparasitic c=3.84f
xcl_sel6 sel6 VSS cparasitic c=3.84f
xcl_sel7 sel7 VSS cparasitic c=3.84f
xcl_sel8 sel8 VSS cparasitic c=3.84f
xcl_sel9 sel9 VSS cparasitic c=3.84f
xcl_sn0 sn0 VSS cparasitic c=2.88f
xcl_sn1 sn1 VSS cparasitic c=2.88f
xcl_sn10 sn10 VSS cparasitic c=2.88f
xcl_sn11 sn11 VSS cparasitic c=2.88f
xcl_sn12 sn12 VSS cparasitic c=2.88f
xcl_sn13 sn13 VSS cparasitic c=2.88f
xcl_sn14 sn14 VSS cparasitic c=2.88f
xcl_sn15 sn15 VSS cparasitic c=2.88f
xcl_sn2 sn2 VSS cparasitic c=2.88f
xcl_sn3 sn3 VSS cparasitic c=2.88f
xcl_sn4 sn4 VSS cparasitic c=2.88f
xcl_sn5 sn5 VSS cparasitic c=2.88f
xcl_sn6 sn6 VSS cparasitic c=2.88f
xcl_sn7 sn7 VSS cparasitic c=2.88f
xcl_sn8 sn8 VSS cparasitic c=2.88f
xcl_sn9 sn9 VSS cparasitic c=2.88f
* END OF WIRE ESTIMATES
.ends sram_decoder
