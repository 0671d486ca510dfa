v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {weak pull-up, a quarter of the access current at sf_cold, long to cut leakage} 60 -220 0 0 0.2 0.2 {}
T {as MPQ} 660 -220 0 0 0.2 0.2 {}
T {minimum length, a longer lv NMOS leaks more at ff_hot (reverse short-channel effect)} 60 -60 0 0 0.2 0.2 {}
T {as MNQ} 660 -60 0 0 0.2 0.2 {}
T {write access, four times MPQ at sf_cold, narrower would save no leakage} -540 -60 0 0 0.2 0.2 {}
T {as MWQ} 1260 -60 0 0 0.2 0.2 {}
T {read stack at minimum length, 5.5 uA at ss_cold} -540 140 0 0 0.2 0.2 {}
T {as MRBL, data gate on QB} -540 280 0 0 0.2 0.2 {}
T {as MRBL} 1260 140 0 0 0.2 0.2 {}
T {as MRBL, data gate on Q} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=Q}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPQB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 580 -200 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 620 -230 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 620 -200 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=Q}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 20 -10 0 0 {name=l11 lab=VGND}
C {lab_pin.sym} 20 -40 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -40 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 580 -40 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 620 -10 0 0 {name=l15 lab=VGND}
C {lab_pin.sym} 620 -40 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -40 0 0 {name=MWQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -70 0 0 {name=l17 lab=BL}
C {lab_pin.sym} -620 -40 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} -580 -10 0 0 {name=l19 lab=Q}
C {lab_pin.sym} -580 -40 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=MWQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -70 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 1180 -40 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 1220 -10 0 0 {name=l23 lab=QB}
C {lab_pin.sym} 1220 -40 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 160 0 0 {name=MRBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 130 0 0 {name=l25 lab=BL}
C {lab_pin.sym} -620 160 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} -580 190 0 0 {name=l27 lab=STACK_BL}
C {lab_pin.sym} -580 160 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MDBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l29 lab=STACK_BL}
C {lab_pin.sym} -620 300 0 0 {name=l30 lab=QB}
C {lab_pin.sym} -580 330 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} -580 300 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=MRBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 1180 160 0 0 {name=l34 lab=RWL}
C {lab_pin.sym} 1220 190 0 0 {name=l35 lab=STACK_BLB}
C {lab_pin.sym} 1220 160 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MDBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=STACK_BLB}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=VSS}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=WWL}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=RWL}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=VGND}
C {iopin.sym} -600 -180 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
