v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -600 0 1 {name=p0 lab=vout}
C {iopin.sym} -500 -540 0 1 {name=p1 lab=ac_p}
C {iopin.sym} -500 -480 0 1 {name=p2 lab=ac_n}
C {ipin.sym} -500 -420 0 1 {name=p3 lab=vref}
C {ipin.sym} -500 -360 0 1 {name=p4 lab=refgood}
C {ipin.sym} -500 -300 0 1 {name=p5 lab=reg_en}
C {iopin.sym} -500 -240 0 1 {name=p6 lab=vddc}
C {iopin.sym} -500 -180 0 1 {name=p7 lab=gnd}
C {opin.sym} 5250 -120 0 0 {name=p8 lab=vlim}
C {iopin.sym} -500 -60 0 1 {name=p9 lab=clamp}
T {ac_p, ac_n and clamp are for the shunt clamp and stay open here} -520 40 0 0 0.2 0.2 {}
T {bias from vref} -260 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -550 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vref on its gate, long: bias set by RB} -100 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -180 -440 0 0 {name=RB w=0.5u l=500u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {about 0.3 uA from vref} -155 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -290 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias mirror, long} -100 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -140 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy to the NMOS side} -100 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -30 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias, long} -100 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 120 0 0 {name=CNB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias held through} -100 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 270 0 0 {name=CNN l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the overvoltage kick} -100 275 0 0 0.2 0.2 {}
T {divider} 70 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 150 -550 0 0 {name=RD1 w=1u l=1606.59u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {divider top, 1 um wide} 175 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -440 0 0 {name=RD2 w=1u l=166.34u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {floor tap} 175 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -330 0 0 {name=RD3 w=1u l=17.88u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {set point tap} 175 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -220 0 0 {name=RD4 w=1u l=1173.61u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {overvoltage tap, 0.396 of VOUT} 175 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -70 0 0 {name=CA model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {speed-up: the overvoltage tap} 175 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 40 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {follows VOUT steps} 175 45 0 0 0.2 0.2 {}
T {filter} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 480 -550 0 0 {name=RF w=1u l=705.88u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {filter, 1.6 MHz} 505 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -440 0 0 {name=CF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {with RF} 505 -435 0 0 0.2 0.2 {}
T {transconductor, PMOS pair: the lower of vs and the vlim tap takes part} 730 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 -550 0 0 {name=MTP l=4u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {tail, 0.6 uA} 890 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 -440 0 0 {name=MPA l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, 80 um2 each,} 890 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 -290 0 0 {name=MPB l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak inversion} 890 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 790 -140 0 0 {name=MPC l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vlim tap: the floor} 890 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 790 10 0 0 {name=MNA l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long: its offset} 890 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 790 160 0 0 {name=MNB l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {counts little} 890 165 0 0 0.2 0.2 {}
T {vlim tap: the floor sits where it reaches vref} 1060 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1140 -550 0 0 {name=RL1 w=0.5u l=676.47u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {floor at 1.15 V} 1165 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 -440 0 0 {name=RL2 w=0.5u l=1471.32u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {below vddc, 0.3 uA} 1165 -435 0 0 0.2 0.2 {}
T {integrator} 1390 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1470 -550 0 0 {name=RZ w=0.5u l=507.35u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {the zero, near 50 kHz} 1495 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1470 -440 0 0 {name=CI model=cap_cmim w=37u l=37u m=1 spiceprefix=X}
T {integrator, 2 pF} 1495 -435 0 0 0.2 0.2 {}
T {rest edge: int held where the follower just starts to conduct} 1720 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -550 0 0 {name=MK l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds int where vlim} 1880 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -440 0 0 {name=MKE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {just leaves vddc} 1880 -435 0 0 0.2 0.2 {}
T {floor of the overvoltage forcing} 2050 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2110 -550 0 0 {name=MFL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor target} 2210 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2110 -440 0 0 {name=MFLS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in an overvoltage} 2210 -435 0 0 0.2 0.2 {}
T {follower} 2380 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -550 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, long: int} 2540 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -440 0 0 {name=MS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {follower current} 2540 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -290 0 0 {name=MSF l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: x down to 1 V} 2540 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 -140 0 0 {name=MSP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shift current} 2540 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 10 0 0 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: 7 mV at rest} 2540 15 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2460 120 0 0 {name=RC w=4u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {damps the follower} 2485 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 230 0 0 {name=CD model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
T {20 pF: 15 mV a precharge} 2485 235 0 0 0.2 0.2 {}
T {overvoltage comparator} 2710 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2770 -550 0 0 {name=MOT l=4u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {comparator tail, 1.2 uA} 2870 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2770 -400 0 0 {name=MOA l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair: 3 mV offset} 2870 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2770 -250 0 0 {name=MOB l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {is 0.25%} 2870 -245 0 0 0.2 0.2 {}
T {hysteresis: the ov side stronger once tripped} 3040 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -550 0 0 {name=MOBH l=2u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis,} 3200 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -440 0 0 {name=MOBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 15 mV at VOUT} 3200 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -290 0 0 {name=MOPA l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small: fast} 3200 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -140 0 0 {name=MOPB l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small: fast} 3200 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 10 0 0 {name=MOC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage} 3200 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 120 0 0 {name=MOCS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {its load} 3200 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 270 0 0 {name=MOIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 3200 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 380 0 0 {name=MOIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 3200 385 0 0 0.2 0.2 {}
T {ovf = overvoltage and enabled} 3370 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 -550 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 3530 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 -400 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 3530 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 -250 0 0 {name=MOP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor} 3530 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 -140 0 0 {name=MOP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor} 3530 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 10 0 0 {name=MOFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 3530 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 120 0 0 {name=MOFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 3530 125 0 0 0.2 0.2 {}
T {overvoltage: follower target to the floor, fast pull-down, integrator unwound} 3700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -550 0 0 {name=M1O l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower target} 3860 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -440 0 0 {name=M1OS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {to the floor} 3860 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -290 0 0 {name=MF l=0.5u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast pull-down} 3860 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -180 0 0 {name=MFS l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {for 60 ns} 3860 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -30 0 0 {name=MG2O l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 off while it acts} 3860 -25 0 0 0.2 0.2 {}
T {kick: the first 60 ns of an overvoltage} 4030 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4110 -550 0 0 {name=RDL w=0.5u l=338.24u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {kick length} 4135 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 -400 0 0 {name=CDL l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with RDL, 60 ns} 4190 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 -250 0 0 {name=MDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4190 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 -140 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4190 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 10 0 0 {name=MKP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4190 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 160 0 0 {name=MKP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4190 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 270 0 0 {name=MKN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4190 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 380 0 0 {name=MKN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4190 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 530 0 0 {name=MKIP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4190 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 640 0 0 {name=MKIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4190 645 0 0 0.2 0.2 {}
T {enable} 4360 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -550 0 0 {name=MG1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4520 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -400 0 0 {name=MG2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4520 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -290 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4520 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -180 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4520 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -30 0 0 {name=MG5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4520 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 80 0 0 {name=MG6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4520 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 230 0 0 {name=MRI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {int to vddc when off} 4520 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 380 0 0 {name=MRX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M2 on when off} 4520 385 0 0 0.2 0.2 {}
N -500 -600 -440 -600 {lab=vout}
N -500 -540 -440 -540 {lab=ac_p}
N -500 -480 -440 -480 {lab=ac_n}
N -500 -420 -440 -420 {lab=vref}
N -500 -360 -440 -360 {lab=refgood}
N -500 -300 -440 -300 {lab=reg_en}
N -500 -240 -440 -240 {lab=vddc}
N -500 -180 -440 -180 {lab=gnd}
N 5190 -120 5250 -120 {lab=vlim}
N -500 -60 -440 -60 {lab=clamp}
N -180 -580 -180 -595 {lab=nb}
N -180 -520 -180 -505 {lab=sb}
N -220 -550 -245 -550 {lab=vref}
N -180 -550 -155 -550 {lab=gnd}
N -180 -505 -180 -470 {lab=sb}
N -180 -410 -180 -395 {lab=gnd}
N -180 -320 -180 -335 {lab=vddc}
N -180 -260 -180 -245 {lab=nb}
N -220 -290 -245 -290 {lab=nb}
N -180 -290 -155 -290 {lab=vddc}
N -180 -170 -180 -185 {lab=vddc}
N -180 -110 -180 -95 {lab=nn}
N -220 -140 -245 -140 {lab=nb}
N -180 -140 -155 -140 {lab=vddc}
N -180 -95 -180 -60 {lab=nn}
N -180 0 -180 15 {lab=gnd}
N -220 -30 -245 -30 {lab=nn}
N -180 -30 -155 -30 {lab=gnd}
N -180 90 -180 75 {lab=vddc}
N -180 150 -180 165 {lab=vddc}
N -220 120 -245 120 {lab=nb}
N -180 120 -155 120 {lab=vddc}
N -180 240 -180 225 {lab=gnd}
N -180 300 -180 315 {lab=gnd}
N -220 270 -245 270 {lab=nn}
N -180 270 -155 270 {lab=gnd}
N 150 -580 150 -595 {lab=vout}
N 150 -520 150 -505 {lab=ft}
N 150 -505 150 -470 {lab=ft}
N 150 -410 150 -395 {lab=sp}
N 150 -395 150 -360 {lab=sp}
N 150 -300 150 -285 {lab=ov}
N 150 -285 150 -250 {lab=ov}
N 150 -190 150 -175 {lab=gnd}
N 150 -100 150 -115 {lab=vout}
N 150 -40 150 -25 {lab=ov}
N 150 -25 150 10 {lab=ov}
N 150 70 150 85 {lab=gnd}
N 480 -580 480 -595 {lab=sp}
N 480 -520 480 -505 {lab=vs}
N 480 -505 480 -470 {lab=vs}
N 480 -410 480 -395 {lab=gnd}
N 810 -580 810 -595 {lab=vddc}
N 810 -520 810 -505 {lab=ptail}
N 770 -550 745 -550 {lab=nb}
N 810 -550 835 -550 {lab=vddc}
N 810 -505 810 -470 {lab=ptail}
N 810 -410 810 -395 {lab=da}
N 770 -440 745 -440 {lab=vref}
N 810 -440 835 -440 {lab=ptail}
N 810 -320 810 -335 {lab=ptail}
N 810 -260 810 -245 {lab=int}
N 770 -290 745 -290 {lab=vs}
N 810 -290 835 -290 {lab=ptail}
N 810 -170 810 -185 {lab=ptail}
N 810 -110 810 -95 {lab=int}
N 770 -140 745 -140 {lab=vlt}
N 810 -140 835 -140 {lab=ptail}
N 810 -20 810 -35 {lab=da}
N 810 40 810 55 {lab=gnd}
N 770 10 745 10 {lab=da}
N 810 10 835 10 {lab=gnd}
N 810 130 810 115 {lab=int}
N 810 190 810 205 {lab=gnd}
N 770 160 745 160 {lab=da}
N 810 160 835 160 {lab=gnd}
N 1140 -580 1140 -595 {lab=vlim}
N 1140 -520 1140 -505 {lab=vlt}
N 1140 -505 1140 -470 {lab=vlt}
N 1140 -410 1140 -395 {lab=gnd}
N 1470 -580 1470 -595 {lab=int}
N 1470 -520 1470 -505 {lab=zi}
N 1470 -505 1470 -470 {lab=zi}
N 1470 -410 1470 -395 {lab=vddc}
N 1800 -580 1800 -595 {lab=int}
N 1800 -520 1800 -505 {lab=kd}
N 1760 -550 1735 -550 {lab=x}
N 1800 -550 1825 -550 {lab=int}
N 1800 -505 1800 -470 {lab=kd}
N 1800 -410 1800 -395 {lab=gnd}
N 1760 -440 1735 -440 {lab=en}
N 1800 -440 1825 -440 {lab=gnd}
N 2130 -580 2130 -595 {lab=vddc}
N 2130 -520 2130 -505 {lab=flg}
N 2090 -550 2065 -550 {lab=ft}
N 2130 -550 2155 -550 {lab=gnd}
N 2130 -505 2130 -470 {lab=flg}
N 2130 -410 2130 -395 {lab=gnd}
N 2090 -440 2065 -440 {lab=nn}
N 2130 -440 2155 -440 {lab=gnd}
N 2460 -580 2460 -595 {lab=vlim}
N 2460 -520 2460 -505 {lab=x}
N 2420 -550 2395 -550 {lab=int}
N 2460 -550 2485 -550 {lab=vlim}
N 2460 -505 2460 -470 {lab=x}
N 2460 -410 2460 -395 {lab=gnd}
N 2420 -440 2395 -440 {lab=nn}
N 2460 -440 2485 -440 {lab=gnd}
N 2460 -320 2460 -335 {lab=g2}
N 2460 -260 2460 -245 {lab=gnd}
N 2420 -290 2395 -290 {lab=x}
N 2460 -290 2485 -290 {lab=g2}
N 2460 -170 2460 -185 {lab=vddc}
N 2460 -110 2460 -95 {lab=g2}
N 2420 -140 2395 -140 {lab=nb}
N 2460 -140 2485 -140 {lab=vddc}
N 2460 -20 2460 -35 {lab=vddc}
N 2460 40 2460 55 {lab=vlim}
N 2420 10 2395 10 {lab=g2}
N 2460 10 2485 10 {lab=vddc}
N 2460 55 2460 90 {lab=vlim}
N 2460 150 2460 165 {lab=cd}
N 2460 165 2460 200 {lab=cd}
N 2460 260 2460 275 {lab=vddc}
N 2790 -580 2790 -595 {lab=otail}
N 2790 -520 2790 -505 {lab=gnd}
N 2750 -550 2725 -550 {lab=nn}
N 2790 -550 2815 -550 {lab=gnd}
N 2790 -430 2790 -445 {lab=oa}
N 2790 -370 2790 -355 {lab=otail}
N 2750 -400 2725 -400 {lab=vref}
N 2790 -400 2815 -400 {lab=gnd}
N 2790 -280 2790 -295 {lab=ob}
N 2790 -220 2790 -205 {lab=otail}
N 2750 -250 2725 -250 {lab=ov}
N 2790 -250 2815 -250 {lab=gnd}
N 3120 -580 3120 -595 {lab=ob}
N 3120 -520 3120 -505 {lab=oh}
N 3080 -550 3055 -550 {lab=ov}
N 3120 -550 3145 -550 {lab=gnd}
N 3120 -505 3120 -470 {lab=oh}
N 3120 -410 3120 -395 {lab=otail}
N 3080 -440 3055 -440 {lab=ovf}
N 3120 -440 3145 -440 {lab=gnd}
N 3120 -320 3120 -335 {lab=vddc}
N 3120 -260 3120 -245 {lab=oa}
N 3080 -290 3055 -290 {lab=oa}
N 3120 -290 3145 -290 {lab=vddc}
N 3120 -170 3120 -185 {lab=vddc}
N 3120 -110 3120 -95 {lab=ob}
N 3080 -140 3055 -140 {lab=oa}
N 3120 -140 3145 -140 {lab=vddc}
N 3120 -20 3120 -35 {lab=vddc}
N 3120 40 3120 55 {lab=oc}
N 3080 10 3055 10 {lab=ob}
N 3120 10 3145 10 {lab=vddc}
N 3120 55 3120 90 {lab=oc}
N 3120 150 3120 165 {lab=gnd}
N 3080 120 3055 120 {lab=nn}
N 3120 120 3145 120 {lab=gnd}
N 3120 240 3120 225 {lab=vddc}
N 3120 300 3120 315 {lab=ovb}
N 3080 270 3055 270 {lab=oc}
N 3120 270 3145 270 {lab=vddc}
N 3120 315 3120 350 {lab=ovb}
N 3120 410 3120 425 {lab=gnd}
N 3080 380 3055 380 {lab=oc}
N 3120 380 3145 380 {lab=gnd}
N 3450 -580 3450 -595 {lab=ovf}
N 3450 -520 3450 -505 {lab=gnd}
N 3410 -550 3385 -550 {lab=ovb}
N 3450 -550 3475 -550 {lab=gnd}
N 3450 -430 3450 -445 {lab=ovf}
N 3450 -370 3450 -355 {lab=gnd}
N 3410 -400 3385 -400 {lab=enb}
N 3450 -400 3475 -400 {lab=gnd}
N 3450 -280 3450 -295 {lab=vddc}
N 3450 -220 3450 -205 {lab=on1}
N 3410 -250 3385 -250 {lab=ovb}
N 3450 -250 3475 -250 {lab=vddc}
N 3450 -205 3450 -170 {lab=on1}
N 3450 -110 3450 -95 {lab=ovf}
N 3410 -140 3385 -140 {lab=enb}
N 3450 -140 3475 -140 {lab=vddc}
N 3450 -20 3450 -35 {lab=vddc}
N 3450 40 3450 55 {lab=ovfb}
N 3410 10 3385 10 {lab=ovf}
N 3450 10 3475 10 {lab=vddc}
N 3450 55 3450 90 {lab=ovfb}
N 3450 150 3450 165 {lab=gnd}
N 3410 120 3385 120 {lab=ovf}
N 3450 120 3475 120 {lab=gnd}
N 3780 -580 3780 -595 {lab=vlim}
N 3780 -520 3780 -505 {lab=x1}
N 3740 -550 3715 -550 {lab=flg}
N 3780 -550 3805 -550 {lab=vlim}
N 3780 -505 3780 -470 {lab=x1}
N 3780 -410 3780 -395 {lab=x}
N 3740 -440 3715 -440 {lab=ovf}
N 3780 -440 3805 -440 {lab=gnd}
N 3780 -320 3780 -335 {lab=vlim}
N 3780 -260 3780 -245 {lab=pf}
N 3740 -290 3715 -290 {lab=flg}
N 3780 -290 3805 -290 {lab=vlim}
N 3780 -245 3780 -210 {lab=pf}
N 3780 -150 3780 -135 {lab=gnd}
N 3740 -180 3715 -180 {lab=kick}
N 3780 -180 3805 -180 {lab=gnd}
N 3780 -60 3780 -75 {lab=vddc}
N 3780 0 3780 15 {lab=g2}
N 3740 -30 3715 -30 {lab=kickb}
N 3780 -30 3805 -30 {lab=vddc}
N 4110 -580 4110 -595 {lab=ovf}
N 4110 -520 4110 -505 {lab=ovd}
N 4110 -430 4110 -445 {lab=gnd}
N 4110 -370 4110 -355 {lab=gnd}
N 4070 -400 4045 -400 {lab=ovd}
N 4110 -400 4135 -400 {lab=gnd}
N 4110 -280 4110 -295 {lab=vddc}
N 4110 -220 4110 -205 {lab=ovdb}
N 4070 -250 4045 -250 {lab=ovd}
N 4110 -250 4135 -250 {lab=vddc}
N 4110 -205 4110 -170 {lab=ovdb}
N 4110 -110 4110 -95 {lab=gnd}
N 4070 -140 4045 -140 {lab=ovd}
N 4110 -140 4135 -140 {lab=gnd}
N 4110 -20 4110 -35 {lab=vddc}
N 4110 40 4110 55 {lab=kickb}
N 4070 10 4045 10 {lab=ovf}
N 4110 10 4135 10 {lab=vddc}
N 4110 130 4110 115 {lab=vddc}
N 4110 190 4110 205 {lab=kickb}
N 4070 160 4045 160 {lab=ovdb}
N 4110 160 4135 160 {lab=vddc}
N 4110 205 4110 240 {lab=kickb}
N 4110 300 4110 315 {lab=k1}
N 4070 270 4045 270 {lab=ovf}
N 4110 270 4135 270 {lab=gnd}
N 4110 315 4110 350 {lab=k1}
N 4110 410 4110 425 {lab=gnd}
N 4070 380 4045 380 {lab=ovdb}
N 4110 380 4135 380 {lab=gnd}
N 4110 500 4110 485 {lab=vddc}
N 4110 560 4110 575 {lab=kick}
N 4070 530 4045 530 {lab=kickb}
N 4110 530 4135 530 {lab=vddc}
N 4110 575 4110 610 {lab=kick}
N 4110 670 4110 685 {lab=gnd}
N 4070 640 4045 640 {lab=kickb}
N 4110 640 4135 640 {lab=gnd}
N 4440 -580 4440 -595 {lab=vddc}
N 4440 -520 4440 -505 {lab=enb}
N 4400 -550 4375 -550 {lab=refgood}
N 4440 -550 4465 -550 {lab=vddc}
N 4440 -430 4440 -445 {lab=vddc}
N 4440 -370 4440 -355 {lab=enb}
N 4400 -400 4375 -400 {lab=reg_en}
N 4440 -400 4465 -400 {lab=vddc}
N 4440 -355 4440 -320 {lab=enb}
N 4440 -260 4440 -245 {lab=g3}
N 4400 -290 4375 -290 {lab=refgood}
N 4440 -290 4465 -290 {lab=gnd}
N 4440 -245 4440 -210 {lab=g3}
N 4440 -150 4440 -135 {lab=gnd}
N 4400 -180 4375 -180 {lab=reg_en}
N 4440 -180 4465 -180 {lab=gnd}
N 4440 -60 4440 -75 {lab=vddc}
N 4440 0 4440 15 {lab=en}
N 4400 -30 4375 -30 {lab=enb}
N 4440 -30 4465 -30 {lab=vddc}
N 4440 15 4440 50 {lab=en}
N 4440 110 4440 125 {lab=gnd}
N 4400 80 4375 80 {lab=enb}
N 4440 80 4465 80 {lab=gnd}
N 4440 200 4440 185 {lab=vddc}
N 4440 260 4440 275 {lab=int}
N 4400 230 4375 230 {lab=en}
N 4440 230 4465 230 {lab=vddc}
N 4440 350 4440 335 {lab=x}
N 4440 410 4440 425 {lab=gnd}
N 4400 380 4375 380 {lab=enb}
N 4440 380 4465 380 {lab=gnd}
C {lab_pin.sym} -440 -600 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -440 -540 0 1 {name=l2 lab=ac_p}
C {lab_pin.sym} -440 -480 0 1 {name=l3 lab=ac_n}
C {lab_pin.sym} -440 -420 0 1 {name=l4 lab=vref}
C {lab_pin.sym} -440 -360 0 1 {name=l5 lab=refgood}
C {lab_pin.sym} -440 -300 0 1 {name=l6 lab=reg_en}
C {lab_pin.sym} -440 -240 0 1 {name=l7 lab=vddc}
C {lab_pin.sym} -440 -180 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 5190 -120 0 0 {name=l9 lab=vlim}
C {lab_pin.sym} -440 -60 0 1 {name=l10 lab=clamp}
C {lab_pin.sym} -180 -595 0 1 {name=l11 lab=nb}
C {lab_pin.sym} -245 -550 0 0 {name=l12 lab=vref}
C {lab_pin.sym} -155 -550 0 1 {name=l13 lab=gnd}
C {lab_pin.sym} -180 -470 0 1 {name=l14 lab=sb}
C {lab_pin.sym} -180 -335 0 1 {name=l15 lab=vddc}
C {lab_pin.sym} -245 -290 0 0 {name=l16 lab=nb}
C {lab_pin.sym} -155 -290 0 1 {name=l17 lab=vddc}
C {lab_pin.sym} -180 -185 0 1 {name=l18 lab=vddc}
C {lab_pin.sym} -245 -140 0 0 {name=l19 lab=nb}
C {lab_pin.sym} -155 -140 0 1 {name=l20 lab=vddc}
C {lab_pin.sym} -180 -60 0 1 {name=l21 lab=nn}
C {lab_pin.sym} -245 -30 0 0 {name=l22 lab=nn}
C {lab_pin.sym} -155 -30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} -180 75 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} -245 120 0 0 {name=l25 lab=nb}
C {lab_pin.sym} -155 120 0 1 {name=l26 lab=vddc}
C {lab_pin.sym} -180 225 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} -245 270 0 0 {name=l28 lab=nn}
C {lab_pin.sym} -155 270 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} -180 -395 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} -180 -245 0 1 {name=l31 lab=nb}
C {lab_pin.sym} -180 15 0 1 {name=l32 lab=gnd}
C {lab_pin.sym} -180 165 0 1 {name=l33 lab=vddc}
C {lab_pin.sym} -180 315 0 1 {name=l34 lab=gnd}
C {lab_pin.sym} 150 -595 0 1 {name=l35 lab=vout}
C {lab_pin.sym} 150 -470 0 1 {name=l36 lab=ft}
C {lab_pin.sym} 150 -360 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 150 -250 0 1 {name=l38 lab=ov}
C {lab_pin.sym} 150 -115 0 1 {name=l39 lab=vout}
C {lab_pin.sym} 150 10 0 1 {name=l40 lab=ov}
C {lab_pin.sym} 150 -175 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 150 85 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 480 -595 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 480 -470 0 1 {name=l44 lab=vs}
C {lab_pin.sym} 480 -395 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 810 -595 0 1 {name=l46 lab=vddc}
C {lab_pin.sym} 745 -550 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 835 -550 0 1 {name=l48 lab=vddc}
C {lab_pin.sym} 810 -470 0 1 {name=l49 lab=ptail}
C {lab_pin.sym} 745 -440 0 0 {name=l50 lab=vref}
C {lab_pin.sym} 835 -440 0 1 {name=l51 lab=ptail}
C {lab_pin.sym} 810 -335 0 1 {name=l52 lab=ptail}
C {lab_pin.sym} 745 -290 0 0 {name=l53 lab=vs}
C {lab_pin.sym} 835 -290 0 1 {name=l54 lab=ptail}
C {lab_pin.sym} 810 -185 0 1 {name=l55 lab=ptail}
C {lab_pin.sym} 745 -140 0 0 {name=l56 lab=vlt}
C {lab_pin.sym} 835 -140 0 1 {name=l57 lab=ptail}
C {lab_pin.sym} 810 -35 0 1 {name=l58 lab=da}
C {lab_pin.sym} 745 10 0 0 {name=l59 lab=da}
C {lab_pin.sym} 835 10 0 1 {name=l60 lab=gnd}
C {lab_pin.sym} 810 115 0 1 {name=l61 lab=int}
C {lab_pin.sym} 745 160 0 0 {name=l62 lab=da}
C {lab_pin.sym} 835 160 0 1 {name=l63 lab=gnd}
C {lab_pin.sym} 810 -395 0 1 {name=l64 lab=da}
C {lab_pin.sym} 810 -245 0 1 {name=l65 lab=int}
C {lab_pin.sym} 810 -95 0 1 {name=l66 lab=int}
C {lab_pin.sym} 810 55 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 810 205 0 1 {name=l68 lab=gnd}
C {lab_pin.sym} 1140 -595 0 1 {name=l69 lab=vlim}
C {lab_pin.sym} 1140 -470 0 1 {name=l70 lab=vlt}
C {lab_pin.sym} 1140 -395 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 1470 -595 0 1 {name=l72 lab=int}
C {lab_pin.sym} 1470 -470 0 1 {name=l73 lab=zi}
C {lab_pin.sym} 1470 -395 0 1 {name=l74 lab=vddc}
C {lab_pin.sym} 1800 -595 0 1 {name=l75 lab=int}
C {lab_pin.sym} 1735 -550 0 0 {name=l76 lab=x}
C {lab_pin.sym} 1825 -550 0 1 {name=l77 lab=int}
C {lab_pin.sym} 1800 -470 0 1 {name=l78 lab=kd}
C {lab_pin.sym} 1735 -440 0 0 {name=l79 lab=en}
C {lab_pin.sym} 1825 -440 0 1 {name=l80 lab=gnd}
C {lab_pin.sym} 1800 -395 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 2130 -595 0 1 {name=l82 lab=vddc}
C {lab_pin.sym} 2065 -550 0 0 {name=l83 lab=ft}
C {lab_pin.sym} 2155 -550 0 1 {name=l84 lab=gnd}
C {lab_pin.sym} 2130 -470 0 1 {name=l85 lab=flg}
C {lab_pin.sym} 2065 -440 0 0 {name=l86 lab=nn}
C {lab_pin.sym} 2155 -440 0 1 {name=l87 lab=gnd}
C {lab_pin.sym} 2130 -395 0 1 {name=l88 lab=gnd}
C {lab_pin.sym} 2460 -595 0 1 {name=l89 lab=vlim}
C {lab_pin.sym} 2395 -550 0 0 {name=l90 lab=int}
C {lab_pin.sym} 2485 -550 0 1 {name=l91 lab=vlim}
C {lab_pin.sym} 2460 -470 0 1 {name=l92 lab=x}
C {lab_pin.sym} 2395 -440 0 0 {name=l93 lab=nn}
C {lab_pin.sym} 2485 -440 0 1 {name=l94 lab=gnd}
C {lab_pin.sym} 2460 -335 0 1 {name=l95 lab=g2}
C {lab_pin.sym} 2395 -290 0 0 {name=l96 lab=x}
C {lab_pin.sym} 2485 -290 0 1 {name=l97 lab=g2}
C {lab_pin.sym} 2460 -185 0 1 {name=l98 lab=vddc}
C {lab_pin.sym} 2395 -140 0 0 {name=l99 lab=nb}
C {lab_pin.sym} 2485 -140 0 1 {name=l100 lab=vddc}
C {lab_pin.sym} 2460 -35 0 1 {name=l101 lab=vddc}
C {lab_pin.sym} 2395 10 0 0 {name=l102 lab=g2}
C {lab_pin.sym} 2485 10 0 1 {name=l103 lab=vddc}
C {lab_pin.sym} 2460 90 0 1 {name=l104 lab=vlim}
C {lab_pin.sym} 2460 200 0 1 {name=l105 lab=cd}
C {lab_pin.sym} 2460 -395 0 1 {name=l106 lab=gnd}
C {lab_pin.sym} 2460 -245 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 2460 -95 0 1 {name=l108 lab=g2}
C {lab_pin.sym} 2460 275 0 1 {name=l109 lab=vddc}
C {lab_pin.sym} 2790 -595 0 1 {name=l110 lab=otail}
C {lab_pin.sym} 2725 -550 0 0 {name=l111 lab=nn}
C {lab_pin.sym} 2815 -550 0 1 {name=l112 lab=gnd}
C {lab_pin.sym} 2790 -445 0 1 {name=l113 lab=oa}
C {lab_pin.sym} 2725 -400 0 0 {name=l114 lab=vref}
C {lab_pin.sym} 2815 -400 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 2790 -295 0 1 {name=l116 lab=ob}
C {lab_pin.sym} 2725 -250 0 0 {name=l117 lab=ov}
C {lab_pin.sym} 2815 -250 0 1 {name=l118 lab=gnd}
C {lab_pin.sym} 2790 -505 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 2790 -355 0 1 {name=l120 lab=otail}
C {lab_pin.sym} 2790 -205 0 1 {name=l121 lab=otail}
C {lab_pin.sym} 3120 -595 0 1 {name=l122 lab=ob}
C {lab_pin.sym} 3055 -550 0 0 {name=l123 lab=ov}
C {lab_pin.sym} 3145 -550 0 1 {name=l124 lab=gnd}
C {lab_pin.sym} 3120 -470 0 1 {name=l125 lab=oh}
C {lab_pin.sym} 3055 -440 0 0 {name=l126 lab=ovf}
C {lab_pin.sym} 3145 -440 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 3120 -335 0 1 {name=l128 lab=vddc}
C {lab_pin.sym} 3055 -290 0 0 {name=l129 lab=oa}
C {lab_pin.sym} 3145 -290 0 1 {name=l130 lab=vddc}
C {lab_pin.sym} 3120 -185 0 1 {name=l131 lab=vddc}
C {lab_pin.sym} 3055 -140 0 0 {name=l132 lab=oa}
C {lab_pin.sym} 3145 -140 0 1 {name=l133 lab=vddc}
C {lab_pin.sym} 3120 -35 0 1 {name=l134 lab=vddc}
C {lab_pin.sym} 3055 10 0 0 {name=l135 lab=ob}
C {lab_pin.sym} 3145 10 0 1 {name=l136 lab=vddc}
C {lab_pin.sym} 3120 90 0 1 {name=l137 lab=oc}
C {lab_pin.sym} 3055 120 0 0 {name=l138 lab=nn}
C {lab_pin.sym} 3145 120 0 1 {name=l139 lab=gnd}
C {lab_pin.sym} 3120 225 0 1 {name=l140 lab=vddc}
C {lab_pin.sym} 3055 270 0 0 {name=l141 lab=oc}
C {lab_pin.sym} 3145 270 0 1 {name=l142 lab=vddc}
C {lab_pin.sym} 3120 350 0 1 {name=l143 lab=ovb}
C {lab_pin.sym} 3055 380 0 0 {name=l144 lab=oc}
C {lab_pin.sym} 3145 380 0 1 {name=l145 lab=gnd}
C {lab_pin.sym} 3120 -395 0 1 {name=l146 lab=otail}
C {lab_pin.sym} 3120 -245 0 1 {name=l147 lab=oa}
C {lab_pin.sym} 3120 -95 0 1 {name=l148 lab=ob}
C {lab_pin.sym} 3120 165 0 1 {name=l149 lab=gnd}
C {lab_pin.sym} 3120 425 0 1 {name=l150 lab=gnd}
C {lab_pin.sym} 3450 -595 0 1 {name=l151 lab=ovf}
C {lab_pin.sym} 3385 -550 0 0 {name=l152 lab=ovb}
C {lab_pin.sym} 3475 -550 0 1 {name=l153 lab=gnd}
C {lab_pin.sym} 3450 -445 0 1 {name=l154 lab=ovf}
C {lab_pin.sym} 3385 -400 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 3475 -400 0 1 {name=l156 lab=gnd}
C {lab_pin.sym} 3450 -295 0 1 {name=l157 lab=vddc}
C {lab_pin.sym} 3385 -250 0 0 {name=l158 lab=ovb}
C {lab_pin.sym} 3475 -250 0 1 {name=l159 lab=vddc}
C {lab_pin.sym} 3450 -170 0 1 {name=l160 lab=on1}
C {lab_pin.sym} 3385 -140 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 3475 -140 0 1 {name=l162 lab=vddc}
C {lab_pin.sym} 3450 -35 0 1 {name=l163 lab=vddc}
C {lab_pin.sym} 3385 10 0 0 {name=l164 lab=ovf}
C {lab_pin.sym} 3475 10 0 1 {name=l165 lab=vddc}
C {lab_pin.sym} 3450 90 0 1 {name=l166 lab=ovfb}
C {lab_pin.sym} 3385 120 0 0 {name=l167 lab=ovf}
C {lab_pin.sym} 3475 120 0 1 {name=l168 lab=gnd}
C {lab_pin.sym} 3450 -505 0 1 {name=l169 lab=gnd}
C {lab_pin.sym} 3450 -355 0 1 {name=l170 lab=gnd}
C {lab_pin.sym} 3450 -95 0 1 {name=l171 lab=ovf}
C {lab_pin.sym} 3450 165 0 1 {name=l172 lab=gnd}
C {lab_pin.sym} 3780 -595 0 1 {name=l173 lab=vlim}
C {lab_pin.sym} 3715 -550 0 0 {name=l174 lab=flg}
C {lab_pin.sym} 3805 -550 0 1 {name=l175 lab=vlim}
C {lab_pin.sym} 3780 -470 0 1 {name=l176 lab=x1}
C {lab_pin.sym} 3715 -440 0 0 {name=l177 lab=ovf}
C {lab_pin.sym} 3805 -440 0 1 {name=l178 lab=gnd}
C {lab_pin.sym} 3780 -335 0 1 {name=l179 lab=vlim}
C {lab_pin.sym} 3715 -290 0 0 {name=l180 lab=flg}
C {lab_pin.sym} 3805 -290 0 1 {name=l181 lab=vlim}
C {lab_pin.sym} 3780 -210 0 1 {name=l182 lab=pf}
C {lab_pin.sym} 3715 -180 0 0 {name=l183 lab=kick}
C {lab_pin.sym} 3805 -180 0 1 {name=l184 lab=gnd}
C {lab_pin.sym} 3780 -75 0 1 {name=l185 lab=vddc}
C {lab_pin.sym} 3715 -30 0 0 {name=l186 lab=kickb}
C {lab_pin.sym} 3805 -30 0 1 {name=l187 lab=vddc}
C {lab_pin.sym} 3780 -395 0 1 {name=l188 lab=x}
C {lab_pin.sym} 3780 -135 0 1 {name=l189 lab=gnd}
C {lab_pin.sym} 3780 15 0 1 {name=l190 lab=g2}
C {lab_pin.sym} 4110 -595 0 1 {name=l191 lab=ovf}
C {lab_pin.sym} 4110 -445 0 1 {name=l192 lab=gnd}
C {lab_pin.sym} 4045 -400 0 0 {name=l193 lab=ovd}
C {lab_pin.sym} 4135 -400 0 1 {name=l194 lab=gnd}
C {lab_pin.sym} 4110 -295 0 1 {name=l195 lab=vddc}
C {lab_pin.sym} 4045 -250 0 0 {name=l196 lab=ovd}
C {lab_pin.sym} 4135 -250 0 1 {name=l197 lab=vddc}
C {lab_pin.sym} 4110 -170 0 1 {name=l198 lab=ovdb}
C {lab_pin.sym} 4045 -140 0 0 {name=l199 lab=ovd}
C {lab_pin.sym} 4135 -140 0 1 {name=l200 lab=gnd}
C {lab_pin.sym} 4110 -35 0 1 {name=l201 lab=vddc}
C {lab_pin.sym} 4045 10 0 0 {name=l202 lab=ovf}
C {lab_pin.sym} 4135 10 0 1 {name=l203 lab=vddc}
C {lab_pin.sym} 4110 115 0 1 {name=l204 lab=vddc}
C {lab_pin.sym} 4045 160 0 0 {name=l205 lab=ovdb}
C {lab_pin.sym} 4135 160 0 1 {name=l206 lab=vddc}
C {lab_pin.sym} 4110 240 0 1 {name=l207 lab=kickb}
C {lab_pin.sym} 4045 270 0 0 {name=l208 lab=ovf}
C {lab_pin.sym} 4135 270 0 1 {name=l209 lab=gnd}
C {lab_pin.sym} 4110 350 0 1 {name=l210 lab=k1}
C {lab_pin.sym} 4045 380 0 0 {name=l211 lab=ovdb}
C {lab_pin.sym} 4135 380 0 1 {name=l212 lab=gnd}
C {lab_pin.sym} 4110 485 0 1 {name=l213 lab=vddc}
C {lab_pin.sym} 4045 530 0 0 {name=l214 lab=kickb}
C {lab_pin.sym} 4135 530 0 1 {name=l215 lab=vddc}
C {lab_pin.sym} 4110 610 0 1 {name=l216 lab=kick}
C {lab_pin.sym} 4045 640 0 0 {name=l217 lab=kickb}
C {lab_pin.sym} 4135 640 0 1 {name=l218 lab=gnd}
C {lab_pin.sym} 4110 -505 0 1 {name=l219 lab=ovd}
C {lab_pin.sym} 4110 -355 0 1 {name=l220 lab=gnd}
C {lab_pin.sym} 4110 -95 0 1 {name=l221 lab=gnd}
C {lab_pin.sym} 4110 55 0 1 {name=l222 lab=kickb}
C {lab_pin.sym} 4110 425 0 1 {name=l223 lab=gnd}
C {lab_pin.sym} 4110 685 0 1 {name=l224 lab=gnd}
C {lab_pin.sym} 4440 -595 0 1 {name=l225 lab=vddc}
C {lab_pin.sym} 4375 -550 0 0 {name=l226 lab=refgood}
C {lab_pin.sym} 4465 -550 0 1 {name=l227 lab=vddc}
C {lab_pin.sym} 4440 -445 0 1 {name=l228 lab=vddc}
C {lab_pin.sym} 4375 -400 0 0 {name=l229 lab=reg_en}
C {lab_pin.sym} 4465 -400 0 1 {name=l230 lab=vddc}
C {lab_pin.sym} 4440 -320 0 1 {name=l231 lab=enb}
C {lab_pin.sym} 4375 -290 0 0 {name=l232 lab=refgood}
C {lab_pin.sym} 4465 -290 0 1 {name=l233 lab=gnd}
C {lab_pin.sym} 4440 -210 0 1 {name=l234 lab=g3}
C {lab_pin.sym} 4375 -180 0 0 {name=l235 lab=reg_en}
C {lab_pin.sym} 4465 -180 0 1 {name=l236 lab=gnd}
C {lab_pin.sym} 4440 -75 0 1 {name=l237 lab=vddc}
C {lab_pin.sym} 4375 -30 0 0 {name=l238 lab=enb}
C {lab_pin.sym} 4465 -30 0 1 {name=l239 lab=vddc}
C {lab_pin.sym} 4440 50 0 1 {name=l240 lab=en}
C {lab_pin.sym} 4375 80 0 0 {name=l241 lab=enb}
C {lab_pin.sym} 4465 80 0 1 {name=l242 lab=gnd}
C {lab_pin.sym} 4440 185 0 1 {name=l243 lab=vddc}
C {lab_pin.sym} 4375 230 0 0 {name=l244 lab=en}
C {lab_pin.sym} 4465 230 0 1 {name=l245 lab=vddc}
C {lab_pin.sym} 4440 335 0 1 {name=l246 lab=x}
C {lab_pin.sym} 4375 380 0 0 {name=l247 lab=enb}
C {lab_pin.sym} 4465 380 0 1 {name=l248 lab=gnd}
C {lab_pin.sym} 4440 -505 0 1 {name=l249 lab=enb}
C {lab_pin.sym} 4440 -135 0 1 {name=l250 lab=gnd}
C {lab_pin.sym} 4440 125 0 1 {name=l251 lab=gnd}
C {lab_pin.sym} 4440 275 0 1 {name=l252 lab=int}
C {lab_pin.sym} 4440 425 0 1 {name=l253 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 530 0 0 {name=MRG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pass device on while disabled, whatever the bias} 4520 535 0 0 0.2 0.2 {}
N 4440 500 4440 485 {lab=g2}
N 4440 560 4440 575 {lab=gnd}
N 4400 530 4375 530 {lab=enb}
N 4440 530 4465 530 {lab=gnd}
N 4440 560 4465 560 {lab=gnd}
N 4465 530 4465 560 {lab=gnd}
C {lab_pin.sym} 4440 485 0 1 {name=l900 lab=g2}
C {lab_pin.sym} 4375 530 0 0 {name=l901 lab=enb}
C {lab_pin.sym} 4440 575 0 1 {name=l902 lab=gnd}
