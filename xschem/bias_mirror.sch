v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference and bias-good} -220 -480 0 0 0.3 0.3 {}
T {bgood rises once IBIAS flows and VDDC stands about 0.1 V above vbn, so that a source} -220 -430 0 0 0.22 0.22 {}
T {feeding IBIAS from VDDC delivers it in full (1.21 V rising, 1.14 V falling at ss, -20 C).} -220 -405 0 0 0.22 0.22 {}
T {reference} -220 -340 0 0 0.3 0.3 {}
T {level and room} -220 30 0 0 0.3 0.3 {}
T {bias-good} -220 610 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 1 {name=p3 lab=ibias}
C {opin.sym} 1200 -180 0 0 {name=p7 lab=vbn}
C {opin.sym} 1200 1160 0 0 {name=p48 lab=bgood}
C {opin.sym} 1200 925 0 0 {name=p46 lab=bgoodb}
C {iopin.sym} -200 90 0 1 {name=p1 lab=vddc}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -190 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode, 10 uA} 30 -152 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 200 -230 0 0 {name=R1 w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {13 ohm, two port names on one node} 330 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -120 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, absorbs kicks on vbn} 510 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MP1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, 1 to 4 uA} 30 788 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 750 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {holds sense up} 300 780 0 0 0.2 0.2 {}
T {on a fast ramp} 300 798 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 990 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy of the reference} 230 1028 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 170 0 1 {name=MNF l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide follower,} -35 208 0 1 0.2 0.2 {}
T {vbn less a threshold} -35 226 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 410 0 1 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {follower bias, 2.5 uA} -35 448 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 170 0 0 {name=MPD l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on once VDDC is about} 270 208 0 0 0.2 0.2 {}
T {0.1 V above vbn} 270 226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 170 0 0 {name=MPH l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {adds MPH2 once} 470 208 0 0 0.2 0.2 {}
T {bias-good is up} 470 226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 280 0 0 {name=MPH2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hysteresis, 0.07 to 0.14 V} 470 318 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 410 0 0 {name=MND l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1.2 uA sink} 270 448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 170 0 0 {name=MPI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {minimum} 730 208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 410 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum} 730 448 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 750 0 0 {name=MPA l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 635 742 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 860 0 1 {name=MPB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, series pair} 600 872 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 990 0 0 {name=MNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 550 1028 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 990 0 1 {name=MNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 730 1028 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 750 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {clears four latches} 1030 788 0 0 0.2 0.2 {}
T {across the macro} 1030 806 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 990 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears four latches} 1030 1028 0 0 0.2 0.2 {}
T {across the macro} 1030 1046 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 1020 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {route to both arm latches} 690 1120 0 0 0.2 0.2 {}
N 20 780 20 830 {}
N 20 830 220 830 {}
N -20 200 -20 380 {}
N 460 200 460 250 {}
N 260 200 260 380 {}
N 720 200 720 380 {}
N 540 780 540 830 {}
N -200 -260 200 -260 {lab=ibias}
N 20 -220 20 -260 {lab=ibias}
N -20 -190 -50 -190 {lab=ibias}
N -50 -190 -50 -260 {lab=ibias}
N 20 -190 20 -160 {}
N 20 -160 20 -60 {lab=gnd}
N 200 -200 200 -180 {lab=vbn}
N 200 -180 1200 -180 {lab=vbn}
N 420 -150 420 -180 {lab=vbn}
N 420 -90 420 -60 {lab=gnd}
N -200 -60 420 -60 {lab=gnd}
N -200 90 720 90 {lab=vddc}
N -200 520 720 520 {lab=gnd}
N -20 140 -20 90 {lab=vddc}
N 60 170 20 170 {lab=vbn}
N -20 170 -26 170 {lab=gnd}
N -26 170 -26 520 {lab=gnd}
N -20 410 -20 440 {}
N -20 440 -20 520 {lab=gnd}
N 60 410 20 410 {lab=vbn}
N -20 250 190 250 {}
N 190 250 190 170 {}
N 190 170 220 170 {}
N 260 140 260 90 {lab=vddc}
N 260 170 260 140 {}
N 180 410 220 410 {lab=vbn}
N 260 410 260 440 {}
N 260 440 260 520 {lab=gnd}
N 460 140 460 90 {lab=vddc}
N 460 170 460 140 {}
N 380 170 420 170 {lab=bgoodb}
N 460 280 466 280 {lab=vddc}
N 466 280 466 90 {lab=vddc}
N 190 250 190 280 {}
N 190 280 420 280 {}
N 460 310 460 320 {}
N 460 320 260 320 {}
N 260 350 650 350 {}
N 720 140 720 90 {lab=vddc}
N 720 440 720 520 {lab=gnd}
N 720 170 720 140 {}
N 720 410 720 440 {}
N 680 170 650 170 {}
N 650 170 650 410 {}
N 650 410 680 410 {}
N 720 250 820 250 {}
N 820 250 820 860 {}
N 820 860 580 860 {}
N -200 670 1020 670 {lab=vddc}
N -200 1100 1020 1100 {lab=gnd}
N 20 720 20 670 {lab=vddc}
N 20 750 20 720 {}
N -20 750 -50 750 {lab=gnd}
N -50 750 -50 1100 {lab=gnd}
N 220 720 220 670 {lab=vddc}
N 220 780 220 830 {}
N 220 960 220 830 {}
N 140 990 180 990 {lab=vbn}
N 220 990 220 1020 {}
N 220 1020 220 1100 {lab=gnd}
N 220 830 440 830 {}
N 440 830 440 750 {}
N 440 750 500 750 {}
N 440 830 440 990 {}
N 440 990 500 990 {}
N 540 720 540 670 {lab=vddc}
N 540 750 540 720 {}
N 540 860 534 860 {lab=vddc}
N 534 860 534 670 {lab=vddc}
N 820 860 820 990 {}
N 820 990 780 990 {}
N 540 890 540 960 {lab=bgood}
N 740 960 740 925 {lab=bgood}
N 540 990 540 1020 {}
N 740 990 740 1020 {}
N 540 1020 540 1100 {lab=gnd}
N 740 1020 740 1100 {lab=gnd}
N 540 925 950 925 {lab=bgood}
N 980 750 950 750 {lab=bgood}
N 950 750 950 990 {lab=bgood}
N 950 990 980 990 {lab=bgood}
N 1020 720 1020 670 {lab=vddc}
N 1020 1020 1020 1100 {lab=gnd}
N 1020 750 1020 720 {}
N 1020 990 1020 1020 {}
N 1020 780 1020 960 {lab=bgoodb}
N 1020 925 1200 925 {lab=bgoodb}
N 860 925 860 990 {lab=bgood}
N 860 1050 860 1100 {lab=gnd}
N 910 925 910 1160 {lab=bgood}
N 910 1160 1200 1160 {lab=bgood}
C {lab_pin.sym} -200 520 0 0 {name=l101 lab=gnd}
C {lab_pin.sym} -200 670 0 0 {name=l102 lab=vddc}
C {lab_pin.sym} -200 1100 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 60 170 0 1 {name=l104 lab=vbn}
C {lab_pin.sym} 60 410 0 1 {name=l105 lab=vbn}
C {lab_pin.sym} 180 410 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 380 170 0 0 {name=l107 lab=bgoodb}
C {lab_pin.sym} 140 990 0 0 {name=l108 lab=vbn}
