v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 -30 0 0 {name=p1 lab=ng}
C {ipin.sym} -100 200 0 0 {name=p2 lab=pulseb}
C {ipin.sym} -100 240 0 0 {name=p3 lab=armb}
C {ipin.sym} -100 280 0 0 {name=p4 lab=other_on}
C {opin.sym} 1060 70 0 0 {name=p6 lab=en}
C {opin.sym} 700 -40 0 0 {name=p5 lab=gate_on}
C {iopin.sym} -100 -220 0 0 {name=p7 lab=vddc}
C {iopin.sym} -100 -190 0 0 {name=p8 lab=gnd}
T {Interlock: gate_on while this switch is on or about to be} -100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, trips low} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong} 250 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=vddc}
C {lab_pin.sym} 220 -100 0 1 {name=l10 lab=vddc}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=gnd}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=gnd}
N -100 -30 140 -30 {lab=ng}
N 140 -30 140 -100 {lab=ng}
N 140 -100 180 -100 {lab=ng}
N 140 -30 140 40 {lab=ng}
N 140 40 180 40 {lab=ng}
N 220 -70 220 -30 {lab=ngb}
N 220 -30 220 10 {lab=ngb}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the other channel} 450 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=MPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the other channel} 570 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 20 0 0 {name=MNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand stack} 450 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 120 0 0 {name=MNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand stack} 450 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=vddc}
C {lab_pin.sym} 420 -100 0 1 {name=l14 lab=vddc}
C {lab_pin.sym} 540 -130 0 1 {name=l15 lab=vddc}
C {lab_pin.sym} 540 -100 0 1 {name=l16 lab=vddc}
C {lab_pin.sym} 420 20 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 420 120 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 420 150 0 1 {name=l19 lab=gnd}
N 220 -30 340 -30 {lab=ngb}
N 340 -30 340 -100 {lab=ngb}
N 340 -100 380 -100 {lab=ngb}
N 340 -30 340 20 {lab=ngb}
N 340 20 380 20 {lab=ngb}
N 420 -70 420 -40 {lab=gate_on}
N 420 -40 420 -10 {lab=gate_on}
N 420 -40 540 -40 {lab=gate_on}
N 540 -40 540 -70 {lab=gate_on}
N 540 -40 700 -40 {lab=gate_on}
N 420 50 420 90 {}
N -100 200 360 200 {lab=pulseb}
N 360 200 360 120 {lab=pulseb}
N 360 120 380 120 {lab=pulseb}
N 360 200 480 200 {lab=pulseb}
N 480 200 480 -100 {lab=pulseb}
N 480 -100 500 -100 {lab=pulseb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MPC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 850 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 140 0 0 {name=MNC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 850 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 140 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 970 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -130 0 1 {name=l20 lab=vddc}
C {lab_pin.sym} 820 -100 0 1 {name=l21 lab=vddc}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=vddc}
C {lab_pin.sym} 820 170 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 820 140 0 1 {name=l24 lab=gnd}
C {lab_pin.sym} 940 170 0 1 {name=l25 lab=gnd}
C {lab_pin.sym} 940 140 0 1 {name=l26 lab=gnd}
N 820 -70 820 -30 {}
N 820 30 820 70 {lab=en}
N 820 70 820 110 {lab=en}
N 820 70 940 70 {lab=en}
N 940 70 940 110 {lab=en}
N 940 70 1060 70 {lab=en}
N -100 240 740 240 {lab=armb}
N 740 240 740 140 {lab=armb}
N 740 140 780 140 {lab=armb}
N 740 140 740 -100 {lab=armb}
N 740 -100 780 -100 {lab=armb}
N -100 280 860 280 {lab=other_on}
N 860 280 860 140 {lab=other_on}
N 860 140 900 140 {lab=other_on}
N 860 140 860 50 {lab=other_on}
N 860 50 760 50 {lab=other_on}
N 760 50 760 0 {lab=other_on}
N 760 0 780 0 {lab=other_on}
