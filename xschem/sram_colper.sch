v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge, restores a written bitline (28 fF) to 90% in 0.7 ns at ss_cold} 60 -220 0 0 0.2 0.2 {}
T {as MPBL} 660 -220 0 0 0.2 0.2 {}
T {equalize} 360 -420 0 0 0.2 0.2 {}
T {keeper, holds the high bitline during a write while precharge is off} 60 -620 0 0 0.2 0.2 {}
T {as MKBL} 660 -620 0 0 0.2 0.2 {}
T {write stack, bitline below 10% in 0.4 ns at ss_cold, leaks about 10 nA at ff_hot} 60 -20 0 0 0.2 0.2 {}
T {as MEBL} 60 120 0 0 0.2 0.2 {}
T {as MEBL} 660 -20 0 0 0.2 0.2 {}
T {as MEBL} 660 120 0 0 0.2 0.2 {}
T {data inverter} 1260 -220 0 0 0.2 0.2 {}
T {data inverter} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPBL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDDL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPBLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 580 -200 0 0 {name=l6 lab=PRE_N}
C {lab_pin.sym} 620 -230 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 620 -200 0 0 {name=l8 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l9 lab=BLB}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 320 -430 0 0 {name=l11 lab=BL}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MKBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l13 lab=BL}
C {lab_pin.sym} -20 -600 0 0 {name=l14 lab=BLB}
C {lab_pin.sym} 20 -630 0 0 {name=l15 lab=VDDL}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MKBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 580 -600 0 0 {name=l18 lab=BL}
C {lab_pin.sym} 620 -630 0 0 {name=l19 lab=VDDL}
C {lab_pin.sym} 620 -600 0 0 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MEBL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=WE}
C {lab_pin.sym} 20 30 0 0 {name=l23 lab=DRIVE_BL}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MDBL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l25 lab=DRIVE_BL}
C {lab_pin.sym} -20 140 0 0 {name=l26 lab=DIN_N}
C {lab_pin.sym} 20 170 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 140 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MEBLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l29 lab=BLB}
C {lab_pin.sym} 580 0 0 0 {name=l30 lab=WE}
C {lab_pin.sym} 620 30 0 0 {name=l31 lab=DRIVE_BLB}
C {lab_pin.sym} 620 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 140 0 0 {name=MDBLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 110 0 0 {name=l33 lab=DRIVE_BLB}
C {lab_pin.sym} 580 140 0 0 {name=l34 lab=DIN}
C {lab_pin.sym} 620 170 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 140 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l37 lab=DIN_N}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=DIN}
C {lab_pin.sym} 1220 -230 0 0 {name=l39 lab=VDDL}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l41 lab=DIN_N}
C {lab_pin.sym} 1180 0 0 0 {name=l42 lab=DIN}
C {lab_pin.sym} 1220 30 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l44 lab=VSS}
C {iopin.sym} -600 -280 0 0 {name=p1 lab=BL}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=BLB}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} -600 -220 0 0 {name=p4 lab=WE}
C {ipin.sym} -600 -200 0 0 {name=p5 lab=DIN}
C {iopin.sym} -600 -180 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
