v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -60 0 0 {name=p3 lab=ibias}
C {opin.sym} 240 0 0 0 {name=p7 lab=vbn}
C {opin.sym} 1920 -200 0 0 {name=p48 lab=bgood}
C {opin.sym} 1920 -60 0 0 {name=p46 lab=bgoodb}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=vddc}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=gnd}
T {Bias reference and bias-good} -160 -480 0 0 0.3 0.3 {}
T {bgood rises once IBIAS flows and VDDC stands about 0.1 V above vbn, so that a source} -160 -430 0 0 0.22 0.22 {}
T {feeding IBIAS from VDDC delivers it in full (1.21 V rising, 1.14 V falling at ss, -20 C).} -160 -405 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode, 10 uA} 50 -10 0 0 0.2 0.2 {}
N -160 -60 -20 -60 {lab=ibias}
N -20 -60 20 -60 {lab=ibias}
N -20 -60 -20 0 {}
N 20 -60 20 -30 {}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=gnd}
C {sg13g2_pr/rsil.sym} 120 -30 0 0 {name=R1 w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {13 ohm, two port names on one node} 150 -40 0 0 0.2 0.2 {}
N 20 -60 120 -60 {lab=ibias}
C {sg13g2_pr/cap_cmim.sym} 120 90 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, absorbs kicks on vbn} 150 80 0 0 0.2 0.2 {}
N 120 0 120 60 {lab=vbn}
C {lab_pin.sym} 120 120 0 1 {name=l6 lab=gnd}
N 120 0 240 0 {lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=MP1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, 1 to 4 uA} 450 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -190 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} 420 -160 0 1 {name=l9 lab=vddc}
C {lab_pin.sym} 380 -160 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 520 -160 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {holds sense up on a fast ramp} 550 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -190 0 1 {name=l11 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -40 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy of the reference} 450 -50 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -40 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 420 -10 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} 420 -40 0 1 {name=l14 lab=gnd}
N 420 -130 420 -100 {lab=sense}
N 420 -100 420 -70 {lab=sense}
N 420 -100 520 -100 {lab=sense}
N 520 -100 520 -130 {lab=sense}
N 520 -100 520 160 {lab=sense}
N 520 160 1340 160 {lab=sense}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -200 0 0 {name=MNF l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide follower, vbn less a threshold} 690 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -60 0 0 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower bias, 2.5 uA} 690 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 660 -230 0 1 {name=l15 lab=vddc}
C {lab_pin.sym} 620 -200 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 660 -200 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 620 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 660 -30 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 660 -60 0 1 {name=l20 lab=gnd}
N 660 -170 660 -130 {lab=level}
N 660 -130 660 -90 {lab=level}
N 660 -130 760 -130 {lab=level}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MPD l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on once VDDC is about 0.1 V above vbn} 850 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -300 0 0 {name=MPH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {adds MPH2 once bias-good is up} 970 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 0 {name=MPH2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hysteresis, 0.07 to 0.14 V} 970 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -60 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.2 uA sink} 850 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=vddc}
C {lab_pin.sym} 820 -200 0 1 {name=l22 lab=vddc}
C {lab_pin.sym} 940 -330 0 1 {name=l23 lab=vddc}
C {lab_pin.sym} 940 -300 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} 900 -300 0 0 {name=l25 lab=bgoodb}
C {lab_pin.sym} 940 -200 0 1 {name=l26 lab=vddc}
C {lab_pin.sym} 780 -60 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 820 -30 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 820 -60 0 1 {name=l29 lab=gnd}
N 760 -130 760 -200 {lab=level}
N 760 -200 780 -200 {lab=level}
N 760 -130 880 -130 {lab=level}
N 880 -130 880 -200 {lab=level}
N 880 -200 900 -200 {lab=level}
N 940 -270 940 -230 {}
N 820 -170 820 -120 {lab=room}
N 820 -120 820 -90 {lab=room}
N 940 -170 940 -120 {lab=room}
N 940 -120 820 -120 {lab=room}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -200 0 0 {name=MPI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum} 1090 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -60 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 1090 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -230 0 1 {name=l30 lab=vddc}
C {lab_pin.sym} 1060 -200 0 1 {name=l31 lab=vddc}
C {lab_pin.sym} 1060 -30 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} 1060 -60 0 1 {name=l33 lab=gnd}
N 940 -120 990 -120 {lab=room}
N 990 -120 990 -200 {lab=room}
N 990 -200 1020 -200 {lab=room}
N 990 -120 990 -60 {lab=room}
N 990 -60 1020 -60 {lab=room}
N 1060 -170 1060 -130 {lab=low}
N 1060 -130 1060 -90 {lab=low}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -220 0 0 {name=MPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 1450 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -120 0 0 {name=MPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 1450 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 1450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 1570 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -220 0 1 {name=l34 lab=vddc}
C {lab_pin.sym} 1420 -120 0 1 {name=l35 lab=vddc}
C {lab_pin.sym} 1420 -250 0 1 {name=l36 lab=vddc}
C {lab_pin.sym} 1420 30 0 1 {name=l37 lab=gnd}
C {lab_pin.sym} 1420 0 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 1540 30 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1540 0 0 1 {name=l40 lab=gnd}
N 1420 -190 1420 -150 {}
N 1340 160 1340 0 {lab=sense}
N 1340 0 1380 0 {lab=sense}
N 1340 0 1340 -220 {lab=sense}
N 1340 -220 1380 -220 {lab=sense}
N 1060 -130 1300 -130 {lab=low}
N 1300 -130 1300 -120 {lab=low}
N 1300 -120 1380 -120 {lab=low}
N 1300 -120 1300 60 {lab=low}
N 1300 60 1480 60 {lab=low}
N 1480 60 1480 0 {lab=low}
N 1480 0 1500 0 {lab=low}
N 1420 -90 1420 -60 {lab=bgood}
N 1420 -60 1420 -30 {lab=bgood}
N 1420 -60 1540 -60 {lab=bgood}
N 1540 -60 1540 -30 {lab=bgood}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clears four latches across the macro} 1750 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 0 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears four latches across the macro} 1750 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -150 0 1 {name=l41 lab=vddc}
C {lab_pin.sym} 1720 -120 0 1 {name=l42 lab=vddc}
C {lab_pin.sym} 1720 30 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 1720 0 0 1 {name=l44 lab=gnd}
N 1540 -60 1640 -60 {lab=bgood}
N 1640 -60 1640 -120 {lab=bgood}
N 1640 -120 1680 -120 {lab=bgood}
N 1640 -60 1640 0 {lab=bgood}
N 1640 0 1680 0 {lab=bgood}
N 1720 -90 1720 -60 {lab=bgoodb}
N 1720 -60 1720 -30 {lab=bgoodb}
N 1720 -60 1780 -60 {lab=bgoodb}
C {lab_pin.sym} 1780 -60 0 1 {name=l45 lab=bgoodb}
N 1780 -60 1920 -60 {lab=bgoodb}
N 1640 -120 1640 -200 {lab=bgood}
N 1640 -200 1840 -200 {lab=bgood}
N 1840 -200 1920 -200 {lab=bgood}
C {sg13g2_pr/cap_cpara.sym} 1840 -140 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {route to both arm latches} 1870 -150 0 0 0.2 0.2 {}
N 1840 -200 1840 -170 {lab=bgood}
C {lab_pin.sym} 1840 -110 0 1 {name=l47 lab=gnd}
