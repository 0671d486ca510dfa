.subckt sram_periph BL BLB PRE_N WE DIN SAE SARST Q VDDL VDD VSS
xcp BL BLB PRE_N WE DIN VDDL VSS sram_colper
xsa BL BLB SAE SARST out outb VDDL VSS sram_sa
xlc out outb Q VDD VSS sram_lc
.ends sram_periph
