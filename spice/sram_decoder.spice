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

* PREDECODE LINES
* Each runs along 16 rows at the 2.6 um cell pitch plus 10 um, 52 um at 0.2 fF/um.
xcpl0 pl0 VSS cparasitic c=10.4f
xcpl1 pl1 VSS cparasitic c=10.4f
xcpl2 pl2 VSS cparasitic c=10.4f
xcpl3 pl3 VSS cparasitic c=10.4f
xcph0 ph0 VSS cparasitic c=10.4f
xcph1 ph1 VSS cparasitic c=10.4f
xcph2 ph2 VSS cparasitic c=10.4f
xcph3 ph3 VSS cparasitic c=10.4f
xcrden RDEN VSS cparasitic c=10.4f
xcwren WREN VSS cparasitic c=10.4f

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
.ends sram_decoder
