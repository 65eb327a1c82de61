v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference and bias-good} -220 -470 0 0 0.3 0.3 {}
T {bgood rises once IBIAS exceeds 6 to 8 uA and VDDC stands 1.24 times vbn, where a source} -220 -420 0 0 0.22 0.22 {}
T {that needs 0.2 V delivers IBIAS in full, and falls at 1.22 times vbn.} -220 -395 0 0 0.22 0.22 {}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=ibias}
C {opin.sym} 2340 -60 0 0 {name=p2 lab=vbn}
C {opin.sym} 2340 460 0 0 {name=p3 lab=bgood}
C {opin.sym} 2340 800 0 0 {name=p4 lab=bgoodb}
C {iopin.sym} -200 -200 0 1 {name=p5 lab=vddc}
C {iopin.sym} -200 400 0 1 {name=p6 lab=gnd}
N 2280 -60 2340 -60 {}
C {lab_pin.sym} 2280 -60 0 0 {name=l1 sig_type=std_logic lab=vbn}
T {reference} -200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reference diode, 10 uA} 30 118 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 160 -30 0 0 {name=R1 w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {12.5 ohm, own vbn node} 300 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 170 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, absorbs kicks on vbn} 275 205 0 0 0.2 0.2 {}
N -200 -60 160 -60 {lab=ibias}
N 20 50 20 -60 {}
N -20 80 -60 80 {}
N -60 80 -60 -60 {}
N 20 80 20 110 {}
N 20 110 20 400 {}
N 160 0 160 60 {lab=vbn}
N 160 60 400 60 {lab=vbn}
N 260 140 260 60 {}
N 260 200 260 400 {}
C {lab_pin.sym} 400 60 0 1 {name=l2 sig_type=std_logic lab=vbn}
T {current flag} 480 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MP1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak keeper} 530 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 -110 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
T {holds sense up} 675 -70 0 0 0.2 0.2 {}
T {on a fast ramp} 675 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -120 0 0 {name=MPF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {RF on while bgood low} 930 -82 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 -10 0 0 {name=RF w=0.5u l=200u model=rppd body=gnd spiceprefix=X b=0 m=1 value=103k}
T {about 110 kohm with MPF} 935 45 0 0 0.2 0.2 {}
T {sets the 6 to 8 uA flag} 935 63 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1:1 copy of the reference} 930 288 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 100 0 0 {name=MPS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {threshold below VDDC} 1230 138 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=MNK l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.75 uA sink} 1230 288 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1340 260 0 0 {name=C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {holds flows low} 1355 300 0 0 0.2 0.2 {}
T {on a ramp} 1355 318 0 0 0.2 0.2 {}
N 520 -100 520 -130 {}
N 520 -130 520 -200 {}
N 920 -120 920 -150 {}
N 920 -150 920 -200 {}
N 1220 100 1220 70 {}
N 1220 70 1220 -200 {}
N 920 250 920 280 {}
N 920 280 920 400 {}
N 1220 250 1220 280 {}
N 1220 280 1220 400 {}
N 660 -140 660 -200 {}
N 480 -100 440 -100 {}
C {lab_pin.sym} 440 -100 0 0 {name=l3 sig_type=std_logic lab=gnd}
N 880 -120 840 -120 {}
C {lab_pin.sym} 840 -120 0 0 {name=l4 sig_type=std_logic lab=bgood}
N 920 -90 920 -40 {lab=rf}
C {lab_wire.sym} 920 -60 0 0 {name=l5 sig_type=std_logic lab=rf}
N 520 -70 520 100 {}
N 660 -80 660 100 {}
N 920 20 920 100 {}
N 920 220 920 100 {}
N 520 100 1180 100 {lab=sense}
C {lab_wire.sym} 600 100 0 0 {name=l6 sig_type=std_logic lab=sense}
N 880 250 840 250 {}
C {lab_pin.sym} 840 250 0 0 {name=l7 sig_type=std_logic lab=vbn}
N 1180 250 1140 250 {}
C {lab_pin.sym} 1140 250 0 0 {name=l8 sig_type=std_logic lab=vbn}
N 1220 130 1220 220 {lab=flows}
N 1340 290 1340 400 {}
N 1340 230 1340 170 {}
N -200 -200 1220 -200 {lab=vddc}
N -200 400 1340 400 {lab=gnd}
T {bias-good} 1560 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPN1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 1630 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=MPN2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 1830 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 480 0 0 {name=MNN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, series} 1530 492 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 660 0 1 {name=MNN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, series} 1610 700 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 2030 338 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 620 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 2030 658 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 530 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {wire to both} 2155 590 0 0 0.2 0.2 {}
T {arm latches} 2155 608 0 0 0.2 0.2 {}
N 1620 300 1620 270 {}
N 1620 270 1620 200 {}
N 1820 300 1820 270 {}
N 1820 270 1820 200 {}
N 2020 300 2020 270 {}
N 2020 270 2020 200 {}
N 1620 200 2060 200 {lab=vddc}
C {lab_pin.sym} 2060 200 0 1 {name=l9 sig_type=std_logic lab=vddc}
N 1620 330 1620 450 {}
N 1820 330 1820 380 {}
N 1620 380 1940 380 {lab=bgoodb}
N 1620 510 1620 630 {lab=stack}
C {lab_wire.sym} 1620 610 0 0 {name=l10 sig_type=std_logic lab=stack}
N 1620 480 1626 480 {}
N 1626 480 1626 540 {}
C {lab_pin.sym} 1626 540 0 1 {name=l11 sig_type=std_logic lab=gnd}
N 1620 660 1620 690 {}
N 1620 690 1620 740 {}
N 1620 740 1560 740 {}
C {lab_pin.sym} 1560 740 0 0 {name=l12 sig_type=std_logic lab=gnd}
N 1220 170 1540 170 {lab=flows}
C {lab_wire.sym} 1440 170 0 0 {name=l13 sig_type=std_logic lab=flows}
N 1540 170 1540 480 {lab=flows}
N 1540 300 1580 300 {}
N 1540 480 1580 480 {}
N 1940 300 1940 800 {lab=bgoodb}
N 1940 800 2340 800 {lab=bgoodb}
N 1940 300 1980 300 {}
N 1940 620 1980 620 {}
T {clears four latches} 2180 815 0 0 0.2 0.2 {}
N 2020 330 2020 590 {lab=bgood}
N 2020 620 2020 650 {}
N 2020 460 2340 460 {lab=bgood}
N 2140 500 2140 460 {}
N 2020 650 2020 740 {}
N 2020 740 2200 740 {}
N 2140 560 2140 740 {}
C {lab_pin.sym} 2200 740 0 1 {name=l14 sig_type=std_logic lab=gnd}
T {room} -200 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 790 0 0 {name=MPH l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shorts RH once up} 70 828 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 790 0 0 {name=RH w=0.5u l=11.5u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=34.3k}
T {hysteresis step} 400 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 960 0 0 {name=RA w=0.5u l=103.5u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=306k}
T {divider, 1.24 of vbn} 400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 1140 0 0 {name=RB w=0.5u l=500u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=1.48M}
T {divider foot} 400 1130 0 0 0.2 0.2 {}
N 60 790 60 760 {}
N 60 760 60 700 {}
N 20 790 -20 790 {}
C {lab_pin.sym} -20 790 0 0 {name=l15 sig_type=std_logic lab=bgoodb}
N 240 760 240 700 {}
N 60 820 60 880 {lab=top}
N 60 880 240 880 {lab=top}
C {lab_wire.sym} 160 880 0 0 {name=l16 sig_type=std_logic lab=top}
N 240 820 240 930 {lab=top}
N 240 990 240 1110 {lab=tap}
N 240 1170 240 1340 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1050 0 0 {name=MA l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1050 0 1 {name=MB l=2u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 8 squares} 750 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 770 1230 0 0 {name=MT l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 2.5 uA} 800 1268 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 800 0 1 {name=MPA l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 800 0 0 {name=MPB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, long for matching} 950 838 0 0 0.2 0.2 {}
N 240 1050 600 1050 {lab=tap}
C {lab_wire.sym} 400 1050 0 0 {name=l17 sig_type=std_logic lab=tap}
N 640 800 640 770 {}
N 640 770 640 700 {}
N 940 800 940 770 {}
N 940 770 940 700 {}
N 20 700 940 700 {lab=vddc}
C {lab_pin.sym} 20 700 0 0 {name=l18 sig_type=std_logic lab=vddc}
N 680 800 900 800 {lab=mirror}
N 720 800 720 880 {}
N 720 880 640 880 {}
N 640 830 640 1020 {lab=mirror}
C {lab_wire.sym} 640 960 0 0 {name=l19 sig_type=std_logic lab=mirror}
N 940 830 940 1020 {lab=room}
N 640 1080 640 1140 {lab=tail}
N 640 1140 940 1140 {lab=tail}
N 940 1140 940 1080 {lab=tail}
N 790 1200 790 1140 {}
C {lab_wire.sym} 720 1140 0 0 {name=l20 sig_type=std_logic lab=tail}
N 790 1230 790 1260 {}
N 790 1260 790 1340 {}
N 20 1340 790 1340 {lab=gnd}
C {lab_pin.sym} 20 1340 0 0 {name=l21 sig_type=std_logic lab=gnd}
N 750 1230 710 1230 {}
C {lab_pin.sym} 710 1230 0 0 {name=l22 sig_type=std_logic lab=vbn}
N 980 1050 1020 1050 {}
C {lab_pin.sym} 1020 1050 0 1 {name=l23 sig_type=std_logic lab=vbn}
N 640 1050 646 1050 {}
N 646 1050 646 1100 {}
C {lab_pin.sym} 646 1100 0 1 {name=l24 sig_type=std_logic lab=gnd}
N 940 1050 934 1050 {}
N 934 1050 934 1100 {}
C {lab_pin.sym} 934 1100 0 0 {name=l25 sig_type=std_logic lab=gnd}
N 940 920 1730 920 {lab=room}
N 1730 920 1730 300 {lab=room}
N 1730 300 1780 300 {lab=room}
C {lab_wire.sym} 1100 920 0 0 {name=l26 sig_type=std_logic lab=room}
N 1730 660 1660 660 {}
