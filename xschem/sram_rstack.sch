v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {read stack as in the cell, 0.5 um at minimum length} 200 -200 0 0 0.2 0.2 {}
T {write access device of the cell, off, for the junction load} 200 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=MNA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 130 -100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 170 -70 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 170 -100 0 0 {name=l12 lab=VSS}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=BL}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=RWL}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
