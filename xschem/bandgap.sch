v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Substrate-PNP bandgap, about 1.19 V from 1.6 uA a branch. The amplifier compares the emitter of Q1} -100 -560 0 0 0.25 0.25 {}
T {with the top of R1 and drives the mirror gates pg. refgood compares vref with vc, the output of a second,} -100 -530 0 0 0.25 0.25 {}
T {smaller PTAT core, and rises about 0.3 us after vref has come within 1.5% of vc either way.} -100 -500 0 0 0.25 0.25 {}
T {start-up} -20 -420 0 0 0.3 0.3 {}
T {core} 640 -420 0 0 0.3 0.3 {}
T {amplifier} 1420 -420 0 0 0.3 0.3 {}
T {check core} 2420 -420 0 0 0.3 0.3 {}
T {window} 4320 -420 0 0 0.3 0.3 {}
T {refgood} 5840 -420 0 0 0.3 0.3 {}
C {iopin.sym} -100 -300 0 1 {name=p0 lab=vddc}
C {iopin.sym} -100 300 0 1 {name=p1 lab=gnd}
C {opin.sym} 7760 -100 0 0 {name=p2 lab=vref}
C {opin.sym} 7760 0 0 0 {name=p3 lab=refgood}
C {sg13g2_pr/cap_cmim.sym} 0 -230 0 0 {name=CK model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -200 0 0 {name=MPK l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=MNK l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 0 {name=MS1 l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MP1 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 0 {name=MP2 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -200 0 0 {name=MP3 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 660 150 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/pnpMPA.sym} 920 150 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1u l=10u m=24}
C {sg13g2_pr/pnpMPA.sym} 1180 150 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/rppd.sym} 940 -40 0 0 {name=R1 w=1u l=200u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=R2 w=1u l=1150u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1440 -40 0 0 {name=RT w=0.5u l=2000u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1640 -200 0 0 {name=MPT l=12u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 150 0 0 {name=MNTD l=4u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 -250 0 0 {name=RLB w=1u l=100u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2180 -250 0 0 {name=RLA w=1u l=100u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -180 0 0 {name=MPLB l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -180 0 1 {name=MPLA l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 60 0 0 {name=MNA l=3u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 60 0 1 {name=MNB l=3u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 220 0 0 {name=MNT l=4u w=27u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 -230 0 0 {name=CKC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -200 0 0 {name=MPKC l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 150 0 0 {name=MNKC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 150 0 0 {name=MSC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -200 0 0 {name=MQ1 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 -200 0 0 {name=MQ2 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 -200 0 0 {name=MQ3 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 3100 150 0 0 {name=QC1 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/pnpMPA.sym} 3340 150 0 0 {name=QC2 model=pnpMPA spiceprefix=X w=1u l=10u m=8}
C {sg13g2_pr/pnpMPA.sym} 3580 150 0 0 {name=QC3 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/rhigh.sym} 3360 -40 0 0 {name=RC1 w=0.5u l=90u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3600 -40 0 0 {name=RC2 w=0.5u l=892u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 3820 -200 0 0 {name=MCLA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 -200 0 0 {name=MCLB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 60 0 0 {name=MCA l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 60 0 0 {name=MCB l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 220 0 0 {name=MCT l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4340 -200 0 0 {name=MLLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 -200 0 0 {name=MLLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4340 60 0 0 {name=MLA l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 60 0 0 {name=MLB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 -40 0 0 {name=MLS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4820 150 0 0 {name=MLH l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 220 0 0 {name=MLT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5100 -200 0 0 {name=MHLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5340 -200 0 0 {name=MHLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 60 0 0 {name=MHA l=2u w=3.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 60 0 0 {name=MHB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -40 0 0 {name=MHS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 150 0 0 {name=MHH l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5340 220 0 0 {name=MHT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 5860 -200 0 0 {name=MGPL l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -200 0 0 {name=MGPH l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 60 0 0 {name=MGNL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 220 0 0 {name=MGNH l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 6340 -200 0 0 {name=MOP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6340 150 0 0 {name=MON l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6580 150 0 0 {name=MKO1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 6820 150 0 0 {name=MKO2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7060 -200 0 0 {name=MDP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7060 150 0 0 {name=MDN l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7300 -230 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 7540 -200 0 0 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 7540 150 0 0 {name=MRN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.2 pF, lifts kick} -15 -250 0 1 0.2 0.2 {}
T {with the VDDC ramp} -15 -232 0 1 0.2 0.2 {}
T {weak DC pull-up,} 210 -155 0 0 0.2 0.2 {}
T {0.1 uA at 3 V} 210 -137 0 0 0.2 0.2 {}
T {releases kick once} 210 195 0 0 0.2 0.2 {}
T {Q1 conducts} 210 213 0 0 0.2 0.2 {}
T {wide: pulls the large mirror} 450 195 0 0 0.2 0.2 {}
T {gates down early in the ramp} 450 213 0 0 0.2 0.2 {}
T {1.6 uA a branch; 144 um2} 690 -155 0 0 0.2 0.2 {}
T {and W/L 1 for match} 690 -137 0 0 0.2 0.2 {}
T {matched to MP1} 950 -155 0 0 0.2 0.2 {}
T {output copy: 0.5 V of} 1210 -155 0 0 0.2 0.2 {}
T {R2 drop ride on its match} 1210 -137 0 0 0.2 0.2 {}
T {unit 1u x 10u} 690 190 0 0 0.2 0.2 {}
T {24 units:} 950 190 0 0 0.2 0.2 {}
T {dVBE 82 mV} 950 208 0 0 0.2 0.2 {}
T {unit, as Q1} 1210 190 0 0 0.2 0.2 {}
T {51 kohm, 1 um wide} 925 -60 0 1 0.2 0.2 {}
T {for its match} 925 -42 0 1 0.2 0.2 {}
T {ratio to R1 sets} 1185 -60 0 1 0.2 0.2 {}
T {the flat point} 1185 -42 0 1 0.2 0.2 {}
T {5.9 Mohm tail} 1425 -60 0 1 0.2 0.2 {}
T {reference from VDDC} 1425 -42 0 1 0.2 0.2 {}
T {core copy: the tail} 1670 -155 0 0 0.2 0.2 {}
T {follows an overshoot} 1670 -137 0 0 0.2 0.2 {}
T {tail reference} 1670 195 0 0 0.2 0.2 {}
T {26 kohm: the load} 2165 -270 0 1 0.2 0.2 {}
T {mirror is degenerated} 2165 -252 0 1 0.2 0.2 {}
T {load} 1930 -135 0 0 0.2 0.2 {}
T {load diode} 2130 -135 0 1 0.2 0.2 {}
T {pair 240 um2 a device: its offset reaches vref six times;} 1940 -40 0 0 0.2 0.2 {}
T {W/L 27 keeps its tail out of triode at slow_hot} 1940 -22 0 0 0.2 0.2 {}
T {tail, 2 to 3 uA} 1930 265 0 0 0.2 0.2 {}
T {its own kick} 2425 -250 0 1 0.2 0.2 {}
T {0.2 uA} 3130 -155 0 0 0.2 0.2 {}
T {8 units} 3370 190 0 0 0.2 0.2 {}
T {vc sits on vref} 3585 -60 0 1 0.2 0.2 {}
T {at typical} 3585 -42 0 1 0.2 0.2 {}
T {5:3 to MLB sets} 4370 105 0 0 0.2 0.2 {}
T {the low edge} 4370 123 0 0 0.2 0.2 {}
T {hysteresis} 4850 195 0 0 0.2 0.2 {}
T {while good} 4850 213 0 0 0.2 0.2 {}
T {3.75:3 to MHB sets} 5130 105 0 0 0.2 0.2 {}
T {the high edge} 5130 123 0 0 0.2 0.2 {}
T {long gates: the} 5890 -155 0 0 0.2 0.2 {}
T {comparators are slow} 5890 -137 0 0 0.2 0.2 {}
T {no refgood while} 6610 195 0 0 0.2 0.2 {}
T {either core kicks} 6610 213 0 0 0.2 0.2 {}
T {weak: about 0.3 us} 7090 195 0 0 0.2 0.2 {}
T {before refgood rises} 7090 213 0 0 0.2 0.2 {}
T {to VDDC, so refgood} 7285 -250 0 1 0.2 0.2 {}
T {starts low} 7285 -232 0 1 0.2 0.2 {}
T {output} 7570 -155 0 0 0.2 0.2 {}
N 0 -260 0 -300 {lab=vddc}
N 0 -200 0 -180 {lab=kick}
N 200 -170 220 -170 {lab=kick}
N 160 -200 140 -200 {lab=gnd}
N 200 -230 200 -300 {lab=vddc}
N 200 -200 206 -200 {lab=vddc}
N 206 -200 206 -300 {lab=vddc}
N 200 120 220 120 {lab=kick}
N 160 150 140 150 {lab=a}
N 200 180 200 300 {lab=gnd}
N 200 150 206 150 {lab=gnd}
N 206 150 206 300 {lab=gnd}
N 440 120 460 120 {lab=pg}
N 400 150 380 150 {lab=kick}
N 440 180 440 300 {lab=gnd}
N 440 150 446 150 {lab=gnd}
N 446 150 446 300 {lab=gnd}
N 680 -170 700 -170 {lab=a}
N 640 -200 620 -200 {lab=pg}
N 680 -230 680 -300 {lab=vddc}
N 680 -200 686 -200 {lab=vddc}
N 686 -200 686 -300 {lab=vddc}
N 940 -170 960 -170 {lab=b}
N 900 -200 880 -200 {lab=pg}
N 940 -230 940 -300 {lab=vddc}
N 940 -200 946 -200 {lab=vddc}
N 946 -200 946 -300 {lab=vddc}
N 1200 -170 1220 -170 {lab=vref}
N 1160 -200 1140 -200 {lab=pg}
N 1200 -230 1200 -300 {lab=vddc}
N 1200 -200 1206 -200 {lab=vddc}
N 1206 -200 1206 -300 {lab=vddc}
N 640 150 620 150 {lab=gnd}
N 680 180 680 300 {lab=gnd}
N 680 120 680 100 {lab=a}
N 900 150 880 150 {lab=gnd}
N 940 180 940 300 {lab=gnd}
N 940 120 940 100 {lab=e2}
N 1160 150 1140 150 {lab=gnd}
N 1200 180 1200 300 {lab=gnd}
N 1200 120 1200 100 {lab=e3}
N 940 -70 940 -90 {lab=b}
N 940 -10 940 10 {lab=e2}
N 1200 -70 1200 -90 {lab=vref}
N 1200 -10 1200 10 {lab=e3}
N 1440 -70 1440 -300 {lab=vddc}
N 1440 -10 1440 10 {lab=bt}
N 1660 -170 1680 -170 {lab=bt}
N 1620 -200 1600 -200 {lab=pg}
N 1660 -230 1660 -300 {lab=vddc}
N 1660 -200 1666 -200 {lab=vddc}
N 1666 -200 1666 -300 {lab=vddc}
N 1660 120 1680 120 {lab=bt}
N 1620 150 1600 150 {lab=bt}
N 1660 180 1660 300 {lab=gnd}
N 1660 150 1666 150 {lab=gnd}
N 1666 150 1666 300 {lab=gnd}
N 1880 -280 1880 -300 {lab=vddc}
N 1880 -220 1880 -200 {lab=slb}
N 2180 -280 2180 -300 {lab=vddc}
N 2180 -220 2180 -200 {lab=sla}
N 1920 -150 1940 -150 {lab=pg}
N 1880 -180 1860 -180 {lab=n1}
N 1920 -210 1940 -210 {lab=slb}
N 1920 -180 1926 -180 {lab=vddc}
N 1926 -180 1926 -198 {lab=vddc}
N 2140 -150 2160 -150 {lab=n1}
N 2180 -180 2200 -180 {lab=n1}
N 2140 -210 2160 -210 {lab=sla}
N 2140 -180 2134 -180 {lab=vddc}
N 2134 -180 2134 -198 {lab=vddc}
N 1920 30 1940 30 {lab=pg}
N 1880 60 1860 60 {lab=a}
N 1920 90 1940 90 {lab=tail}
N 1920 60 1926 60 {lab=gnd}
N 1926 60 1926 78 {lab=gnd}
N 2140 30 2160 30 {lab=n1}
N 2180 60 2200 60 {lab=b}
N 2140 90 2160 90 {lab=tail}
N 2140 60 2134 60 {lab=gnd}
N 2134 60 2134 78 {lab=gnd}
N 1920 190 1940 190 {lab=tail}
N 1880 220 1860 220 {lab=bt}
N 1920 250 1920 300 {lab=gnd}
N 1920 220 1926 220 {lab=gnd}
N 1926 220 1926 300 {lab=gnd}
N 2440 -260 2440 -300 {lab=vddc}
N 2440 -200 2440 -180 {lab=kc}
N 2640 -170 2660 -170 {lab=kc}
N 2600 -200 2580 -200 {lab=gnd}
N 2640 -230 2640 -300 {lab=vddc}
N 2640 -200 2646 -200 {lab=vddc}
N 2646 -200 2646 -300 {lab=vddc}
N 2640 120 2660 120 {lab=kc}
N 2600 150 2580 150 {lab=ac}
N 2640 180 2640 300 {lab=gnd}
N 2640 150 2646 150 {lab=gnd}
N 2646 150 2646 300 {lab=gnd}
N 2880 120 2900 120 {lab=pgc}
N 2840 150 2820 150 {lab=kc}
N 2880 180 2880 300 {lab=gnd}
N 2880 150 2886 150 {lab=gnd}
N 2886 150 2886 300 {lab=gnd}
N 3120 -170 3140 -170 {lab=ac}
N 3080 -200 3060 -200 {lab=pgc}
N 3120 -230 3120 -300 {lab=vddc}
N 3120 -200 3126 -200 {lab=vddc}
N 3126 -200 3126 -300 {lab=vddc}
N 3360 -170 3380 -170 {lab=bc}
N 3320 -200 3300 -200 {lab=pgc}
N 3360 -230 3360 -300 {lab=vddc}
N 3360 -200 3366 -200 {lab=vddc}
N 3366 -200 3366 -300 {lab=vddc}
N 3600 -170 3620 -170 {lab=vc}
N 3560 -200 3540 -200 {lab=pgc}
N 3600 -230 3600 -300 {lab=vddc}
N 3600 -200 3606 -200 {lab=vddc}
N 3606 -200 3606 -300 {lab=vddc}
N 3080 150 3060 150 {lab=gnd}
N 3120 180 3120 300 {lab=gnd}
N 3120 120 3120 100 {lab=ac}
N 3320 150 3300 150 {lab=gnd}
N 3360 180 3360 300 {lab=gnd}
N 3360 120 3360 100 {lab=ec2}
N 3560 150 3540 150 {lab=gnd}
N 3600 180 3600 300 {lab=gnd}
N 3600 120 3600 100 {lab=ec3}
N 3360 -70 3360 -90 {lab=bc}
N 3360 -10 3360 10 {lab=ec2}
N 3600 -70 3600 -90 {lab=vc}
N 3600 -10 3600 10 {lab=ec3}
N 3840 -170 3860 -170 {lab=nc}
N 3800 -200 3780 -200 {lab=nc}
N 3840 -230 3840 -300 {lab=vddc}
N 3840 -200 3846 -200 {lab=vddc}
N 3846 -200 3846 -300 {lab=vddc}
N 4080 -170 4100 -170 {lab=pgc}
N 4040 -200 4020 -200 {lab=nc}
N 4080 -230 4080 -300 {lab=vddc}
N 4080 -200 4086 -200 {lab=vddc}
N 4086 -200 4086 -300 {lab=vddc}
N 4080 30 4100 30 {lab=pgc}
N 4040 60 4020 60 {lab=ac}
N 4080 90 4100 90 {lab=tc}
N 4080 60 4086 60 {lab=gnd}
N 4086 60 4086 78 {lab=gnd}
N 3840 30 3860 30 {lab=nc}
N 3800 60 3780 60 {lab=bc}
N 3840 90 3860 90 {lab=tc}
N 3840 60 3846 60 {lab=gnd}
N 3846 60 3846 78 {lab=gnd}
N 3840 190 3860 190 {lab=tc}
N 3800 220 3780 220 {lab=bt}
N 3840 250 3840 300 {lab=gnd}
N 3840 220 3846 220 {lab=gnd}
N 3846 220 3846 300 {lab=gnd}
N 4360 -170 4380 -170 {lab=dl}
N 4320 -200 4300 -200 {lab=dl}
N 4360 -230 4360 -300 {lab=vddc}
N 4360 -200 4366 -200 {lab=vddc}
N 4366 -200 4366 -300 {lab=vddc}
N 4600 -170 4620 -170 {lab=ol}
N 4560 -200 4540 -200 {lab=dl}
N 4600 -230 4600 -300 {lab=vddc}
N 4600 -200 4606 -200 {lab=vddc}
N 4606 -200 4606 -300 {lab=vddc}
N 4360 30 4380 30 {lab=dl}
N 4320 60 4300 60 {lab=vref}
N 4360 90 4380 90 {lab=tl}
N 4360 60 4366 60 {lab=gnd}
N 4366 60 4366 78 {lab=gnd}
N 4600 30 4620 30 {lab=ol}
N 4560 60 4540 60 {lab=vc}
N 4600 90 4620 90 {lab=tl}
N 4600 60 4606 60 {lab=gnd}
N 4606 60 4606 78 {lab=gnd}
N 4840 -70 4860 -70 {lab=dl}
N 4800 -40 4780 -40 {lab=refgood}
N 4840 -10 4860 -10 {lab=hs}
N 4840 -40 4846 -40 {lab=gnd}
N 4846 -40 4846 -22 {lab=gnd}
N 4840 120 4860 120 {lab=hs}
N 4800 150 4780 150 {lab=vref}
N 4840 180 4860 180 {lab=tl}
N 4840 150 4846 150 {lab=gnd}
N 4846 150 4846 168 {lab=gnd}
N 4600 190 4620 190 {lab=tl}
N 4560 220 4540 220 {lab=bt}
N 4600 250 4600 300 {lab=gnd}
N 4600 220 4606 220 {lab=gnd}
N 4606 220 4606 300 {lab=gnd}
N 5120 -170 5140 -170 {lab=dh}
N 5080 -200 5060 -200 {lab=dh}
N 5120 -230 5120 -300 {lab=vddc}
N 5120 -200 5126 -200 {lab=vddc}
N 5126 -200 5126 -300 {lab=vddc}
N 5360 -170 5380 -170 {lab=oh}
N 5320 -200 5300 -200 {lab=dh}
N 5360 -230 5360 -300 {lab=vddc}
N 5360 -200 5366 -200 {lab=vddc}
N 5366 -200 5366 -300 {lab=vddc}
N 5120 30 5140 30 {lab=dh}
N 5080 60 5060 60 {lab=vc}
N 5120 90 5140 90 {lab=th}
N 5120 60 5126 60 {lab=gnd}
N 5126 60 5126 78 {lab=gnd}
N 5360 30 5380 30 {lab=oh}
N 5320 60 5300 60 {lab=vref}
N 5360 90 5380 90 {lab=th}
N 5360 60 5366 60 {lab=gnd}
N 5366 60 5366 78 {lab=gnd}
N 5600 -70 5620 -70 {lab=dh}
N 5560 -40 5540 -40 {lab=refgood}
N 5600 -10 5620 -10 {lab=hh}
N 5600 -40 5606 -40 {lab=gnd}
N 5606 -40 5606 -22 {lab=gnd}
N 5600 120 5620 120 {lab=hh}
N 5560 150 5540 150 {lab=vc}
N 5600 180 5620 180 {lab=th}
N 5600 150 5606 150 {lab=gnd}
N 5606 150 5606 168 {lab=gnd}
N 5360 190 5380 190 {lab=th}
N 5320 220 5300 220 {lab=bt}
N 5360 250 5360 300 {lab=gnd}
N 5360 220 5366 220 {lab=gnd}
N 5366 220 5366 300 {lab=gnd}
N 5880 -170 5900 -170 {lab=ng}
N 5840 -200 5820 -200 {lab=ol}
N 5880 -230 5880 -300 {lab=vddc}
N 5880 -200 5886 -200 {lab=vddc}
N 5886 -200 5886 -300 {lab=vddc}
N 6120 -170 6140 -170 {lab=ng}
N 6080 -200 6060 -200 {lab=oh}
N 6120 -230 6120 -300 {lab=vddc}
N 6120 -200 6126 -200 {lab=vddc}
N 6126 -200 6126 -300 {lab=vddc}
N 5880 30 5900 30 {lab=ng}
N 5840 60 5820 60 {lab=ol}
N 5880 90 5900 90 {lab=gs}
N 5880 60 5886 60 {lab=gnd}
N 5886 60 5886 78 {lab=gnd}
N 5880 190 5900 190 {lab=gs}
N 5840 220 5820 220 {lab=oh}
N 5880 250 5880 300 {lab=gnd}
N 5880 220 5886 220 {lab=gnd}
N 5886 220 5886 300 {lab=gnd}
N 6360 -170 6380 -170 {lab=ok}
N 6320 -200 6300 -200 {lab=ng}
N 6360 -230 6360 -300 {lab=vddc}
N 6360 -200 6366 -200 {lab=vddc}
N 6366 -200 6366 -300 {lab=vddc}
N 6360 120 6380 120 {lab=ok}
N 6320 150 6300 150 {lab=ng}
N 6360 180 6360 300 {lab=gnd}
N 6360 150 6366 150 {lab=gnd}
N 6366 150 6366 300 {lab=gnd}
N 6600 120 6620 120 {lab=ok}
N 6560 150 6540 150 {lab=kick}
N 6600 180 6600 300 {lab=gnd}
N 6600 150 6606 150 {lab=gnd}
N 6606 150 6606 300 {lab=gnd}
N 6840 120 6860 120 {lab=ok}
N 6800 150 6780 150 {lab=kc}
N 6840 180 6840 300 {lab=gnd}
N 6840 150 6846 150 {lab=gnd}
N 6846 150 6846 300 {lab=gnd}
N 7080 -170 7100 -170 {lab=dly}
N 7040 -200 7020 -200 {lab=ok}
N 7080 -230 7080 -300 {lab=vddc}
N 7080 -200 7086 -200 {lab=vddc}
N 7086 -200 7086 -300 {lab=vddc}
N 7080 120 7100 120 {lab=dly}
N 7040 150 7020 150 {lab=ok}
N 7080 180 7080 300 {lab=gnd}
N 7080 150 7086 150 {lab=gnd}
N 7086 150 7086 300 {lab=gnd}
N 7300 -260 7300 -300 {lab=vddc}
N 7300 -200 7300 -180 {lab=dly}
N 7560 -170 7580 -170 {lab=refgood}
N 7520 -200 7500 -200 {lab=dly}
N 7560 -230 7560 -300 {lab=vddc}
N 7560 -200 7566 -200 {lab=vddc}
N 7566 -200 7566 -300 {lab=vddc}
N 7560 120 7580 120 {lab=refgood}
N 7520 150 7500 150 {lab=dly}
N 7560 180 7560 300 {lab=gnd}
N 7560 150 7566 150 {lab=gnd}
N 7566 150 7566 300 {lab=gnd}
N 7700 0 7760 0 {lab=refgood}
N 7700 -100 7760 -100 {lab=vref}
N -100 -300 7620 -300 {lab=vddc}
N -100 300 7620 300 {lab=gnd}
C {lab_pin.sym} 0 -180 0 0 {name=l101 lab=kick}
C {lab_pin.sym} 220 -170 0 1 {name=l102 lab=kick}
C {lab_pin.sym} 140 -200 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 220 120 0 1 {name=l104 lab=kick}
C {lab_pin.sym} 140 150 0 0 {name=l105 lab=a}
C {lab_pin.sym} 460 120 0 1 {name=l106 lab=pg}
C {lab_pin.sym} 380 150 0 0 {name=l107 lab=kick}
C {lab_pin.sym} 700 -170 0 1 {name=l108 lab=a}
C {lab_pin.sym} 620 -200 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 960 -170 0 1 {name=l110 lab=b}
C {lab_pin.sym} 880 -200 0 0 {name=l111 lab=pg}
C {lab_pin.sym} 1220 -170 0 1 {name=l112 lab=vref}
C {lab_pin.sym} 1140 -200 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 620 150 0 0 {name=l114 lab=gnd}
C {lab_pin.sym} 680 100 0 0 {name=l115 lab=a}
C {lab_pin.sym} 880 150 0 0 {name=l116 lab=gnd}
C {lab_pin.sym} 940 100 0 0 {name=l117 lab=e2}
C {lab_pin.sym} 1140 150 0 0 {name=l118 lab=gnd}
C {lab_pin.sym} 1200 100 0 0 {name=l119 lab=e3}
C {lab_pin.sym} 940 -90 0 0 {name=l120 lab=b}
C {lab_pin.sym} 940 10 0 0 {name=l121 lab=e2}
C {lab_pin.sym} 1200 -90 0 0 {name=l122 lab=vref}
C {lab_pin.sym} 1200 10 0 0 {name=l123 lab=e3}
C {lab_pin.sym} 1440 10 0 0 {name=l124 lab=bt}
C {lab_pin.sym} 1680 -170 0 1 {name=l125 lab=bt}
C {lab_pin.sym} 1600 -200 0 0 {name=l126 lab=pg}
C {lab_pin.sym} 1680 120 0 1 {name=l127 lab=bt}
C {lab_pin.sym} 1600 150 0 0 {name=l128 lab=bt}
C {lab_pin.sym} 1880 -200 0 0 {name=l129 lab=slb}
C {lab_pin.sym} 2180 -200 0 0 {name=l130 lab=sla}
C {lab_pin.sym} 1940 -150 0 1 {name=l131 lab=pg}
C {lab_pin.sym} 1860 -180 0 0 {name=l132 lab=n1}
C {lab_pin.sym} 1940 -210 0 1 {name=l133 lab=slb}
C {lab_pin.sym} 1926 -198 0 1 {name=l134 lab=vddc}
C {lab_pin.sym} 2160 -150 0 1 {name=l135 lab=n1}
C {lab_pin.sym} 2200 -180 0 1 {name=l136 lab=n1}
C {lab_pin.sym} 2160 -210 0 1 {name=l137 lab=sla}
C {lab_pin.sym} 2134 -198 0 0 {name=l138 lab=vddc}
C {lab_pin.sym} 1940 30 0 1 {name=l139 lab=pg}
C {lab_pin.sym} 1860 60 0 0 {name=l140 lab=a}
C {lab_pin.sym} 1940 90 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 1926 78 0 1 {name=l142 lab=gnd}
C {lab_pin.sym} 2160 30 0 1 {name=l143 lab=n1}
C {lab_pin.sym} 2200 60 0 1 {name=l144 lab=b}
C {lab_pin.sym} 2160 90 0 1 {name=l145 lab=tail}
C {lab_pin.sym} 2134 78 0 0 {name=l146 lab=gnd}
C {lab_pin.sym} 1940 190 0 1 {name=l147 lab=tail}
C {lab_pin.sym} 1860 220 0 0 {name=l148 lab=bt}
C {lab_pin.sym} 2440 -180 0 0 {name=l149 lab=kc}
C {lab_pin.sym} 2660 -170 0 1 {name=l150 lab=kc}
C {lab_pin.sym} 2580 -200 0 0 {name=l151 lab=gnd}
C {lab_pin.sym} 2660 120 0 1 {name=l152 lab=kc}
C {lab_pin.sym} 2580 150 0 0 {name=l153 lab=ac}
C {lab_pin.sym} 2900 120 0 1 {name=l154 lab=pgc}
C {lab_pin.sym} 2820 150 0 0 {name=l155 lab=kc}
C {lab_pin.sym} 3140 -170 0 1 {name=l156 lab=ac}
C {lab_pin.sym} 3060 -200 0 0 {name=l157 lab=pgc}
C {lab_pin.sym} 3380 -170 0 1 {name=l158 lab=bc}
C {lab_pin.sym} 3300 -200 0 0 {name=l159 lab=pgc}
C {lab_pin.sym} 3620 -170 0 1 {name=l160 lab=vc}
C {lab_pin.sym} 3540 -200 0 0 {name=l161 lab=pgc}
C {lab_pin.sym} 3060 150 0 0 {name=l162 lab=gnd}
C {lab_pin.sym} 3120 100 0 0 {name=l163 lab=ac}
C {lab_pin.sym} 3300 150 0 0 {name=l164 lab=gnd}
C {lab_pin.sym} 3360 100 0 0 {name=l165 lab=ec2}
C {lab_pin.sym} 3540 150 0 0 {name=l166 lab=gnd}
C {lab_pin.sym} 3600 100 0 0 {name=l167 lab=ec3}
C {lab_pin.sym} 3360 -90 0 0 {name=l168 lab=bc}
C {lab_pin.sym} 3360 10 0 0 {name=l169 lab=ec2}
C {lab_pin.sym} 3600 -90 0 0 {name=l170 lab=vc}
C {lab_pin.sym} 3600 10 0 0 {name=l171 lab=ec3}
C {lab_pin.sym} 3860 -170 0 1 {name=l172 lab=nc}
C {lab_pin.sym} 3780 -200 0 0 {name=l173 lab=nc}
C {lab_pin.sym} 4100 -170 0 1 {name=l174 lab=pgc}
C {lab_pin.sym} 4020 -200 0 0 {name=l175 lab=nc}
C {lab_pin.sym} 4100 30 0 1 {name=l176 lab=pgc}
C {lab_pin.sym} 4020 60 0 0 {name=l177 lab=ac}
C {lab_pin.sym} 4100 90 0 1 {name=l178 lab=tc}
C {lab_pin.sym} 4086 78 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 3860 30 0 1 {name=l180 lab=nc}
C {lab_pin.sym} 3780 60 0 0 {name=l181 lab=bc}
C {lab_pin.sym} 3860 90 0 1 {name=l182 lab=tc}
C {lab_pin.sym} 3846 78 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 3860 190 0 1 {name=l184 lab=tc}
C {lab_pin.sym} 3780 220 0 0 {name=l185 lab=bt}
C {lab_pin.sym} 4380 -170 0 1 {name=l186 lab=dl}
C {lab_pin.sym} 4300 -200 0 0 {name=l187 lab=dl}
C {lab_pin.sym} 4620 -170 0 1 {name=l188 lab=ol}
C {lab_pin.sym} 4540 -200 0 0 {name=l189 lab=dl}
C {lab_pin.sym} 4380 30 0 1 {name=l190 lab=dl}
C {lab_pin.sym} 4300 60 0 0 {name=l191 lab=vref}
C {lab_pin.sym} 4380 90 0 1 {name=l192 lab=tl}
C {lab_pin.sym} 4366 78 0 1 {name=l193 lab=gnd}
C {lab_pin.sym} 4620 30 0 1 {name=l194 lab=ol}
C {lab_pin.sym} 4540 60 0 0 {name=l195 lab=vc}
C {lab_pin.sym} 4620 90 0 1 {name=l196 lab=tl}
C {lab_pin.sym} 4606 78 0 1 {name=l197 lab=gnd}
C {lab_pin.sym} 4860 -70 0 1 {name=l198 lab=dl}
C {lab_pin.sym} 4780 -40 0 0 {name=l199 lab=refgood}
C {lab_pin.sym} 4860 -10 0 1 {name=l200 lab=hs}
C {lab_pin.sym} 4846 -22 0 1 {name=l201 lab=gnd}
C {lab_pin.sym} 4860 120 0 1 {name=l202 lab=hs}
C {lab_pin.sym} 4780 150 0 0 {name=l203 lab=vref}
C {lab_pin.sym} 4860 180 0 1 {name=l204 lab=tl}
C {lab_pin.sym} 4846 168 0 1 {name=l205 lab=gnd}
C {lab_pin.sym} 4620 190 0 1 {name=l206 lab=tl}
C {lab_pin.sym} 4540 220 0 0 {name=l207 lab=bt}
C {lab_pin.sym} 5140 -170 0 1 {name=l208 lab=dh}
C {lab_pin.sym} 5060 -200 0 0 {name=l209 lab=dh}
C {lab_pin.sym} 5380 -170 0 1 {name=l210 lab=oh}
C {lab_pin.sym} 5300 -200 0 0 {name=l211 lab=dh}
C {lab_pin.sym} 5140 30 0 1 {name=l212 lab=dh}
C {lab_pin.sym} 5060 60 0 0 {name=l213 lab=vc}
C {lab_pin.sym} 5140 90 0 1 {name=l214 lab=th}
C {lab_pin.sym} 5126 78 0 1 {name=l215 lab=gnd}
C {lab_pin.sym} 5380 30 0 1 {name=l216 lab=oh}
C {lab_pin.sym} 5300 60 0 0 {name=l217 lab=vref}
C {lab_pin.sym} 5380 90 0 1 {name=l218 lab=th}
C {lab_pin.sym} 5366 78 0 1 {name=l219 lab=gnd}
C {lab_pin.sym} 5620 -70 0 1 {name=l220 lab=dh}
C {lab_pin.sym} 5540 -40 0 0 {name=l221 lab=refgood}
C {lab_pin.sym} 5620 -10 0 1 {name=l222 lab=hh}
C {lab_pin.sym} 5606 -22 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 5620 120 0 1 {name=l224 lab=hh}
C {lab_pin.sym} 5540 150 0 0 {name=l225 lab=vc}
C {lab_pin.sym} 5620 180 0 1 {name=l226 lab=th}
C {lab_pin.sym} 5606 168 0 1 {name=l227 lab=gnd}
C {lab_pin.sym} 5380 190 0 1 {name=l228 lab=th}
C {lab_pin.sym} 5300 220 0 0 {name=l229 lab=bt}
C {lab_pin.sym} 5900 -170 0 1 {name=l230 lab=ng}
C {lab_pin.sym} 5820 -200 0 0 {name=l231 lab=ol}
C {lab_pin.sym} 6140 -170 0 1 {name=l232 lab=ng}
C {lab_pin.sym} 6060 -200 0 0 {name=l233 lab=oh}
C {lab_pin.sym} 5900 30 0 1 {name=l234 lab=ng}
C {lab_pin.sym} 5820 60 0 0 {name=l235 lab=ol}
C {lab_pin.sym} 5900 90 0 1 {name=l236 lab=gs}
C {lab_pin.sym} 5886 78 0 1 {name=l237 lab=gnd}
C {lab_pin.sym} 5900 190 0 1 {name=l238 lab=gs}
C {lab_pin.sym} 5820 220 0 0 {name=l239 lab=oh}
C {lab_pin.sym} 6380 -170 0 1 {name=l240 lab=ok}
C {lab_pin.sym} 6300 -200 0 0 {name=l241 lab=ng}
C {lab_pin.sym} 6380 120 0 1 {name=l242 lab=ok}
C {lab_pin.sym} 6300 150 0 0 {name=l243 lab=ng}
C {lab_pin.sym} 6620 120 0 1 {name=l244 lab=ok}
C {lab_pin.sym} 6540 150 0 0 {name=l245 lab=kick}
C {lab_pin.sym} 6860 120 0 1 {name=l246 lab=ok}
C {lab_pin.sym} 6780 150 0 0 {name=l247 lab=kc}
C {lab_pin.sym} 7100 -170 0 1 {name=l248 lab=dly}
C {lab_pin.sym} 7020 -200 0 0 {name=l249 lab=ok}
C {lab_pin.sym} 7100 120 0 1 {name=l250 lab=dly}
C {lab_pin.sym} 7020 150 0 0 {name=l251 lab=ok}
C {lab_pin.sym} 7300 -180 0 0 {name=l252 lab=dly}
C {lab_pin.sym} 7580 -170 0 1 {name=l253 lab=refgood}
C {lab_pin.sym} 7500 -200 0 0 {name=l254 lab=dly}
C {lab_pin.sym} 7580 120 0 1 {name=l255 lab=refgood}
C {lab_pin.sym} 7500 150 0 0 {name=l256 lab=dly}
C {lab_pin.sym} 7700 0 0 0 {name=l257 lab=refgood}
C {lab_pin.sym} 7700 -100 0 0 {name=l258 lab=vref}
