.subckt sram_column BL BLB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 FOOT VDDL VSS

* CELLS
xc0 BL BLB WWL0 RWL0 VGND VDDL VSS sram_cell10t
xc1 BL BLB WWL1 RWL1 VGND VDDL VSS sram_cell10t
xc2 BL BLB WWL2 RWL2 VGND VDDL VSS sram_cell10t
xc3 BL BLB WWL3 RWL3 VGND VDDL VSS sram_cell10t
xc4 BL BLB WWL4 RWL4 VGND VDDL VSS sram_cell10t
xc5 BL BLB WWL5 RWL5 VGND VDDL VSS sram_cell10t
xc6 BL BLB WWL6 RWL6 VGND VDDL VSS sram_cell10t
xc7 BL BLB WWL7 RWL7 VGND VDDL VSS sram_cell10t
xc8 BL BLB WWL8 RWL8 VGND VDDL VSS sram_cell10t
xc9 BL BLB WWL9 RWL9 VGND VDDL VSS sram_cell10t
xc10 BL BLB WWL10 RWL10 VGND VDDL VSS sram_cell10t
xc11 BL BLB WWL11 RWL11 VGND VDDL VSS sram_cell10t
xc12 BL BLB WWL12 RWL12 VGND VDDL VSS sram_cell10t
xc13 BL BLB WWL13 RWL13 VGND VDDL VSS sram_cell10t
xc14 BL BLB WWL14 RWL14 VGND VDDL VSS sram_cell10t
xc15 BL BLB WWL15 RWL15 VGND VDDL VSS sram_cell10t

* FOOTER
* One NMOS for 16 cells. It only carries latch leakage and the discharge of VGND
* at the end of a write, so it needs no read current.
XMFOOT VGND FOOT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends sram_column
