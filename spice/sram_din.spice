.subckt sram_din D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 EN ENB
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDL VSS
xld0 D0 EN ENB DL0 dn0 VDDL VSS sram_latch
xld1 D1 EN ENB DL1 dn1 VDDL VSS sram_latch
xld2 D2 EN ENB DL2 dn2 VDDL VSS sram_latch
xld3 D3 EN ENB DL3 dn3 VDDL VSS sram_latch
xld4 D4 EN ENB DL4 dn4 VDDL VSS sram_latch
xld5 D5 EN ENB DL5 dn5 VDDL VSS sram_latch
xld6 D6 EN ENB DL6 dn6 VDDL VSS sram_latch
xld7 D7 EN ENB DL7 dn7 VDDL VSS sram_latch
xld8 D8 EN ENB DL8 dn8 VDDL VSS sram_latch
xld9 D9 EN ENB DL9 dn9 VDDL VSS sram_latch
xld10 D10 EN ENB DL10 dn10 VDDL VSS sram_latch
xld11 D11 EN ENB DL11 dn11 VDDL VSS sram_latch
xld12 D12 EN ENB DL12 dn12 VDDL VSS sram_latch
xld13 D13 EN ENB DL13 dn13 VDDL VSS sram_latch
xld14 D14 EN ENB DL14 dn14 VDDL VSS sram_latch
xld15 D15 EN ENB DL15 dn15 VDDL VSS sram_latch
.ends sram_din
