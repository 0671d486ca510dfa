v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {EN on the upper NMOS: the enable arrives last} 300 -300 0 0 0.2 0.2 {}
T {MPE 2.4u: the wordline falls soon after a slow EN fall at ss_cold, which ends the access sooner} 300 -320 0 0 0.2 0.2 {}
T {driver at a fan-out of four into 16 cells and 67 um of line, about 35 fF} 300 -280 0 0 0.2 0.2 {}
T {NAND NMOS at 0.26 um: at ss_cold the longer lv NMOS carries 1.7 times the current and its threshold spread moves the wordline far less} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPE l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=g}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPS l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -230 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 80 -200 0 0 {name=l6 lab=SEL}
C {lab_pin.sym} 120 -170 0 0 {name=l7 lab=g}
C {lab_pin.sym} 120 -200 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNE l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=g}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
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
C {ipin.sym} -400 -300 0 0 {name=p1 lab=SEL}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -260 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
