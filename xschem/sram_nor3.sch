v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {three PMOS in series, sized for a slow rise that sits off every timed edge} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPC l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l17 lab=VDDL}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=C}
C {lab_pin.sym} 20 -270 0 0 {name=l19 lab=p2}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPB l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=p2}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=p1}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=p1}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 80 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 120 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l21 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=C}
C {lab_pin.sym} 220 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l24 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=B}
C {ipin.sym} -400 -260 0 0 {name=p6 lab=C}
C {opin.sym} -400 -240 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -220 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=VSS}
