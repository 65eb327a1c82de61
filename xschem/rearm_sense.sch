v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ac}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vddc}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=gnd}
C {opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=s}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vddc}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=ac}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=gnd}
T {pass, limits s to VDDC - Vt} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=s}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=sp}
T {keeps sp above Vtp} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=vddc}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=nc}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=gnd}
T {cascode, limits MNS gate-drain} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=nc}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=s}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=gnd}
T {strong, low rising threshold} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPS l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=vddc}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vddc}
T {pull-up, sized for 1.9 V fall} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MPR l=4u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=vddc}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vddc}
T {restorer, sets hysteresis} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MPO l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l29 lab=out}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=n1}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=vddc}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=vddc}
T {output inverter} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l33 lab=out}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 1220 230 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 1220 200 0 1 {name=l36 lab=gnd}
T {output inverter} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l37 lab=s}
C {lab_pin.sym} 0 630 0 1 {name=l38 lab=gnd}
T {s wiring} 40 590 0 0 0.2 0.2 {}
