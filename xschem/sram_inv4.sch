v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drives about 60 fF of line in 0.3 ns at ss_cold} 60 -80 0 0 0.2 0.2 {}
T {P twice N for equal edges} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=MP l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} 20 -40 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} 20 -10 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 10 0 0 {name=l4 lab=Y}
C {lab_pin.sym} 20 40 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 -40 0 0 {name=l7 lab=A}
C {lab_pin.sym} -20 40 0 0 {name=l8 lab=A}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=A}
C {opin.sym} -200 -80 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=VDDL}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=VSS}
