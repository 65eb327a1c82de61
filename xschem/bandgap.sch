v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -500 0 1 {name=p0 lab=vddc}
C {iopin.sym} -200 500 0 1 {name=p1 lab=gnd}
C {opin.sym} 4020 1400 0 0 {name=p2 lab=vref}
C {opin.sym} 4020 1500 0 0 {name=p3 lab=refgood}
T {Substrate-PNP bandgap, about 1.19 V from 1.6 uA a branch. The amplifier compares the emitter of Q1} -200 -700 0 0 0.25 0.25 {}
T {with the top of R1 and drives the mirror gates pg. refgood compares vref with vc, the output of a second,} -200 -670 0 0 0.25 0.25 {}
T {smaller PTAT core, and rises about 0.3 us after vref has come within 1.5% of vc either way.} -200 -640 0 0 0.25 0.25 {}
T {start-up} -20 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -180 0 0 {name=CK model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {0.2 pF, lifts kick} 83.7 -197 0 0 0.2 0.2 {}
T {with the VDDC ramp} 83.7 -179 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -400 0 0 {name=MPK l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak DC pull-up,} 278.6 -417 0 0 0.2 0.2 {}
T {0.1 uA at 3 V} 278.6 -399 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 300 0 0 {name=MNK l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases kick once} 190 350 0 0 0.2 0.2 {}
T {Q1 conducts} 190 368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 300 0 0 {name=MS1 l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide: pulls the large mirror} 438.6 283 0 0 0.2 0.2 {}
T {gates down early in the ramp} 438.6 301 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -100 0 0 {name=l1 sig_type=std_logic lab=kick}
T {core} 680 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -400 0 0 {name=MP1 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.6 uA a branch;} 818.6 -426 0 0 0.2 0.2 {}
T {144 um2 and W/L 1} 818.6 -408 0 0 0.2 0.2 {}
T {for match} 818.6 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 700 300 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
T {unit 1u x 10u} 779.1 292 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -400 0 0 {name=MP2 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matched to MP1} 1138.6 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1020 300 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1u l=10u m=24}
T {24 units:} 1099.1 283 0 0 0.2 0.2 {}
T {dVBE 82 mV} 1099.1 301 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 -40 0 0 {name=R1 w=1u l=200u model=rppd body=gnd spiceprefix=X b=0 m=1 value=51.8k}
T {51 kohm, 1 um wide} 896.6 -58 0 0 0.2 0.2 {}
T {for its match} 896.6 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -400 0 0 {name=MP3 l=12u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output copy: 0.5 V} 1458.6 -426 0 0 0.2 0.2 {}
T {of R2 drop rides} 1458.6 -408 0 0 0.2 0.2 {}
T {on its match} 1458.6 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 1340 300 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
T {unit, as Q1} 1419.1 292 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 -40 0 0 {name=R2 w=1u l=1150u model=rppd body=gnd spiceprefix=X b=0 m=1 value=297k}
T {ratio to R1 sets} 1229.2 -58 0 0 0.2 0.2 {}
T {the flat point} 1229.2 -40 0 0 0.2 0.2 {}
T {amplifier} 1560 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1620 -100 0 0 {name=RT w=0.5u l=2000u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=5.91M}
T {5.9 Mohm tail} 1470 -136 0 0 0.2 0.2 {}
T {reference} 1470 -118 0 0 0.2 0.2 {}
T {from VDDC} 1470 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -400 0 0 {name=MPT l=12u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {core copy: the tail} 1878.6 -417 0 0 0.2 0.2 {}
T {follows an overshoot} 1878.6 -399 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 300 0 0 {name=MNTD l=4u w=7.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail reference} 1878.6 292 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 -440 0 1 {name=RLB w=1u l=100u model=rppd body=gnd spiceprefix=X b=0 m=1 value=25.9k}
T {26 kohm: the load} 1954 -458 0 0 0.2 0.2 {}
T {mirror is degenerated} 1954 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 -320 0 0 {name=MPLB l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load} 2260 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 -440 0 0 {name=RLA w=1u l=100u model=rppd body=gnd spiceprefix=X b=0 m=1 value=25.9k}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -320 0 1 {name=MPLA l=6u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load diode} 2400 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 100 0 0 {name=MNA l=3u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 1 {name=MNB l=3u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair 240 um2 a device: its offset reaches vref six times;} 2180 -40 0 0 0.2 0.2 {}
T {W/L 27 keeps its tail out of triode at slow_hot} 2180 -22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 300 0 0 {name=MNT l=4u w=27u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, 2 to 3 uA} 2458.6 292 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -120 0 1 {name=l2 sig_type=std_logic lab=vref}
T {start-up, check} 2840 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2860 -180 0 0 {name=CKC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {its own kick} 2943.7 -188 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -400 0 0 {name=MPKC l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {as MPK} 3138.6 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 300 0 0 {name=MNKC l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases kc once} 3050 350 0 0 0.2 0.2 {}
T {QC1 conducts} 3050 368 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 300 0 0 {name=MSC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small mirror} 3298.6 283 0 0 0.2 0.2 {}
T {gates} 3298.6 301 0 0 0.2 0.2 {}
C {lab_wire.sym} 2860 -100 0 0 {name=l3 sig_type=std_logic lab=kc}
T {check core} 3540 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -400 0 0 {name=MQ1 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 uA} 3678.6 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 3560 300 0 0 {name=QC1 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
T {unit} 3639.1 292 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3880 -400 0 0 {name=MQ2 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 uA} 3998.6 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 3880 300 0 0 {name=QC2 model=pnpMPA spiceprefix=X w=1u l=10u m=8}
T {8 units} 3959.1 292 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3900 -40 0 0 {name=RC1 w=0.5u l=90u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=266k}
T {dVBE over} 3781.8 -58 0 0 0.2 0.2 {}
T {the small core} 3781.8 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -400 0 0 {name=MQ3 l=12u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {0.2 uA} 4318.6 -408 0 0 0.2 0.2 {}
C {sg13g2_pr/pnpMPA.sym} 4200 300 0 0 {name=QC3 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
T {unit} 4279.1 292 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4220 -40 0 0 {name=RC2 w=0.5u l=892u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=2.64M}
T {vc sits on vref} 4095.5 -58 0 0 0.2 0.2 {}
T {at typical} 4095.5 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 4280 -120 0 0 {name=l4 sig_type=std_logic lab=vc}
T {check amplifier} 4560 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 -400 0 0 {name=MCLA l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -400 0 1 {name=MCLB l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 100 0 0 {name=MCB l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 100 0 1 {name=MCA l=2u w=10u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4740 300 0 0 {name=MCT l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair 20 um2 a device} 4600 10 0 0 0.2 0.2 {}
C {lab_wire.sym} 4720 440 0 0 {name=l5 sig_type=std_logic lab=bt}
T {window, low edge} 260 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1100 0 0 {name=MLLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 1100 0 1 {name=MLLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 1600 0 0 {name=MLA l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5:3 to MLB sets} 420 1696 0 0 0.2 0.2 {}
T {the low edge} 420 1714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 1600 0 1 {name=MLB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1440 0 0 {name=MLS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis} 340 1360 0 0 0.2 0.2 {}
T {while good} 340 1378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=MLH l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 1800 0 0 {name=MLT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1740 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_wire.sym} 770 1740 0 0 {name=l7 sig_type=std_logic lab=vc}
C {lab_pin.sym} 260 1440 0 0 {name=l8 sig_type=std_logic lab=refgood}
T {window, high edge} 1020 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1210 1100 0 0 {name=MHLA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1490 1100 0 1 {name=MHLB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1210 1600 0 0 {name=MHA l=2u w=3.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3.75:3 to MHB} 1180 1696 0 0 0.2 0.2 {}
T {sets the high edge} 1180 1714 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1490 1600 0 1 {name=MHB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1440 0 0 {name=MHS l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis} 1100 1360 0 0 0.2 0.2 {}
T {while good} 1100 1378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1600 0 0 {name=MHH l=2u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 1800 0 0 {name=MHT l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 1020 1740 0 0 {name=l9 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1530 1740 0 1 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 1440 0 0 {name=l11 sig_type=std_logic lab=refgood}
C {lab_wire.sym} 550 1940 0 0 {name=l12 sig_type=std_logic lab=bt}
T {refgood} 1760 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1100 0 0 {name=MGPL l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long gates: the} 1938.6 1083 0 0 0.2 0.2 {}
T {comparators are slow} 1938.6 1101 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1100 0 0 {name=MGPH l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1600 0 0 {name=MGNL l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1800 0 0 {name=MGNH l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 1100 0 0 {name=MOP l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 1800 0 0 {name=MON l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 1800 0 0 {name=MKO1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {no refgood while} 2620 1850 0 0 0.2 0.2 {}
T {either core kicks} 2620 1868 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1800 0 0 {name=MKO2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1800 0 0 {name=l13 sig_type=std_logic lab=kick}
C {lab_wire.sym} 2720 1800 0 0 {name=l14 sig_type=std_logic lab=kc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 1100 0 0 {name=MDP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1800 0 0 {name=MDN l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak: about 0.3 us} 3138.6 1783 0 0 0.2 0.2 {}
T {before refgood rises} 3138.6 1801 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3320 1320 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {to VDDC, so refgood} 3410 1304 0 0 0.2 0.2 {}
T {starts low} 3410 1322 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3620 1100 0 0 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {output} 3738.6 1092 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3620 1800 0 0 {name=MRN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1400 0 0 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 1000 0 0 {name=l16 sig_type=std_logic lab=vddc}
C {lab_pin.sym} 0 2000 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 720 -340 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_wire.sym} 2990 220 0 0 {name=l19 sig_type=std_logic lab=ac}
C {lab_wire.sym} 1040 -340 0 0 {name=l20 sig_type=std_logic lab=b}
C {lab_wire.sym} 3900 -340 0 0 {name=l21 sig_type=std_logic lab=bc}
C {lab_wire.sym} 1230 1160 0 0 {name=l22 sig_type=std_logic lab=dh}
C {lab_wire.sym} 470 1160 0 0 {name=l23 sig_type=std_logic lab=dl}
C {lab_wire.sym} 3040 1160 0 0 {name=l24 sig_type=std_logic lab=dly}
C {lab_wire.sym} 1040 20 0 0 {name=l25 sig_type=std_logic lab=e2}
C {lab_wire.sym} 1360 20 0 0 {name=l26 sig_type=std_logic lab=e3}
C {lab_wire.sym} 3900 20 0 0 {name=l27 sig_type=std_logic lab=ec2}
C {lab_wire.sym} 4220 20 0 0 {name=l28 sig_type=std_logic lab=ec3}
C {lab_wire.sym} 1840 1660 0 0 {name=l29 sig_type=std_logic lab=gs}
C {lab_wire.sym} 1080 1500 0 0 {name=l30 sig_type=std_logic lab=hh}
C {lab_wire.sym} 320 1500 0 0 {name=l31 sig_type=std_logic lab=hs}
C {lab_wire.sym} 2470 -200 0 0 {name=l32 sig_type=std_logic lab=n1}
C {lab_wire.sym} 4640 -340 0 0 {name=l33 sig_type=std_logic lab=nc}
C {lab_wire.sym} 1840 1170 0 0 {name=l34 sig_type=std_logic lab=ng}
C {lab_wire.sym} 1470 1160 0 0 {name=l35 sig_type=std_logic lab=oh}
C {lab_wire.sym} 2340 1160 0 0 {name=l36 sig_type=std_logic lab=ok}
C {lab_wire.sym} 710 1160 0 0 {name=l37 sig_type=std_logic lab=ol}
C {lab_wire.sym} 680 -340 0 0 {name=l38 sig_type=std_logic lab=pg}
C {lab_wire.sym} 3200 -240 0 0 {name=l39 sig_type=std_logic lab=pgc}
C {lab_wire.sym} 2480 -380 0 0 {name=l40 sig_type=std_logic lab=sla}
C {lab_wire.sym} 2240 -380 0 0 {name=l41 sig_type=std_logic lab=slb}
C {lab_wire.sym} 2240 160 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_wire.sym} 4640 160 0 0 {name=l43 sig_type=std_logic lab=tc}
C {lab_wire.sym} 1080 1660 0 0 {name=l44 sig_type=std_logic lab=th}
C {lab_wire.sym} 320 1660 0 0 {name=l45 sig_type=std_logic lab=tl}
N 0 -500 0 -210 {lab=vddc}
N 0 -150 0 -100 {lab=kick}
N 0 -100 180 -100 {lab=kick}
N 180 -500 180 -430 {lab=vddc}
N 180 -430 180 -400 {lab=vddc}
N 100 -400 140 -400 {lab=gnd}
N 100 -400 100 500 {lab=gnd}
N 180 -370 180 -100 {lab=kick}
N 180 -100 180 150 {lab=kick}
N 180 150 180 270 {lab=kick}
N 180 330 180 500 {lab=gnd}
N 180 300 180 330 {lab=gnd}
N 180 150 280 150 {lab=kick}
N 280 150 280 300 {lab=kick}
N 280 300 300 300 {lab=kick}
N 340 330 340 500 {lab=gnd}
N 340 300 340 330 {lab=gnd}
N 340 -260 340 270 {lab=pg}
N 130 300 140 300 {lab=a}
N 130 200 130 300 {lab=a}
N 130 200 720 200 {lab=a}
N 720 -500 720 -430 {lab=vddc}
N 720 -430 720 -400 {lab=vddc}
N 680 -400 680 -260 {lab=pg}
N 680 300 680 500 {lab=gnd}
N 720 330 720 500 {lab=gnd}
N 720 -370 720 200 {lab=a}
N 720 200 720 270 {lab=a}
N 1040 -500 1040 -430 {lab=vddc}
N 1040 -430 1040 -400 {lab=vddc}
N 1000 -400 1000 -260 {lab=pg}
N 1000 300 1000 500 {lab=gnd}
N 1040 330 1040 500 {lab=gnd}
N 1040 -370 1040 -150 {lab=b}
N 1040 -150 1040 -70 {lab=b}
N 1040 -10 1040 270 {lab=e2}
N 1360 -500 1360 -430 {lab=vddc}
N 1360 -430 1360 -400 {lab=vddc}
N 1320 -400 1320 -260 {lab=pg}
N 1320 300 1320 500 {lab=gnd}
N 1360 330 1360 500 {lab=gnd}
N 1360 -370 1360 -120 {lab=vref}
N 1360 -120 1360 -70 {lab=vref}
N 1360 -10 1360 270 {lab=e3}
N 680 -260 1000 -260 {lab=pg}
N 1000 -260 1320 -260 {lab=pg}
N 340 -260 680 -260 {lab=pg}
N 1320 -260 1740 -260 {lab=pg}
N 1620 -500 1620 -130 {lab=vddc}
N 1780 -500 1780 -430 {lab=vddc}
N 1780 -430 1780 -400 {lab=vddc}
N 1740 -400 1740 -260 {lab=pg}
N 1780 -370 1780 100 {lab=bt}
N 1780 100 1780 240 {lab=bt}
N 1780 240 1780 270 {lab=bt}
N 1620 -70 1620 100 {lab=bt}
N 1620 100 1780 100 {lab=bt}
N 1720 300 1740 300 {lab=bt}
N 1720 240 1720 300 {lab=bt}
N 1720 240 1780 240 {lab=bt}
N 1720 300 1720 440 {lab=bt}
N 1780 330 1780 500 {lab=gnd}
N 1780 300 1780 330 {lab=gnd}
N 2240 -500 2240 -470 {lab=vddc}
N 2480 -500 2480 -470 {lab=vddc}
N 2240 -410 2240 -350 {lab=slb}
N 2480 -410 2480 -350 {lab=sla}
N 2240 -320 2260 -320 {lab=vddc}
N 2260 -500 2260 -320 {lab=vddc}
N 2460 -320 2480 -320 {lab=vddc}
N 2460 -500 2460 -320 {lab=vddc}
N 2240 -290 2240 -260 {lab=pg}
N 2240 -260 2240 70 {lab=pg}
N 2480 -290 2480 -270 {lab=n1}
N 2480 -270 2480 -200 {lab=n1}
N 2480 -200 2480 70 {lab=n1}
N 2520 -320 2540 -320 {lab=n1}
N 2540 -320 2540 -270 {lab=n1}
N 2480 -270 2540 -270 {lab=n1}
N 2180 -200 2480 -200 {lab=n1}
N 2180 -320 2180 -200 {lab=n1}
N 2180 -320 2200 -320 {lab=n1}
N 1740 -260 2240 -260 {lab=pg}
N 2240 130 2240 180 {lab=tail}
N 2240 180 2360 180 {lab=tail}
N 2360 180 2480 180 {lab=tail}
N 2480 130 2480 180 {lab=tail}
N 2360 180 2360 270 {lab=tail}
N 2240 100 2248 100 {lab=gnd}
N 2248 100 2248 500 {lab=gnd}
N 2472 100 2480 100 {lab=gnd}
N 2472 100 2472 500 {lab=gnd}
N 2360 330 2360 500 {lab=gnd}
N 2360 300 2360 330 {lab=gnd}
N 2320 300 2320 440 {lab=bt}
N 720 200 2180 200 {lab=a}
N 2180 100 2180 200 {lab=a}
N 2180 100 2200 100 {lab=a}
N 1040 -150 2560 -150 {lab=b}
N 2560 -150 2560 100 {lab=b}
N 2520 100 2560 100 {lab=b}
N 1360 -120 1420 -120 {lab=vref}
N 2860 -500 2860 -210 {lab=vddc}
N 2860 -150 2860 -100 {lab=kc}
N 2860 -100 3040 -100 {lab=kc}
N 3040 -500 3040 -430 {lab=vddc}
N 3040 -430 3040 -400 {lab=vddc}
N 2960 -400 3000 -400 {lab=gnd}
N 2960 -400 2960 500 {lab=gnd}
N 3040 -370 3040 -100 {lab=kc}
N 3040 -100 3040 150 {lab=kc}
N 3040 150 3040 270 {lab=kc}
N 3040 330 3040 500 {lab=gnd}
N 3040 300 3040 330 {lab=gnd}
N 3040 150 3140 150 {lab=kc}
N 3140 150 3140 300 {lab=kc}
N 3140 300 3160 300 {lab=kc}
N 3200 330 3200 500 {lab=gnd}
N 3200 300 3200 330 {lab=gnd}
N 3200 -260 3200 270 {lab=pgc}
N 2990 300 3000 300 {lab=ac}
N 2990 200 2990 300 {lab=ac}
N 2990 200 3580 200 {lab=ac}
N 3580 -500 3580 -430 {lab=vddc}
N 3580 -430 3580 -400 {lab=vddc}
N 3540 -400 3540 -260 {lab=pgc}
N 3540 300 3540 500 {lab=gnd}
N 3580 330 3580 500 {lab=gnd}
N 3580 -370 3580 200 {lab=ac}
N 3580 200 3580 270 {lab=ac}
N 3900 -500 3900 -430 {lab=vddc}
N 3900 -430 3900 -400 {lab=vddc}
N 3860 -400 3860 -260 {lab=pgc}
N 3860 300 3860 500 {lab=gnd}
N 3900 330 3900 500 {lab=gnd}
N 3900 -370 3900 -150 {lab=bc}
N 3900 -150 3900 -70 {lab=bc}
N 3900 -10 3900 270 {lab=ec2}
N 4220 -500 4220 -430 {lab=vddc}
N 4220 -430 4220 -400 {lab=vddc}
N 4180 -400 4180 -260 {lab=pgc}
N 4180 300 4180 500 {lab=gnd}
N 4220 330 4220 500 {lab=gnd}
N 4220 -370 4220 -120 {lab=vc}
N 4220 -120 4220 -70 {lab=vc}
N 4220 -10 4220 270 {lab=ec3}
N 3200 -260 3540 -260 {lab=pgc}
N 3540 -260 3860 -260 {lab=pgc}
N 3860 -260 4180 -260 {lab=pgc}
N 4220 -120 4280 -120 {lab=vc}
N 4640 -500 4640 -430 {lab=vddc}
N 4640 -430 4640 -400 {lab=vddc}
N 4880 -500 4880 -430 {lab=vddc}
N 4880 -430 4880 -400 {lab=vddc}
N 4640 -370 4640 -330 {lab=nc}
N 4640 -330 4640 70 {lab=nc}
N 4880 -370 4880 -260 {lab=pgc}
N 4880 -260 4880 70 {lab=pgc}
N 4580 -400 4600 -400 {lab=nc}
N 4580 -400 4580 -330 {lab=nc}
N 4580 -330 4640 -330 {lab=nc}
N 4640 -330 4940 -330 {lab=nc}
N 4940 -400 4940 -330 {lab=nc}
N 4920 -400 4940 -400 {lab=nc}
N 4180 -260 4880 -260 {lab=pgc}
N 4640 130 4640 180 {lab=tc}
N 4640 180 4760 180 {lab=tc}
N 4760 180 4880 180 {lab=tc}
N 4880 130 4880 180 {lab=tc}
N 4760 180 4760 270 {lab=tc}
N 4640 100 4648 100 {lab=gnd}
N 4648 100 4648 500 {lab=gnd}
N 4872 100 4880 100 {lab=gnd}
N 4872 100 4872 500 {lab=gnd}
N 4760 330 4760 500 {lab=gnd}
N 4760 300 4760 330 {lab=gnd}
N 4720 300 4720 440 {lab=bt}
N 3580 200 4960 200 {lab=ac}
N 4960 100 4960 200 {lab=ac}
N 4920 100 4960 100 {lab=ac}
N 3900 -150 4580 -150 {lab=bc}
N 4580 -150 4580 100 {lab=bc}
N 4580 100 4600 100 {lab=bc}
N 1720 440 2320 440 {lab=bt}
N 2320 440 4720 440 {lab=bt}
N -200 -500 0 -500 {lab=vddc}
N 0 -500 180 -500 {lab=vddc}
N 180 -500 720 -500 {lab=vddc}
N 720 -500 1040 -500 {lab=vddc}
N 1040 -500 1360 -500 {lab=vddc}
N 1360 -500 1620 -500 {lab=vddc}
N 1620 -500 1780 -500 {lab=vddc}
N 1780 -500 2240 -500 {lab=vddc}
N 2240 -500 2260 -500 {lab=vddc}
N 2260 -500 2460 -500 {lab=vddc}
N 2460 -500 2480 -500 {lab=vddc}
N 2480 -500 2860 -500 {lab=vddc}
N 2860 -500 3040 -500 {lab=vddc}
N 3040 -500 3580 -500 {lab=vddc}
N 3580 -500 3900 -500 {lab=vddc}
N 3900 -500 4220 -500 {lab=vddc}
N 4220 -500 4640 -500 {lab=vddc}
N 4640 -500 4880 -500 {lab=vddc}
N 4880 -500 5120 -500 {lab=vddc}
N -200 500 100 500 {lab=gnd}
N 100 500 180 500 {lab=gnd}
N 180 500 340 500 {lab=gnd}
N 340 500 680 500 {lab=gnd}
N 680 500 720 500 {lab=gnd}
N 720 500 1000 500 {lab=gnd}
N 1000 500 1040 500 {lab=gnd}
N 1040 500 1320 500 {lab=gnd}
N 1320 500 1360 500 {lab=gnd}
N 1360 500 1780 500 {lab=gnd}
N 1780 500 2248 500 {lab=gnd}
N 2248 500 2360 500 {lab=gnd}
N 2360 500 2472 500 {lab=gnd}
N 2472 500 2960 500 {lab=gnd}
N 2960 500 3040 500 {lab=gnd}
N 3040 500 3200 500 {lab=gnd}
N 3200 500 3540 500 {lab=gnd}
N 3540 500 3580 500 {lab=gnd}
N 3580 500 3860 500 {lab=gnd}
N 3860 500 3900 500 {lab=gnd}
N 3900 500 4180 500 {lab=gnd}
N 4180 500 4220 500 {lab=gnd}
N 4220 500 4648 500 {lab=gnd}
N 4648 500 4760 500 {lab=gnd}
N 4760 500 4872 500 {lab=gnd}
N 4872 500 5120 500 {lab=gnd}
N 470 1000 470 1070 {lab=vddc}
N 470 1070 470 1100 {lab=vddc}
N 710 1000 710 1070 {lab=vddc}
N 710 1070 710 1100 {lab=vddc}
N 470 1130 470 1180 {lab=dl}
N 470 1180 470 1340 {lab=dl}
N 470 1340 470 1570 {lab=dl}
N 710 1130 710 1260 {lab=ol}
N 710 1260 710 1570 {lab=ol}
N 410 1100 430 1100 {lab=dl}
N 410 1100 410 1180 {lab=dl}
N 410 1180 470 1180 {lab=dl}
N 470 1180 770 1180 {lab=dl}
N 770 1100 770 1180 {lab=dl}
N 750 1100 770 1100 {lab=dl}
N 320 1340 320 1410 {lab=dl}
N 320 1340 470 1340 {lab=dl}
N 320 1470 320 1570 {lab=hs}
N 320 1630 320 1680 {lab=tl}
N 320 1680 470 1680 {lab=tl}
N 470 1630 470 1680 {lab=tl}
N 470 1680 590 1680 {lab=tl}
N 590 1680 710 1680 {lab=tl}
N 710 1630 710 1680 {lab=tl}
N 590 1680 590 1770 {lab=tl}
N 590 1830 590 2000 {lab=gnd}
N 590 1800 590 1830 {lab=gnd}
N 550 1800 550 1940 {lab=bt}
N 470 1600 478 1600 {lab=gnd}
N 478 1600 478 2000 {lab=gnd}
N 702 1600 710 1600 {lab=gnd}
N 702 1600 702 2000 {lab=gnd}
N 320 1600 328 1600 {lab=gnd}
N 328 1600 328 2000 {lab=gnd}
N 320 1440 328 1440 {lab=gnd}
N 328 1440 328 1600 {lab=gnd}
N 410 1600 430 1600 {lab=vref}
N 410 1600 410 1740 {lab=vref}
N 260 1740 410 1740 {lab=vref}
N 260 1600 260 1740 {lab=vref}
N 260 1600 280 1600 {lab=vref}
N 750 1600 770 1600 {lab=vc}
N 770 1600 770 1740 {lab=vc}
N 260 1440 280 1440 {lab=refgood}
N 1230 1000 1230 1070 {lab=vddc}
N 1230 1070 1230 1100 {lab=vddc}
N 1470 1000 1470 1070 {lab=vddc}
N 1470 1070 1470 1100 {lab=vddc}
N 1230 1130 1230 1180 {lab=dh}
N 1230 1180 1230 1340 {lab=dh}
N 1230 1340 1230 1570 {lab=dh}
N 1470 1130 1470 1280 {lab=oh}
N 1470 1280 1470 1570 {lab=oh}
N 1170 1100 1190 1100 {lab=dh}
N 1170 1100 1170 1180 {lab=dh}
N 1170 1180 1230 1180 {lab=dh}
N 1230 1180 1530 1180 {lab=dh}
N 1530 1100 1530 1180 {lab=dh}
N 1510 1100 1530 1100 {lab=dh}
N 1080 1340 1080 1410 {lab=dh}
N 1080 1340 1230 1340 {lab=dh}
N 1080 1470 1080 1570 {lab=hh}
N 1080 1630 1080 1680 {lab=th}
N 1080 1680 1230 1680 {lab=th}
N 1230 1630 1230 1680 {lab=th}
N 1230 1680 1350 1680 {lab=th}
N 1350 1680 1470 1680 {lab=th}
N 1470 1630 1470 1680 {lab=th}
N 1350 1680 1350 1770 {lab=th}
N 1350 1830 1350 2000 {lab=gnd}
N 1350 1800 1350 1830 {lab=gnd}
N 1310 1800 1310 1940 {lab=bt}
N 1230 1600 1238 1600 {lab=gnd}
N 1238 1600 1238 2000 {lab=gnd}
N 1462 1600 1470 1600 {lab=gnd}
N 1462 1600 1462 2000 {lab=gnd}
N 1080 1600 1088 1600 {lab=gnd}
N 1088 1600 1088 2000 {lab=gnd}
N 1080 1440 1088 1440 {lab=gnd}
N 1088 1440 1088 1600 {lab=gnd}
N 1170 1600 1190 1600 {lab=vc}
N 1170 1600 1170 1740 {lab=vc}
N 1020 1740 1170 1740 {lab=vc}
N 1020 1600 1020 1740 {lab=vc}
N 1020 1600 1040 1600 {lab=vc}
N 1510 1600 1530 1600 {lab=vref}
N 1530 1600 1530 1740 {lab=vref}
N 1020 1440 1040 1440 {lab=refgood}
N 550 1940 1310 1940 {lab=bt}
N 1840 1000 1840 1070 {lab=vddc}
N 1840 1070 1840 1100 {lab=vddc}
N 2160 1000 2160 1070 {lab=vddc}
N 2160 1070 2160 1100 {lab=vddc}
N 1840 1130 1840 1200 {lab=ng}
N 1840 1200 1840 1500 {lab=ng}
N 1840 1500 1840 1570 {lab=ng}
N 2160 1130 2160 1200 {lab=ng}
N 1840 1200 2160 1200 {lab=ng}
N 1840 1630 1840 1770 {lab=gs}
N 1840 1600 1848 1600 {lab=gnd}
N 1848 1600 1848 2000 {lab=gnd}
N 1840 1830 1840 2000 {lab=gnd}
N 1840 1800 1840 1830 {lab=gnd}
N 710 1260 1780 1260 {lab=ol}
N 1780 1100 1800 1100 {lab=ol}
N 1780 1100 1780 1260 {lab=ol}
N 1780 1260 1780 1600 {lab=ol}
N 1780 1600 1800 1600 {lab=ol}
N 1470 1280 1740 1280 {lab=oh}
N 1740 1280 1740 1800 {lab=oh}
N 1740 1800 1800 1800 {lab=oh}
N 2100 1100 2120 1100 {lab=oh}
N 2100 1100 2100 1160 {lab=oh}
N 1740 1160 2100 1160 {lab=oh}
N 1740 1160 1740 1280 {lab=oh}
N 2340 1000 2340 1070 {lab=vddc}
N 2340 1070 2340 1100 {lab=vddc}
N 2340 1830 2340 2000 {lab=gnd}
N 2340 1800 2340 1830 {lab=gnd}
N 2340 1130 2340 1700 {lab=ok}
N 2340 1700 2340 1770 {lab=ok}
N 2280 1100 2300 1100 {lab=ng}
N 2280 1100 2280 1500 {lab=ng}
N 2280 1500 2280 1800 {lab=ng}
N 2280 1800 2300 1800 {lab=ng}
N 1840 1500 2280 1500 {lab=ng}
N 2560 1830 2560 2000 {lab=gnd}
N 2560 1800 2560 1830 {lab=gnd}
N 2780 1830 2780 2000 {lab=gnd}
N 2780 1800 2780 1830 {lab=gnd}
N 2340 1700 2560 1700 {lab=ok}
N 2560 1700 2780 1700 {lab=ok}
N 2780 1700 2780 1770 {lab=ok}
N 2560 1700 2560 1770 {lab=ok}
N 2500 1800 2520 1800 {lab=kick}
N 2720 1800 2740 1800 {lab=kc}
N 3040 1000 3040 1070 {lab=vddc}
N 3040 1070 3040 1100 {lab=vddc}
N 3040 1830 3040 2000 {lab=gnd}
N 3040 1800 3040 1830 {lab=gnd}
N 3040 1130 3040 1500 {lab=dly}
N 3040 1500 3040 1770 {lab=dly}
N 2980 1100 3000 1100 {lab=ok}
N 2980 1100 2980 1700 {lab=ok}
N 2980 1700 2980 1800 {lab=ok}
N 2980 1800 3000 1800 {lab=ok}
N 2780 1700 2980 1700 {lab=ok}
N 3320 1000 3320 1290 {lab=vddc}
N 3320 1350 3320 1500 {lab=dly}
N 3040 1500 3320 1500 {lab=dly}
N 3640 1000 3640 1070 {lab=vddc}
N 3640 1070 3640 1100 {lab=vddc}
N 3640 1830 3640 2000 {lab=gnd}
N 3640 1800 3640 1830 {lab=gnd}
N 3640 1130 3640 1500 {lab=refgood}
N 3640 1500 3640 1770 {lab=refgood}
N 3580 1100 3600 1100 {lab=dly}
N 3580 1100 3580 1500 {lab=dly}
N 3580 1500 3580 1800 {lab=dly}
N 3580 1800 3600 1800 {lab=dly}
N 3320 1500 3580 1500 {lab=dly}
N 3640 1500 4020 1500 {lab=refgood}
N 3920 1400 4020 1400 {lab=vref}
N 0 1000 470 1000 {lab=vddc}
N 470 1000 710 1000 {lab=vddc}
N 710 1000 1230 1000 {lab=vddc}
N 1230 1000 1470 1000 {lab=vddc}
N 1470 1000 1840 1000 {lab=vddc}
N 1840 1000 2160 1000 {lab=vddc}
N 2160 1000 2340 1000 {lab=vddc}
N 2340 1000 3040 1000 {lab=vddc}
N 3040 1000 3320 1000 {lab=vddc}
N 3320 1000 3640 1000 {lab=vddc}
N 0 2000 328 2000 {lab=gnd}
N 328 2000 478 2000 {lab=gnd}
N 478 2000 590 2000 {lab=gnd}
N 590 2000 702 2000 {lab=gnd}
N 702 2000 1088 2000 {lab=gnd}
N 1088 2000 1238 2000 {lab=gnd}
N 1238 2000 1350 2000 {lab=gnd}
N 1350 2000 1462 2000 {lab=gnd}
N 1462 2000 1840 2000 {lab=gnd}
N 1840 2000 1848 2000 {lab=gnd}
N 1848 2000 2340 2000 {lab=gnd}
N 2340 2000 2560 2000 {lab=gnd}
N 2560 2000 2780 2000 {lab=gnd}
N 2780 2000 3040 2000 {lab=gnd}
N 3040 2000 3640 2000 {lab=gnd}
