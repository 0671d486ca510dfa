.subckt sram_decload RDEN WREN VDDL VSS

* ENABLE LINES
* The enable gates of 16 wordline drivers on each line, as one device each: 1.2 um PMOS
* and 1.2 um NMOS a driver. The wire is the decoder's own estimate, 68.4 um of Metal2
* (design notes, Wire estimates).
xmrp VDDL RDEN VDDL VDDL sg13_lv_pmos w=19.2u l=0.13u ng=16 m=1
xmrn VSS RDEN VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=16 m=1
xcr RDEN VSS cparasitic c=23.94f
xmwp VDDL WREN VDDL VDDL sg13_lv_pmos w=19.2u l=0.13u ng=16 m=1
xmwn VSS WREN VSS VSS sg13_lv_nmos w=19.2u l=0.13u ng=16 m=1
xcw WREN VSS cparasitic c=23.94f
.ends sram_decload
