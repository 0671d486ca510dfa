v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -380 -340 0 0 {name=p1 lab=BL}
C {iopin.sym} 680 -340 0 0 {name=p2 lab=BLB}
C {ipin.sym} -170 -310 0 0 {name=p3 lab=WWL}
C {ipin.sym} -60 60 2 0 {name=p4 lab=RWL}
C {iopin.sym} 150 200 0 0 {name=p5 lab=VGND}
C {iopin.sym} -40 -280 2 0 {name=p6 lab=VDDL}
C {iopin.sym} -420 240 2 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 1 {name=MPQ l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -220 0 0 {name=MPQB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 1 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -190 0 1 {name=MWQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -170 0 0 {name=MWQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 1 {name=MRBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 180 0 1 {name=MDBL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 60 0 0 {name=MRBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 180 0 0 {name=MDBLB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -280 -20 -280 {}
N -20 -280 320 -280 {}
N -20 -220 -20 -250 {}
N -20 -250 -20 -280 {}
N 320 -220 320 -250 {}
N 320 -250 320 -280 {}
N -160 -190 -130 -190 {}
N -130 -190 -130 -310 {}
N 460 -170 430 -170 {}
N 430 -170 430 -310 {}
N -170 -310 -130 -310 {}
N -130 -310 430 -310 {}
N -380 -340 -380 -250 {}
N -380 -250 -380 0 {}
N -380 0 -140 0 {}
N -140 0 -140 30 {}
N -200 -220 -200 -250 {}
N -200 -250 -380 -250 {}
N 680 -340 680 -250 {}
N 680 -250 680 0 {}
N 680 0 440 0 {}
N 440 0 440 30 {}
N 500 -200 500 -250 {}
N 500 -250 680 -250 {}
N -20 -190 -20 -160 {}
N -20 -160 -20 -130 {}
N -200 -160 -20 -160 {}
N -20 -160 260 -160 {}
N 320 -190 320 -140 {}
N 320 -140 320 -130 {}
N 500 -140 320 -140 {}
N 320 -140 40 -140 {}
N 20 -220 40 -220 {}
N 40 -220 40 -140 {}
N 40 -140 40 -100 {}
N 40 -100 20 -100 {}
N 40 -100 40 180 {}
N 40 180 -100 180 {}
N 280 -220 260 -220 {}
N 260 -220 260 -160 {}
N 260 -160 260 -100 {}
N 260 -100 280 -100 {}
N 260 -100 260 180 {}
N 260 180 400 180 {}
C {lab_wire.sym} -110 -160 0 0 {name=l1 lab=Q}
C {lab_wire.sym} 410 -140 0 0 {name=l2 lab=QB}
N -20 -70 -20 -40 {}
N -20 -40 150 -40 {}
N 150 -40 320 -40 {}
N 320 -40 320 -70 {}
N 150 -40 150 200 {}
N -140 90 -140 120 {}
N -140 120 -140 150 {}
N 440 90 440 120 {}
N 440 120 440 150 {}
C {lab_wire.sym} -140 120 0 0 {name=l3 lab=STACK_BL}
C {lab_wire.sym} 440 120 0 1 {name=l4 lab=STACK_BLB}
N -100 60 -60 60 {}
N 400 60 360 60 {}
C {lab_pin.sym} 360 60 0 0 {name=l5 lab=RWL}
N -140 180 -140 210 {}
N -140 210 -140 240 {}
N 440 180 440 210 {}
N 440 210 440 240 {}
N -420 240 -140 240 {}
N -140 240 440 240 {}
N -20 -100 -90 -100 {}
C {lab_pin.sym} -90 -100 0 0 {name=l6 lab=VSS}
N -200 -190 -270 -190 {}
C {lab_pin.sym} -270 -190 0 0 {name=l7 lab=VSS}
N -140 60 -210 60 {}
C {lab_pin.sym} -210 60 0 0 {name=l8 lab=VSS}
N 320 -100 390 -100 {}
C {lab_pin.sym} 390 -100 0 1 {name=l9 lab=VSS}
N 500 -170 570 -170 {}
C {lab_pin.sym} 570 -170 0 1 {name=l10 lab=VSS}
N 440 60 510 60 {}
C {lab_pin.sym} 510 60 0 1 {name=l11 lab=VSS}
T {MPQ, MPQB: weak pull-up, a quarter of the access current at sf_cold, long to cut leakage
MNQ, MNQB: minimum length, a longer lv NMOS leaks more at ff_hot (reverse short-channel effect)
MWQ, MWQB: write access, four times MPQ at sf_cold, narrower would save no leakage
MRBL, MDBL, MRBLB, MDBLB: read stack at minimum length, 5.5 uA at ss_cold} -420 290 0 0 0.25 0.25 {}
