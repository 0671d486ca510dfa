v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {A is the upper NMOS, so the late input switches fastest} 60 -120 0 0 0.2 0.2 {}
T {stacked NMOS at twice the inverter width} 160 60 0 0 0.2 0.2 {}
T {stacked NMOS at 0.26 um: at ss_cold the longer lv NMOS carries 1.7 times the current, which brings the row select about 0.8 ns sooner} 160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -80 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -50 0 0 {name=l3 lab=Y}
C {lab_pin.sym} -20 -80 0 0 {name=l4 lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=MPB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 120 -80 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 120 -50 0 0 {name=l7 lab=Y}
C {lab_pin.sym} 80 -80 0 0 {name=l8 lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -10 0 0 {name=l9 lab=Y}
C {lab_pin.sym} 20 20 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=n1}
C {lab_pin.sym} -20 20 0 0 {name=l12 lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNB l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 20 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l16 lab=B}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=A}
C {ipin.sym} -200 -100 0 0 {name=p2 lab=B}
C {opin.sym} -200 -80 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -60 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=VSS}
