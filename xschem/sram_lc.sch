v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gated by its own input: only VDD - VDDL of
drive while its side is pulled down, so the
pull-down wins at sf_cold} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PULL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {0.6u: pulls the far side up quickly once the
near side falls} 70 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=MPK l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l5 lab=PULL}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=HOLDB}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=HOLD}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VDD}
T {NMOS keepers: both nodes driven between
reads} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNK l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=HOLD}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=HOLDB}
C {lab_pin.sym} 20 290 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=VSS}
T {2u, gate at VDDL: flips the latch in about
0.3 ns at ss_cold} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 390 0 0 {name=MND l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} -20 390 0 0 {name=l14 lab=OUT}
C {lab_pin.sym} 20 420 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 390 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPIB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=PULLB}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 130 0 0 {name=MPKB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l21 lab=PULLB}
C {lab_pin.sym} 680 130 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} 720 160 0 0 {name=l23 lab=HOLDB}
C {lab_pin.sym} 720 130 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 260 0 0 {name=MNKB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l25 lab=HOLDB}
C {lab_pin.sym} 680 260 0 0 {name=l26 lab=HOLD}
C {lab_pin.sym} 720 290 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 260 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 390 0 0 {name=MNDB l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 360 0 0 {name=l29 lab=HOLDB}
C {lab_pin.sym} 680 390 0 0 {name=l30 lab=OUTB}
C {lab_pin.sym} 720 420 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 720 390 0 0 {name=l32 lab=VSS}
T {Q driver into a buf_2 input and 10 fF} 1470 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPQ l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l34 lab=HOLD}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 130 0 0 {name=MNQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 1380 130 0 0 {name=l38 lab=HOLD}
C {lab_pin.sym} 1420 160 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 130 0 0 {name=l40 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 20 0 0 {name=p2 lab=OUTB}
C {opin.sym} -300 40 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VSS}
