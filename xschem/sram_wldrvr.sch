v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica wordline driver: the wordline driver with a NOR of RDEN and WREN in place of its NAND} 300 -320 0 0 0.2 0.2 {}
T {NOR NMOS on RDEN 0.8/0.52 um: g falls as fast as in the row driver, and the larger area keeps the replica's spread against the real wordline near 0.02 ns at ss_cold} 300 -300 0 0 0.2 0.2 {}
T {NOR PMOS 2.4 um in series: the NAND's 1.2 um PMOS, so g rises as fast} 300 -280 0 0 0.2 0.2 {}
T {NOR NMOS on WREN 1.2 um: in a write it also drains the node between the PMOS} 300 -260 0 0 0.2 0.2 {}
T {output inverter as in sram_wldrv} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPB l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 -270 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=g}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA l=0.52u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=g}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=MNB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l13 lab=g}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=B}
C {lab_pin.sym} 120 -70 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MPD l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l17 lab=VDDL}
C {lab_pin.sym} 230 -200 0 0 {name=l18 lab=g}
C {lab_pin.sym} 270 -170 0 0 {name=l19 lab=WL}
C {lab_pin.sym} 270 -200 0 0 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -100 0 0 {name=MND l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -130 0 0 {name=l21 lab=WL}
C {lab_pin.sym} 230 -100 0 0 {name=l22 lab=g}
C {lab_pin.sym} 270 -70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 270 -100 0 0 {name=l24 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=B}
C {opin.sym} -400 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
