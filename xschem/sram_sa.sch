v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3u: the latch tracks a falling bitline to
about 0.1 ns at ss_cold, and the SAE edge
lifts it for a faster start} 70 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPIR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SARST}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ISO}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDL}
T {same as its series partner} 70 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 130 0 0 {name=MPIE l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 100 0 0 {name=l5 lab=ISO}
C {lab_pin.sym} -20 130 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 20 160 0 0 {name=l7 lab=SENSE}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=VDDL}
T {1.5u: latch back at VDDL about 1.5 ns after
SARST at ss_cold} 70 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=SARSTB}
C {lab_pin.sym} 20 290 0 0 {name=l11 lab=SENSE}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=VDDL}
T {small: off until a node falls, so it adds no
offset and little load} 70 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} -20 390 0 0 {name=l14 lab=SENSEB}
C {lab_pin.sym} 20 420 0 0 {name=l15 lab=SENSE}
C {lab_pin.sym} 20 390 0 0 {name=l16 lab=VDDL}
T {6u x 0.3u, 1.8 um2: offset sigma near 6 mV.
At 0.13u the length spread doubled it at ss} 70 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNL l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l17 lab=SENSE}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=SENSEB}
C {lab_pin.sym} 20 550 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 520 0 0 {name=l20 lab=VSS}
T {6u: the tail is not what limits firing at
ss_cold} 70 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MNT l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -20 650 0 0 {name=l22 lab=SAE}
C {lab_pin.sym} 20 680 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 650 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPIRB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=BLB}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=SARST}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=ISOB}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 130 0 0 {name=MPIEB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 0 {name=l29 lab=ISOB}
C {lab_pin.sym} 680 130 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} 720 160 0 0 {name=l31 lab=SENSEB}
C {lab_pin.sym} 720 130 0 0 {name=l32 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 260 0 0 {name=MPRB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l33 lab=VDDL}
C {lab_pin.sym} 680 260 0 0 {name=l34 lab=SARSTB}
C {lab_pin.sym} 720 290 0 0 {name=l35 lab=SENSEB}
C {lab_pin.sym} 720 260 0 0 {name=l36 lab=VDDL}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 390 0 0 {name=MPLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 360 0 0 {name=l37 lab=VDDL}
C {lab_pin.sym} 680 390 0 0 {name=l38 lab=SENSE}
C {lab_pin.sym} 720 420 0 0 {name=l39 lab=SENSEB}
C {lab_pin.sym} 720 390 0 0 {name=l40 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 520 0 0 {name=MNLB l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 490 0 0 {name=l41 lab=SENSEB}
C {lab_pin.sym} 680 520 0 0 {name=l42 lab=SENSE}
C {lab_pin.sym} 720 550 0 0 {name=l43 lab=TAIL}
C {lab_pin.sym} 720 520 0 0 {name=l44 lab=VSS}
T {local SARST inverter for the reset devices} 770 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=l45 lab=VDDL}
C {lab_pin.sym} 680 650 0 0 {name=l46 lab=SARST}
C {lab_pin.sym} 720 680 0 0 {name=l47 lab=SARSTB}
C {lab_pin.sym} 720 650 0 0 {name=l48 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 780 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 750 0 0 {name=l49 lab=SARSTB}
C {lab_pin.sym} 680 780 0 0 {name=l50 lab=SARST}
C {lab_pin.sym} 720 810 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 720 780 0 0 {name=l52 lab=VSS}
T {shared by both NORs, only one side rises} 1470 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPOR l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l53 lab=VDDL}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=SARST}
C {lab_pin.sym} 1420 30 0 0 {name=l55 lab=OUTP}
C {lab_pin.sym} 1420 0 0 0 {name=l56 lab=VDDL}
T {NOR with SARST: both outputs low while SARST
is high, even if SAE pulses. 4u raises the
converter pull-down at ss_cold} 1470 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 130 0 0 {name=MPO l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1380 130 0 0 {name=l58 lab=SENSEB}
C {lab_pin.sym} 1420 160 0 0 {name=l59 lab=OUT}
C {lab_pin.sym} 1420 130 0 0 {name=l60 lab=VDDL}
T {0.5u: only holds the output low} 1470 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 260 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=OUT}
C {lab_pin.sym} 1380 260 0 0 {name=l62 lab=SENSEB}
C {lab_pin.sym} 1420 290 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 260 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 390 0 0 {name=MNOR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 360 0 0 {name=l65 lab=OUT}
C {lab_pin.sym} 1380 390 0 0 {name=l66 lab=SARST}
C {lab_pin.sym} 1420 420 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 390 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MPOB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 490 0 0 {name=l69 lab=OUTP}
C {lab_pin.sym} 1380 520 0 0 {name=l70 lab=SENSE}
C {lab_pin.sym} 1420 550 0 0 {name=l71 lab=OUTB}
C {lab_pin.sym} 1420 520 0 0 {name=l72 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=MNOB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 620 0 0 {name=l73 lab=OUTB}
C {lab_pin.sym} 1380 650 0 0 {name=l74 lab=SENSE}
C {lab_pin.sym} 1420 680 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 650 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 780 0 0 {name=MNOBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 750 0 0 {name=l77 lab=OUTB}
C {lab_pin.sym} 1380 780 0 0 {name=l78 lab=SARST}
C {lab_pin.sym} 1420 810 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 780 0 0 {name=l80 lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 20 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 40 0 0 {name=p3 lab=SAE}
C {ipin.sym} -300 60 0 0 {name=p4 lab=SARST}
C {opin.sym} -300 80 0 0 {name=p5 lab=OUT}
C {opin.sym} -300 100 0 0 {name=p6 lab=OUTB}
C {iopin.sym} -300 120 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -300 140 0 0 {name=p8 lab=VSS}
