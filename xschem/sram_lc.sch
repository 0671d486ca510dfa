v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -520 -220 0 0 {name=p1 lab=OUT}
C {ipin.sym} 520 -220 2 0 {name=p2 lab=OUTB}
C {opin.sym} 720 -20 0 0 {name=p3 lab=Q}
C {iopin.sym} -260 -300 2 0 {name=p4 lab=VDD}
C {iopin.sym} -500 160 2 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -220 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -100 0 1 {name=MPK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 40 0 1 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 40 0 0 {name=MND l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 1 {name=MPIB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MPKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 40 0 0 {name=MNKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 40 0 1 {name=MNDB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MPQ l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 40 0 0 {name=MNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -260 -300 -200 -300 {}
N -200 -300 200 -300 {}
N 200 -300 660 -300 {}
N -500 160 -400 160 {}
N -400 160 -200 160 {}
N -200 160 200 160 {}
N 200 160 400 160 {}
N 400 160 660 160 {}
N -200 -220 -200 -250 {}
N -200 -250 -200 -300 {}
N 200 -220 200 -250 {}
N 200 -250 200 -300 {}
N 660 -100 660 -130 {}
N 660 -130 660 -300 {}
N -200 40 -200 70 {}
N -200 70 -200 160 {}
N 200 40 200 70 {}
N 200 70 200 160 {}
N -400 40 -400 70 {}
N -400 70 -400 160 {}
N 400 40 400 70 {}
N 400 70 400 160 {}
N 660 40 660 70 {}
N 660 70 660 160 {}
N -520 -220 -480 -220 {}
N -480 -220 -240 -220 {}
N -480 -220 -480 40 {}
N -480 40 -440 40 {}
N 520 -220 480 -220 {}
N 480 -220 240 -220 {}
N 480 -220 480 40 {}
N 480 40 440 40 {}
N -200 -190 -200 -160 {}
N -200 -160 -200 -130 {}
C {lab_wire.sym} -200 -160 0 0 {name=l1 lab=PULL}
N 200 -190 200 -160 {}
N 200 -160 200 -130 {}
C {lab_wire.sym} 200 -160 0 1 {name=l2 lab=PULLB}
N -200 -100 -270 -100 {}
C {lab_pin.sym} -270 -100 0 0 {name=l3 lab=VDD}
N 200 -100 270 -100 {}
C {lab_pin.sym} 270 -100 0 1 {name=l4 lab=VDD}
N -400 10 -400 -40 {}
N -400 -40 -200 -40 {}
N -200 -40 140 -40 {}
N -200 -70 -200 -40 {}
N -200 -40 -200 10 {}
N 400 10 400 -20 {}
N 400 -20 200 -20 {}
N 200 -20 -140 -20 {}
N 200 -70 200 -20 {}
N 200 -20 200 10 {}
N -160 -100 -140 -100 {}
N -140 -100 -140 -20 {}
N -140 -20 -140 40 {}
N -140 40 -160 40 {}
N 160 -100 140 -100 {}
N 140 -100 140 -40 {}
N 140 -40 140 40 {}
N 140 40 160 40 {}
C {lab_wire.sym} -300 -40 0 0 {name=l5 lab=HOLD}
C {lab_wire.sym} 300 -20 0 1 {name=l6 lab=HOLDB}
N 620 -100 600 -100 {}
N 600 -100 600 40 {}
N 600 40 620 40 {}
N 600 40 600 110 {}
C {lab_pin.sym} 600 110 0 0 {name=l7 lab=HOLD}
N 660 -70 660 -20 {}
N 660 -20 660 10 {}
N 660 -20 720 -20 {}
T {MPI, MPIB: gated by its own input, only VDD - VDDL of drive while its side is pulled down, so the pull-down wins at sf_cold
MPK, MPKB: 0.6u, pulls the far side up quickly once the near side falls
MNK, MNKB: NMOS keepers, both nodes driven between reads
MND, MNDB: 2u, gate at VDDL, flips the latch in about 0.3 ns at ss_cold
MPQ, MNQ: Q driver into a buf_2 input and 10 fF} -520 210 0 0 0.25 0.25 {}
