v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input stage: D reaches gates only, so a VDD-level input is safe} 300 -500 0 0 0.2 0.2 {}
T {long-channel first inverter and a second one delay D by about as much as the} 300 -480 0 0 0.2 0.2 {}
T {three stages from CLK to EN, so the latch holds inputs that change 0.5 ns after the edge} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPI l=0.39u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=di}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MNI l=0.39u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=di}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=D}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -500 0 0 {name=MPJ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -530 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 130 -500 0 0 {name=l10 lab=di}
C {lab_pin.sym} 170 -470 0 0 {name=l11 lab=dd}
C {lab_pin.sym} 170 -500 0 0 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -400 0 0 {name=MNJ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l13 lab=dd}
C {lab_pin.sym} 130 -400 0 0 {name=l14 lab=di}
C {lab_pin.sym} 170 -370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -400 0 0 {name=l16 lab=VSS}
T {feedback stage weak and clocked, so the input never fights it} 300 -280 0 0 0.2 0.2 {}
T {output inverters 1.2u/0.6u: Q and QN drive x4 select NANDs and predecoders with their wire; at 0.6u the WEN latch settled after the next edge at ss_cold} 300 -240 0 0 0.2 0.2 {}
T {data NMOS and output NMOS at 0.26 um, which at ss_cold carry 1.7 times the current of 0.13 um, so the address reaches the decoder about 0.3 ns sooner} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l17 lab=VDDL}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=dd}
C {lab_pin.sym} 20 -270 0 0 {name=l19 lab=t1}
C {lab_pin.sym} 20 -300 0 0 {name=l20 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=t1}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=X}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNE l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l25 lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 -70 0 0 {name=l27 lab=t2}
C {lab_pin.sym} 20 -100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MND l=0.26u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l29 lab=t2}
C {lab_pin.sym} -20 0 0 0 {name=l30 lab=dd}
C {lab_pin.sym} 20 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=MPY l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 0 {name=l33 lab=VDDL}
C {lab_pin.sym} 130 -200 0 0 {name=l34 lab=X}
C {lab_pin.sym} 170 -170 0 0 {name=l35 lab=Q}
C {lab_pin.sym} 170 -200 0 0 {name=l36 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -100 0 0 {name=MNY l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l37 lab=Q}
C {lab_pin.sym} 130 -100 0 0 {name=l38 lab=X}
C {lab_pin.sym} 170 -70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 170 -100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l41 lab=VDDL}
C {lab_pin.sym} 280 -300 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 320 -270 0 0 {name=l43 lab=t3}
C {lab_pin.sym} 320 -300 0 0 {name=l44 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l45 lab=t3}
C {lab_pin.sym} 280 -200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 320 -170 0 0 {name=l47 lab=X}
C {lab_pin.sym} 320 -200 0 0 {name=l48 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MNG l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l49 lab=X}
C {lab_pin.sym} 280 -100 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 320 -70 0 0 {name=l51 lab=t4}
C {lab_pin.sym} 320 -100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNF l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l53 lab=t4}
C {lab_pin.sym} 280 0 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 320 30 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -200 0 0 {name=MPQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -230 0 0 {name=l57 lab=VDDL}
C {lab_pin.sym} 430 -200 0 0 {name=l58 lab=Q}
C {lab_pin.sym} 470 -170 0 0 {name=l59 lab=QN}
C {lab_pin.sym} 470 -200 0 0 {name=l60 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -100 0 0 {name=MNQ l=0.26u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l61 lab=QN}
C {lab_pin.sym} 430 -100 0 0 {name=l62 lab=Q}
C {lab_pin.sym} 470 -70 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 470 -100 0 0 {name=l64 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ENB}
C {opin.sym} -400 -240 0 0 {name=p4 lab=Q}
C {opin.sym} -400 -220 0 0 {name=p5 lab=QN}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VSS}
