.subckt sram16x16 CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TRIM0 TRIM1 TRIM2
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDL VDD VSS

* CONTROL, DECODE AND TIMING
xctrl CLK CEN WEN A0 A1 A2 A3 done_n idle
+ al0 al1 al2 al3 an0 an1 an2 an3 en enb
+ rden wren pre_n foot we sarst VDDL VSS sram_ctrl
xdin D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 en enb
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 VDDL VSS sram_din
xdec al0 al1 al2 al3 an0 an1 an2 an3 rden wren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ VDDL VSS sram_decoder
xtim rden wren we pre_n sarst TRIM0 TRIM1 TRIM2 rwlr idle sae done_n VDDL VSS sram_timer

* ARRAY
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ foot VDDL VSS sram_array

* COLUMN PERIPHERY
xp0 bl0 blb0 pre_n we dl0 sae sarst Q0 VDDL VDD VSS sram_periph
xp1 bl1 blb1 pre_n we dl1 sae sarst Q1 VDDL VDD VSS sram_periph
xp2 bl2 blb2 pre_n we dl2 sae sarst Q2 VDDL VDD VSS sram_periph
xp3 bl3 blb3 pre_n we dl3 sae sarst Q3 VDDL VDD VSS sram_periph
xp4 bl4 blb4 pre_n we dl4 sae sarst Q4 VDDL VDD VSS sram_periph
xp5 bl5 blb5 pre_n we dl5 sae sarst Q5 VDDL VDD VSS sram_periph
xp6 bl6 blb6 pre_n we dl6 sae sarst Q6 VDDL VDD VSS sram_periph
xp7 bl7 blb7 pre_n we dl7 sae sarst Q7 VDDL VDD VSS sram_periph
xp8 bl8 blb8 pre_n we dl8 sae sarst Q8 VDDL VDD VSS sram_periph
xp9 bl9 blb9 pre_n we dl9 sae sarst Q9 VDDL VDD VSS sram_periph
xp10 bl10 blb10 pre_n we dl10 sae sarst Q10 VDDL VDD VSS sram_periph
xp11 bl11 blb11 pre_n we dl11 sae sarst Q11 VDDL VDD VSS sram_periph
xp12 bl12 blb12 pre_n we dl12 sae sarst Q12 VDDL VDD VSS sram_periph
xp13 bl13 blb13 pre_n we dl13 sae sarst Q13 VDDL VDD VSS sram_periph
xp14 bl14 blb14 pre_n we dl14 sae sarst Q14 VDDL VDD VSS sram_periph
xp15 bl15 blb15 pre_n we dl15 sae sarst Q15 VDDL VDD VSS sram_periph

* LINES ACROSS THE COLUMNS
* By the rule of the design notes (Wire estimates): from the control's edge of the corner, or
* the timer's, across the 16 columns at the 3.25 um pitch, 62 um of Metal3 at 0.35 fF/um.
* The data lines carry their estimates in sram_din.
xcsae sae VSS cparasitic c=21.7f
xcpre_n pre_n VSS cparasitic c=21.7f
xcfoot foot VSS cparasitic c=21.7f
xcwe we VSS cparasitic c=21.7f
xcsarst sarst VSS cparasitic c=21.7f
.ends sram16x16
