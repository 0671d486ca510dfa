v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -580 -330 0 0 {name=p1 lab=BL}
C {ipin.sym} 580 -330 2 0 {name=p2 lab=BLB}
C {ipin.sym} -680 -100 0 0 {name=p3 lab=SAE}
C {ipin.sym} -680 -220 0 0 {name=p4 lab=SARST}
C {opin.sym} 1040 -20 0 0 {name=p5 lab=OUT}
C {opin.sym} 1420 -20 0 0 {name=p6 lab=OUTB}
C {iopin.sym} -340 -300 2 0 {name=p7 lab=VDDL}
C {iopin.sym} -740 240 2 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -220 0 0 {name=MPIR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPIE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -100 0 0 {name=MPR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -100 0 1 {name=MPL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 40 0 1 {name=MNL l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=MNT l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 1 {name=MPIRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 1 {name=MPIEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 1 {name=MPRB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -100 0 0 {name=MPLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 40 0 0 {name=MNLB l=0.3u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 60 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 180 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 -220 0 0 {name=MPOR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 40 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 40 0 0 {name=MNOR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -100 0 0 {name=MPOB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 40 0 0 {name=MNOB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 40 0 0 {name=MNOBR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -580 -250 -580 -330 {}
N 580 -250 580 -330 {}
N -680 -220 -620 -220 {}
N -680 -100 -620 -100 {}
N 620 -220 680 -220 {}
C {lab_pin.sym} 680 -220 0 1 {name=l1 lab=SARST}
N 620 -100 680 -100 {}
C {lab_pin.sym} 680 -100 0 1 {name=l2 lab=SAE}
N -580 -190 -580 -160 {}
N -580 -160 -580 -130 {}
C {lab_wire.sym} -580 -160 0 0 {name=l3 lab=ISO}
N 580 -190 580 -160 {}
N 580 -160 580 -130 {}
C {lab_wire.sym} 580 -160 0 1 {name=l4 lab=ISOB}
N -580 -220 -510 -220 {}
C {lab_pin.sym} -510 -220 0 1 {name=l5 lab=VDDL}
N -580 -100 -510 -100 {}
C {lab_pin.sym} -510 -100 0 1 {name=l6 lab=VDDL}
N 580 -220 510 -220 {}
C {lab_pin.sym} 510 -220 0 0 {name=l7 lab=VDDL}
N 580 -100 510 -100 {}
C {lab_pin.sym} 510 -100 0 0 {name=l8 lab=VDDL}
N -340 -300 -300 -300 {}
N -300 -300 -100 -300 {}
N -100 -300 100 -300 {}
N 100 -300 300 -300 {}
N -300 -100 -300 -130 {}
N -300 -130 -300 -300 {}
N -100 -100 -100 -130 {}
N -100 -130 -100 -300 {}
N 100 -100 100 -130 {}
N 100 -130 100 -300 {}
N 300 -100 300 -130 {}
N 300 -130 300 -300 {}
C {lab_pin.sym} -340 -100 0 0 {name=l9 lab=SARSTB}
C {lab_pin.sym} 340 -100 0 1 {name=l10 lab=SARSTB}
N -580 -70 -580 -40 {}
N -580 -40 -300 -40 {}
N -300 -40 -100 -40 {}
N -100 -40 40 -40 {}
N -300 -70 -300 -40 {}
N -100 -70 -100 -40 {}
N -100 -40 -100 10 {}
N 580 -70 580 -20 {}
N 580 -20 300 -20 {}
N 300 -20 100 -20 {}
N 100 -20 -40 -20 {}
N 300 -70 300 -20 {}
N 100 -70 100 -20 {}
N 100 -20 100 10 {}
N -60 -100 -40 -100 {}
N -40 -100 -40 -20 {}
N -40 -20 -40 40 {}
N -40 40 -60 40 {}
N 60 -100 40 -100 {}
N 40 -100 40 -40 {}
N 40 -40 40 40 {}
N 40 40 60 40 {}
C {lab_wire.sym} -440 -40 0 0 {name=l11 lab=SENSE}
C {lab_wire.sym} 440 -20 0 1 {name=l12 lab=SENSEB}
N -100 70 -100 100 {}
N -100 100 0 100 {}
N 0 100 100 100 {}
N 100 100 100 70 {}
N 0 100 0 130 {}
C {lab_wire.sym} 50 100 0 1 {name=l13 lab=TAIL}
N -40 160 -80 160 {}
C {lab_pin.sym} -80 160 0 0 {name=l14 lab=SAE}
N -100 40 -170 40 {}
C {lab_pin.sym} -170 40 0 0 {name=l15 lab=VSS}
N 100 40 170 40 {}
C {lab_pin.sym} 170 40 0 1 {name=l16 lab=VSS}
N -740 240 -600 240 {}
N -600 240 0 240 {}
N 0 240 820 240 {}
N 820 240 1000 240 {}
N 1000 240 1200 240 {}
N 1200 240 1380 240 {}
N 0 160 0 190 {}
N 0 190 0 240 {}
N 820 40 820 70 {}
N 820 70 820 240 {}
N 1000 40 1000 70 {}
N 1000 70 1000 240 {}
N 1200 40 1200 70 {}
N 1200 70 1200 240 {}
N 1380 40 1380 70 {}
N 1380 70 1380 240 {}
N -600 180 -600 210 {}
N -600 210 -600 240 {}
N 940 -300 1010 -300 {}
C {lab_pin.sym} 940 -300 0 0 {name=l17 lab=VDDL}
N 1010 -220 1010 -250 {}
N 1010 -250 1010 -300 {}
N 970 -220 940 -220 {}
C {lab_pin.sym} 940 -220 0 0 {name=l18 lab=SARST}
N 1010 -190 1010 -160 {}
N 820 -130 820 -160 {}
N 820 -160 1010 -160 {}
N 1010 -160 1200 -160 {}
N 1200 -160 1200 -130 {}
C {lab_wire.sym} 910 -160 0 0 {name=l19 lab=OUTP}
N 820 -100 890 -100 {}
C {lab_pin.sym} 890 -100 0 1 {name=l20 lab=VDDL}
N 1200 -100 1270 -100 {}
C {lab_pin.sym} 1270 -100 0 1 {name=l21 lab=VDDL}
N 820 -70 820 -20 {}
N 820 -20 820 10 {}
N 820 -20 1000 -20 {}
N 1000 -20 1000 10 {}
N 1000 -20 1040 -20 {}
N 1200 -70 1200 -20 {}
N 1200 -20 1200 10 {}
N 1200 -20 1380 -20 {}
N 1380 -20 1380 10 {}
N 1380 -20 1420 -20 {}
N 780 -100 760 -100 {}
N 760 -100 760 40 {}
N 760 40 780 40 {}
N 760 40 760 110 {}
C {lab_pin.sym} 760 110 0 0 {name=l22 lab=SENSEB}
N 1160 -100 1140 -100 {}
N 1140 -100 1140 40 {}
N 1140 40 1160 40 {}
N 1140 40 1140 110 {}
C {lab_pin.sym} 1140 110 0 0 {name=l23 lab=SENSE}
C {lab_pin.sym} 960 40 0 0 {name=l24 lab=SARST}
C {lab_pin.sym} 1340 40 0 0 {name=l25 lab=SARST}
N -640 60 -660 60 {}
N -660 60 -660 120 {}
N -660 120 -660 180 {}
N -660 180 -640 180 {}
N -660 120 -700 120 {}
C {lab_pin.sym} -700 120 0 0 {name=l26 lab=SARST}
N -600 90 -600 120 {}
N -600 120 -600 150 {}
N -600 120 -540 120 {}
C {lab_pin.sym} -540 120 0 1 {name=l27 lab=SARSTB}
N -600 60 -600 30 {}
N -600 30 -600 0 {}
C {lab_pin.sym} -600 0 0 1 {name=l28 lab=VDDL}
T {Each B device is sized as its partner.
MPIR, MPIE: 2u, the latch still follows a falling bitline before SAE at ss_cold, with a third less load on SAE and SARST than 3u
MPR: 1.5u, latch back at VDDL about 1.5 ns after SARST at ss_cold
MPL: small, off until a node falls, so it adds no offset and little load
MNL: 6u x 0.3u, 1.8 um2, offset sigma near 6 mV. At 0.13u the length spread doubled it at ss
MNT: 6u, the tail is not what limits firing at ss_cold
MPS, MNS: local SARST inverter for the reset devices
MPOR: shared by both NORs, only one side rises
MPO, MPOB: NOR with SARST, both outputs low while SARST is high, even if SAE pulses. 2u, half the SARST load of 4u; the converter still flips within the clock to Q at ss_cold
MNO, MNOB: 0.5u, only holds the output low} -700 290 0 0 0.25 0.25 {}
