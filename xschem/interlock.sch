v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Interlock: gate_on while this switch is on or about to be} -190 -330 0 0 0.3 0.3 {}
T {input inverter} -70 -290 0 0 0.3 0.3 {}
T {nand} 270 -290 0 0 0.3 0.3 {}
T {nor} 270 300 0 0 0.3 0.3 {}
C {ipin.sym} -170 20 0 0 {name=p1 lab=ng}
C {ipin.sym} -170 180 0 0 {name=p2 lab=pulseb}
C {ipin.sym} -170 420 0 0 {name=p3 lab=armb}
C {ipin.sym} -170 520 0 0 {name=p4 lab=other_on}
C {opin.sym} 1040 640 0 0 {name=p6 lab=en}
C {opin.sym} 1040 20 0 0 {name=p5 lab=gate_on}
C {iopin.sym} -170 -220 0 1 {name=p7 lab=vddc}
C {iopin.sym} -170 250 0 1 {name=p8 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=MPS l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, trips low} 115 -58 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 90 0 0 {name=MNS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {strong} 115 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -50 0 0 {name=MPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the other channel} 455 -58 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -50 0 0 {name=MPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the other channel} 875 -58 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 90 0 0 {name=MNA l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand stack} 455 82 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 180 0 0 {name=MNB l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand stack} 455 172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 420 0 0 {name=MPC l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 455 412 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 520 0 0 {name=MPD l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 455 512 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 700 0 0 {name=MNC l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 455 692 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 700 0 0 {name=MND l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 755 692 0 0 0.2 0.2 {}
N 20 -20 20 20 {}
N 20 20 20 60 {}
N 20 20 290 20 {}
N 360 120 360 150 {}
N 360 450 360 490 {}
N -170 20 -50 20 {lab=ng}
N -20 -50 -50 -50 {lab=ng}
N -50 -50 -50 90 {lab=ng}
N -50 90 -20 90 {lab=ng}
N 20 -80 20 -220 {lab=vddc}
N 20 120 20 250 {lab=gnd}
N 20 -50 20 -80 {}
N 20 90 20 120 {}
N 320 -50 290 -50 {}
N 290 -50 290 90 {}
N 290 90 320 90 {}
N 360 -80 360 -220 {lab=vddc}
N 780 -80 780 -220 {lab=vddc}
N 360 -50 360 -80 {}
N 780 -50 780 -80 {}
N 360 -20 360 20 {lab=gate_on}
N 360 20 360 60 {lab=gate_on}
N 780 -20 780 20 {lab=gate_on}
N 780 20 360 20 {lab=gate_on}
N 780 20 1040 20 {lab=gate_on}
N -170 180 320 180 {lab=pulseb}
N 690 -50 740 -50 {lab=pulseb}
N 360 90 366 90 {lab=gnd}
N 366 90 366 250 {lab=gnd}
N 360 180 360 210 {}
N 360 210 360 250 {lab=gnd}
N -170 -220 780 -220 {lab=vddc}
N -170 250 366 250 {lab=gnd}
N -170 340 366 340 {lab=vddc}
N -170 820 660 820 {lab=gnd}
N 360 390 360 340 {lab=vddc}
N 360 420 360 390 {}
N 360 520 366 520 {lab=vddc}
N 366 520 366 340 {lab=vddc}
N 360 550 360 640 {lab=en}
N 360 640 360 670 {lab=en}
N 360 640 660 640 {lab=en}
N 660 640 660 670 {lab=en}
N 660 640 1040 640 {lab=en}
N 360 700 360 730 {}
N 660 700 660 730 {}
N 360 730 360 820 {lab=gnd}
N 660 730 660 820 {lab=gnd}
N -170 420 320 420 {lab=armb}
N 270 420 270 700 {lab=armb}
N 270 700 320 700 {lab=armb}
N -170 520 320 520 {lab=other_on}
N 300 520 300 580 {lab=other_on}
N 300 580 580 580 {lab=other_on}
N 580 580 580 700 {lab=other_on}
N 580 700 620 700 {lab=other_on}
C {lab_pin.sym} 690 -50 0 0 {name=l101 lab=pulseb}
C {lab_pin.sym} -170 340 0 0 {name=l102 lab=vddc}
C {lab_pin.sym} -170 820 0 0 {name=l103 lab=gnd}
