v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {four times sram_nand2, for the pulse latch and the enables} 300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=B}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNA l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=B}
C {opin.sym} -400 -260 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
