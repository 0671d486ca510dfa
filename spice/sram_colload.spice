.subckt sram_colload
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ FOOT PRE_N WE SAE SARST VDDL VSS

* WORDLINES
* Gates of 15 columns as one device each: two 0.3 um write access gates or two 0.5 um
* read-stack gates a column. The wire is that of 15 extracted columns (1.061 fF of WWL and
* 0.972 fF of RWL in each), since column 15 brings its own.
xmw0 VSS WWL0 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw0 WWL0 VSS cparasitic c=15.92f
xmr0 VSS RWL0 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr0 RWL0 VSS cparasitic c=14.58f
xmw1 VSS WWL1 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw1 WWL1 VSS cparasitic c=15.92f
xmr1 VSS RWL1 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr1 RWL1 VSS cparasitic c=14.58f
xmw2 VSS WWL2 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw2 WWL2 VSS cparasitic c=15.92f
xmr2 VSS RWL2 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr2 RWL2 VSS cparasitic c=14.58f
xmw3 VSS WWL3 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw3 WWL3 VSS cparasitic c=15.92f
xmr3 VSS RWL3 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr3 RWL3 VSS cparasitic c=14.58f
xmw4 VSS WWL4 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw4 WWL4 VSS cparasitic c=15.92f
xmr4 VSS RWL4 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr4 RWL4 VSS cparasitic c=14.58f
xmw5 VSS WWL5 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw5 WWL5 VSS cparasitic c=15.92f
xmr5 VSS RWL5 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr5 RWL5 VSS cparasitic c=14.58f
xmw6 VSS WWL6 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw6 WWL6 VSS cparasitic c=15.92f
xmr6 VSS RWL6 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr6 RWL6 VSS cparasitic c=14.58f
xmw7 VSS WWL7 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw7 WWL7 VSS cparasitic c=15.92f
xmr7 VSS RWL7 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr7 RWL7 VSS cparasitic c=14.58f
xmw8 VSS WWL8 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw8 WWL8 VSS cparasitic c=15.92f
xmr8 VSS RWL8 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr8 RWL8 VSS cparasitic c=14.58f
xmw9 VSS WWL9 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw9 WWL9 VSS cparasitic c=15.92f
xmr9 VSS RWL9 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr9 RWL9 VSS cparasitic c=14.58f
xmw10 VSS WWL10 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw10 WWL10 VSS cparasitic c=15.92f
xmr10 VSS RWL10 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr10 RWL10 VSS cparasitic c=14.58f
xmw11 VSS WWL11 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw11 WWL11 VSS cparasitic c=15.92f
xmr11 VSS RWL11 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr11 RWL11 VSS cparasitic c=14.58f
xmw12 VSS WWL12 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw12 WWL12 VSS cparasitic c=15.92f
xmr12 VSS RWL12 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr12 RWL12 VSS cparasitic c=14.58f
xmw13 VSS WWL13 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw13 WWL13 VSS cparasitic c=15.92f
xmr13 VSS RWL13 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr13 RWL13 VSS cparasitic c=14.58f
xmw14 VSS WWL14 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw14 WWL14 VSS cparasitic c=15.92f
xmr14 VSS RWL14 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr14 RWL14 VSS cparasitic c=14.58f
xmw15 VSS WWL15 VSS VSS sg13_lv_nmos w=9u l=0.13u ng=10 m=1
xcw15 WWL15 VSS cparasitic c=15.92f
xmr15 VSS RWL15 VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
xcr15 RWL15 VSS cparasitic c=14.58f

* COLUMN CONTROLS
* 15 footers of 1 um
xmfoot VSS FOOT VSS VSS sg13_lv_nmos w=15u l=0.13u ng=10 m=1
* 15 precharge-equalize sets of 2 + 2 + 1 um
xmpre VDDL PRE_N VDDL VDDL sg13_lv_pmos w=75u l=0.13u ng=30 m=1
* 15 write drivers with two 4 um enable devices
xmwe VSS WE VSS VSS sg13_lv_nmos w=120u l=0.13u ng=30 m=1
* 15 sense amplifiers: two 2 um isolation PMOS and a 6 um tail on SAE
xmsaep VDDL SAE VDDL VDDL sg13_lv_pmos w=60u l=0.13u ng=30 m=1
xmsaen VSS SAE VSS VSS sg13_lv_nmos w=90u l=0.13u ng=30 m=1
* 15 sense amplifiers on SARST: two 2 um isolation PMOS, the 2 um output PMOS, the
* reset inverter and the output pull-downs
xmsrp VDDL SARST VDDL VDDL sg13_lv_pmos w=105u l=0.13u ng=30 m=1
xmsrn VSS SARST VSS VSS sg13_lv_nmos w=22.5u l=0.13u ng=10 m=1

* LINES ACROSS THE COLUMNS
* As in sram16x16: from the control's edge of the corner, or the timer's, across the 16
* columns at the 3.25 um pitch, 62 um of Metal3 at 0.35 fF/um (design notes, Wire estimates)
xcfoot FOOT VSS cparasitic c=21.7f
xcpre PRE_N VSS cparasitic c=21.7f
xcwe WE VSS cparasitic c=21.7f
xcsae SAE VSS cparasitic c=21.7f
xcsarst SARST VSS cparasitic c=21.7f
.ends sram_colload
