.subckt sram_din D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 EN ENB
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDDL VSS

* ENABLE BUFFERS
* The 16 latches and their enable lines along the periphery hang on a buffer pair at the row's
* corner end rather than on the control's EN and ENB, whose rise after an access opens the
* address latches for the next one. en_d switches with EN, and enb_d one stage after ENB.
xben ENB en_d VDDL VSS sram_inv4
xbenb EN enb_d VDDL VSS sram_inv4

* LATCHES
xld0 D0 en_d enb_d DL0 dn0 VDDL VSS sram_latch
xld1 D1 en_d enb_d DL1 dn1 VDDL VSS sram_latch
xld2 D2 en_d enb_d DL2 dn2 VDDL VSS sram_latch
xld3 D3 en_d enb_d DL3 dn3 VDDL VSS sram_latch
xld4 D4 en_d enb_d DL4 dn4 VDDL VSS sram_latch
xld5 D5 en_d enb_d DL5 dn5 VDDL VSS sram_latch
xld6 D6 en_d enb_d DL6 dn6 VDDL VSS sram_latch
xld7 D7 en_d enb_d DL7 dn7 VDDL VSS sram_latch
xld8 D8 en_d enb_d DL8 dn8 VDDL VSS sram_latch
xld9 D9 en_d enb_d DL9 dn9 VDDL VSS sram_latch
xld10 D10 en_d enb_d DL10 dn10 VDDL VSS sram_latch
xld11 D11 en_d enb_d DL11 dn11 VDDL VSS sram_latch
xld12 D12 en_d enb_d DL12 dn12 VDDL VSS sram_latch
xld13 D13 en_d enb_d DL13 dn13 VDDL VSS sram_latch
xld14 D14 en_d enb_d DL14 dn14 VDDL VSS sram_latch
xld15 D15 en_d enb_d DL15 dn15 VDDL VSS sram_latch

* WIRE ESTIMATES, typed by scripts/wire_estimates.py; run it, do not edit by hand.
* Rule: 0.32 fF/um of Metal1, 0.35 fF/um of Metal2 or Metal3; a local net
* 3 um of Metal1 for each pin in the block plus 3 um (design notes, Wire estimates).
* Route: latched data up its slice of the periphery to the write driver, 30 um, 10.5f a net
xcr_dl0 DL0 VSS cparasitic c=10.5f
xcr_dl1 DL1 VSS cparasitic c=10.5f
xcr_dl2 DL2 VSS cparasitic c=10.5f
xcr_dl3 DL3 VSS cparasitic c=10.5f
xcr_dl4 DL4 VSS cparasitic c=10.5f
xcr_dl5 DL5 VSS cparasitic c=10.5f
xcr_dl6 DL6 VSS cparasitic c=10.5f
xcr_dl7 DL7 VSS cparasitic c=10.5f
xcr_dl8 DL8 VSS cparasitic c=10.5f
xcr_dl9 DL9 VSS cparasitic c=10.5f
xcr_dl10 DL10 VSS cparasitic c=10.5f
xcr_dl11 DL11 VSS cparasitic c=10.5f
xcr_dl12 DL12 VSS cparasitic c=10.5f
xcr_dl13 DL13 VSS cparasitic c=10.5f
xcr_dl14 DL14 VSS cparasitic c=10.5f
xcr_dl15 DL15 VSS cparasitic c=10.5f
* Route: buffered latch enables from the corner along the 16 latches below the periphery, 67 um, 23.45f a net
xcr_en_d en_d VSS cparasitic c=23.45f
xcr_enb_d enb_d VSS cparasitic c=23.45f
* Local nets: pins in the block
xcl_d0 D0 VSS cparasitic c=1.92f
xcl_d1 D1 VSS cparasitic c=1.92f
xcl_d10 D10 VSS cparasitic c=1.92f
xcl_d11 D11 VSS cparasitic c=1.92f
xcl_d12 D12 VSS cparasitic c=1.92f
xcl_d13 D13 VSS cparasitic c=1.92f
xcl_d14 D14 VSS cparasitic c=1.92f
xcl_d15 D15 VSS cparasitic c=1.92f
xcl_d2 D2 VSS cparasitic c=1.92f
xcl_d3 D3 VSS cparasitic c=1.92f
xcl_d4 D4 VSS cparasitic c=1.92f
xcl_d5 D5 VSS cparasitic c=1.92f
xcl_d6 D6 VSS cparasitic c=1.92f
xcl_d7 D7 VSS cparasitic c=1.92f
xcl_d8 D8 VSS cparasitic c=1.92f
xcl_d9 D9 VSS cparasitic c=1.92f
xcl_dl0 DL0 VSS cparasitic c=1.92f
xcl_dl1 DL1 VSS cparasitic c=1.92f
xcl_dl10 DL10 VSS cparasitic c=1.92f
xcl_dl11 DL11 VSS cparasitic c=1.92f
xcl_dl12 DL12 VSS cparasitic c=1.92f
xcl_dl13 DL13 VSS cparasitic c=1.92f
xcl_dl14 DL14 VSS cparasitic c=1.92f
xcl_dl15 DL15 VSS cparasitic c=1.92f
xcl_dl2 DL2 VSS cparasitic c=1.92f
xcl_dl3 DL3 VSS cparasitic c=1.92f
xcl_dl4 DL4 VSS cparasitic c=1.92f
xcl_dl5 DL5 VSS cparasitic c=1.92f
xcl_dl6 DL6 VSS cparasitic c=1.92f
xcl_dl7 DL7 VSS cparasitic c=1.92f
xcl_dl8 DL8 VSS cparasitic c=1.92f
xcl_dl9 DL9 VSS cparasitic c=1.92f
xcl_en EN VSS cparasitic c=1.92f
xcl_enb ENB VSS cparasitic c=1.92f
xcl_dn0 dn0 VSS cparasitic c=1.92f
xcl_dn1 dn1 VSS cparasitic c=1.92f
xcl_dn10 dn10 VSS cparasitic c=1.92f
xcl_dn11 dn11 VSS cparasitic c=1.92f
xcl_dn12 dn12 VSS cparasitic c=1.92f
xcl_dn13 dn13 VSS cparasitic c=1.92f
xcl_dn14 dn14 VSS cparasitic c=1.92f
xcl_dn15 dn15 VSS cparasitic c=1.92f
xcl_dn2 dn2 VSS cparasitic c=1.92f
xcl_dn3 dn3 VSS cparasitic c=1.92f
xcl_dn4 dn4 VSS cparasitic c=1.92f
xcl_dn5 dn5 VSS cparasitic c=1.92f
xcl_dn6 dn6 VSS cparasitic c=1.92f
xcl_dn7 dn7 VSS cparasitic c=1.92f
xcl_dn8 dn8 VSS cparasitic c=1.92f
xcl_dn9 dn9 VSS cparasitic c=1.92f
* END OF WIRE ESTIMATES
.ends sram_din
