v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -540 50 2 0 {name=p1 lab=BL}
C {iopin.sym} 540 50 0 0 {name=p2 lab=BLB}
C {ipin.sym} -540 -40 0 0 {name=p3 lab=PRE_N}
C {ipin.sym} -160 170 0 0 {name=p4 lab=WE}
C {ipin.sym} 130 340 2 0 {name=p5 lab=DIN}
C {iopin.sym} -500 -280 2 0 {name=p6 lab=VDDL}
C {iopin.sym} -500 380 2 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -40 0 0 {name=MPBL l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -40 0 1 {name=MPBLB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -40 0 0 {name=MEQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -200 0 1 {name=MKBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=MKBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 120 0 1 {name=MEBL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 240 0 1 {name=MDBL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MEBLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=MDBLB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 200 0 1 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 300 0 1 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -500 -280 -440 -280 {}
N -440 -280 -300 -280 {}
N -300 -280 300 -280 {}
N 300 -280 440 -280 {}
N -300 -200 -300 -230 {}
N -300 -230 -300 -280 {}
N 300 -200 300 -230 {}
N 300 -230 300 -280 {}
N -440 -40 -440 -70 {}
N -440 -70 -440 -280 {}
N 440 -40 440 -70 {}
N 440 -70 440 -280 {}
N -500 380 -300 380 {}
N -300 380 20 380 {}
N 20 380 300 380 {}
N -300 240 -300 270 {}
N -300 270 -300 380 {}
N 300 240 300 270 {}
N 300 270 300 380 {}
N 20 300 20 330 {}
N 20 330 20 380 {}
N -300 -170 -300 -140 {}
N -300 -140 -300 -80 {}
N -300 -80 -300 -10 {}
N -300 -10 -300 90 {}
N 300 -170 300 -120 {}
N 300 -120 300 -10 {}
N 300 -10 300 20 {}
N 300 20 300 90 {}
N -540 50 -300 50 {}
N 300 50 540 50 {}
N -300 -140 200 -140 {}
N 200 -140 200 -200 {}
N 200 -200 260 -200 {}
N 300 -120 -200 -120 {}
N -200 -120 -200 -200 {}
N -200 -200 -260 -200 {}
N -540 -40 -480 -40 {}
N -440 -10 -440 -10 {}
N -440 -10 -300 -10 {}
N 440 -10 440 -10 {}
N 440 -10 300 -10 {}
N 480 -40 520 -40 {}
C {lab_pin.sym} 520 -40 0 1 {name=l1 lab=PRE_N}
N -40 -40 -80 -40 {}
C {lab_pin.sym} -80 -40 0 0 {name=l2 lab=PRE_N}
N 0 -70 0 -80 {}
N 0 -80 -300 -80 {}
N 0 -10 0 20 {}
N 0 20 300 20 {}
N 0 -40 70 -40 {}
C {lab_pin.sym} 70 -40 0 1 {name=l3 lab=VDDL}
N -300 150 -300 180 {}
N -300 180 -300 210 {}
C {lab_wire.sym} -300 180 0 0 {name=l4 lab=DRIVE_BL}
N 300 150 300 180 {}
N 300 180 300 210 {}
C {lab_wire.sym} 300 180 0 1 {name=l5 lab=DRIVE_BLB}
N -260 120 -160 120 {}
N -160 120 260 120 {}
N -160 120 -160 170 {}
N -300 120 -370 120 {}
C {lab_pin.sym} -370 120 0 0 {name=l6 lab=VSS}
N 300 120 370 120 {}
C {lab_pin.sym} 370 120 0 1 {name=l7 lab=VSS}
N 20 200 20 170 {}
N 20 170 20 150 {}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VDDL}
N 20 230 20 240 {}
N 20 240 20 270 {}
N 20 240 -260 240 {}
C {lab_wire.sym} -120 240 0 0 {name=l9 lab=DIN_N}
N 60 200 80 200 {}
N 80 200 80 240 {}
N 80 240 80 300 {}
N 80 300 60 300 {}
N 80 240 260 240 {}
N 80 300 80 340 {}
N 80 340 130 340 {}
T {MKBL, MKBLB: keeper, holds the high bitline during a write while precharge is off
MPBL, MPBLB: precharge, restores a written bitline (28 fF) to 90% in 0.7 ns at ss_cold
MEQ: equalize
MEBL, MDBL, MEBLB, MDBLB: write stack, bitline below 10% in 0.4 ns at ss_cold, leaks about 10 nA at ff_hot
MPI, MNI: data inverter} -540 430 0 0 0.25 0.25 {}
