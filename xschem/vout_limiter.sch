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
C {opin.sym} 5580 -120 0 0 {name=p8 lab=vlim}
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
C {sg13g2_pr/cap_cmim.sym} -180 120 0 0 {name=CNB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {MIM, linear: bias held} -155 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -180 270 0 0 {name=CNN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {through the overvoltage kick} -155 275 0 0 0.2 0.2 {}
T {comparator bias leg} 70 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 -550 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator leg: its tail} 230 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 -440 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {and load off nn} 230 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -290 0 0 {name=CNO model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {kick kept off it} 175 -285 0 0 0.2 0.2 {}
T {divider} 400 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 480 -550 0 0 {name=RD1 w=1u l=1606.59u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {divider top, 1 um wide} 505 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 -440 0 0 {name=RD2 w=1u l=166.34u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {floor tap} 505 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 -330 0 0 {name=RD3 w=1u l=17.88u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {set point tap} 505 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 480 -220 0 0 {name=RD4 w=1u l=1173.61u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {overvoltage tap, 0.396 of VOUT} 505 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 -70 0 0 {name=CA model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {speed-up: the overvoltage tap} 505 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 40 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {follows VOUT steps} 505 45 0 0 0.2 0.2 {}
T {filter} 730 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 810 -550 0 0 {name=RF w=1u l=176.47u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {filter, 1 MHz with the pair} 835 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 810 -440 0 0 {name=CF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {with RF} 835 -435 0 0 0.2 0.2 {}
T {transconductor, PMOS pair: the lower of vs and the vlim tap takes part} 1060 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -550 0 0 {name=MTP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, 0.3 uA} 1220 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1140 -400 0 0 {name=RPW w=0.5u l=1360u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {wells at VDDC, 4 Mohm} 1165 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 -290 0 0 {name=CPW model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {with RPW, 50 kHz: no fast path} 1165 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -140 0 0 {name=MPA l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, 80 um2 each, weak} 1220 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 10 0 0 {name=MPB l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inversion, wells on pw: room for int} 1220 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 160 0 0 {name=MPC l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vlim tap: the floor} 1220 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 310 0 0 {name=MNA l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long: its offset} 1220 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 460 0 0 {name=MNB l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {counts little} 1220 465 0 0 0.2 0.2 {}
T {vlim tap: the floor sits where it reaches vref} 1390 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1470 -550 0 0 {name=RL1 w=0.5u l=676.47u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {floor at 1.15 V} 1495 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1470 -440 0 0 {name=RL2 w=0.5u l=1471.32u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {below vddc, 0.3 uA} 1495 -435 0 0 0.2 0.2 {}
T {integrator} 1720 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1800 -550 0 0 {name=RZ w=0.5u l=33.82u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {the zero, near 230 kHz} 1825 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -440 0 0 {name=CI model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
T {integrator, 7 pF} 1825 -435 0 0 0.2 0.2 {}
T {rest edge: int held where the follower just starts to conduct} 2050 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2110 -550 0 0 {name=MK l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: holds int where vlim} 2210 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2110 -440 0 0 {name=MKE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sits a few mV under vddc} 2210 -435 0 0 0.2 0.2 {}
T {floor of the overvoltage forcing} 2380 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -550 0 0 {name=MFL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor target} 2540 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 -440 0 0 {name=MFLS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in an overvoltage} 2540 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2460 -290 0 0 {name=CFL model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {floor target held in a kick} 2485 -285 0 0 0.2 0.2 {}
T {follower} 2710 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2770 -550 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower, long: int} 2870 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2770 -440 0 0 {name=MS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {follower current} 2870 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2790 -290 0 0 {name=RXC w=0.5u l=270.59u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {follower loop: its zero near 0.5 MHz} 2815 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2790 -180 0 0 {name=CXC model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {x integrates, 0.4 pF} 2815 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2770 -30 0 0 {name=MSF l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: x down to 1 V} 2870 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2770 120 0 0 {name=MSP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shift current} 2870 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2770 270 0 0 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: 7 mV at rest} 2870 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2790 380 0 0 {name=RC w=4u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {damps the follower} 2815 385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2790 490 0 0 {name=CD model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
T {20 pF: 15 mV a precharge} 2815 495 0 0 0.2 0.2 {}
T {overvoltage comparator} 3040 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -550 0 0 {name=MOT l=4u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
T {comparator tail, 3.6 uA} 3200 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -400 0 0 {name=MOA l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 48 um2 each:} 3200 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -250 0 0 {name=MOB l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sigma 7 mV at VOUT} 3200 -245 0 0 0.2 0.2 {}
T {hysteresis: the ov side stronger once tripped} 3370 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 -550 0 0 {name=MOBH l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis, about} 3530 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 -400 0 0 {name=MOBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {15 mV at VOUT; switch on the ob side} 3530 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 -250 0 0 {name=MOPA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 4 um2} 3530 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 -100 0 0 {name=MOPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {counts less than the pair} 3530 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 50 0 0 {name=MOC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage} 3530 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 160 0 0 {name=MOCS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {its load} 3530 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3430 310 0 0 {name=MOIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 3530 315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3430 420 0 0 {name=MOIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 3530 425 0 0 0.2 0.2 {}
T {ovf = overvoltage and enabled} 3700 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -550 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 3860 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 -400 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 3860 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -250 0 0 {name=MOP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor} 3860 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -100 0 0 {name=MOP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, enable on top} 3860 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 50 0 0 {name=MOFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 3860 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 160 0 0 {name=MOFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 3860 165 0 0 0.2 0.2 {}
T {overvoltage: follower target to the floor, fast pull-down, integrator unwound} 4030 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 -550 0 0 {name=M1O l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower target} 4190 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 -440 0 0 {name=M1OS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {to the floor} 4190 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 -290 0 0 {name=MF l=0.5u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast pull-down} 4190 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4090 -180 0 0 {name=MFS l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {for 60 ns, soft edge} 4190 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 -30 0 0 {name=MG2O l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 off while it acts} 4190 -25 0 0 0.2 0.2 {}
T {kick: the first 60 ns of an overvoltage} 4360 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4440 -550 0 0 {name=RDL w=0.5u l=338.24u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {kick length} 4465 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -400 0 0 {name=CDL l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with RDL, 60 ns} 4520 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 -250 0 0 {name=MDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4520 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 -140 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4520 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 10 0 0 {name=MKP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4520 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 160 0 0 {name=MKP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4520 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 270 0 0 {name=MKN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4520 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 380 0 0 {name=MKN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4520 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4420 530 0 0 {name=MKIP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4520 535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 640 0 0 {name=MKIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4520 645 0 0 0.2 0.2 {}
T {enable} 4690 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 -550 0 0 {name=MG1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4850 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 -400 0 0 {name=MG2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 4850 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 -290 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4850 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 -180 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 4850 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 -30 0 0 {name=MG5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4850 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 80 0 0 {name=MG6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4850 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4750 230 0 0 {name=MRI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {int to vddc when off} 4850 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 380 0 0 {name=MRX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M2 on when off} 4850 385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 530 0 0 {name=MRG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pass device on while disabled, whatever the bias} 4850 535 0 0 0.2 0.2 {}
N -500 -600 -440 -600 {lab=vout}
N -500 -540 -440 -540 {lab=ac_p}
N -500 -480 -440 -480 {lab=ac_n}
N -500 -420 -440 -420 {lab=vref}
N -500 -360 -440 -360 {lab=refgood}
N -500 -300 -440 -300 {lab=reg_en}
N -500 -240 -440 -240 {lab=vddc}
N -500 -180 -440 -180 {lab=gnd}
N 5520 -120 5580 -120 {lab=vlim}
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
N -180 90 -180 75 {lab=nb}
N -180 150 -180 165 {lab=vddc}
N -180 240 -180 225 {lab=nn}
N -180 300 -180 315 {lab=gnd}
N 150 -580 150 -595 {lab=vddc}
N 150 -520 150 -505 {lab=no}
N 110 -550 85 -550 {lab=nb}
N 150 -550 175 -550 {lab=vddc}
N 150 -505 150 -470 {lab=no}
N 150 -410 150 -395 {lab=gnd}
N 110 -440 85 -440 {lab=no}
N 150 -440 175 -440 {lab=gnd}
N 150 -320 150 -335 {lab=no}
N 150 -260 150 -245 {lab=gnd}
N 480 -580 480 -595 {lab=vout}
N 480 -520 480 -505 {lab=ft}
N 480 -505 480 -470 {lab=ft}
N 480 -410 480 -395 {lab=sp}
N 480 -395 480 -360 {lab=sp}
N 480 -300 480 -285 {lab=ov}
N 480 -285 480 -250 {lab=ov}
N 480 -190 480 -175 {lab=gnd}
N 480 -100 480 -115 {lab=vout}
N 480 -40 480 -25 {lab=ov}
N 480 -25 480 10 {lab=ov}
N 480 70 480 85 {lab=gnd}
N 810 -580 810 -595 {lab=sp}
N 810 -520 810 -505 {lab=vs}
N 810 -505 810 -470 {lab=vs}
N 810 -410 810 -395 {lab=gnd}
N 1140 -580 1140 -595 {lab=vddc}
N 1140 -520 1140 -505 {lab=ptail}
N 1100 -550 1075 -550 {lab=nb}
N 1140 -550 1165 -550 {lab=vddc}
N 1140 -430 1140 -445 {lab=vddc}
N 1140 -370 1140 -355 {lab=pw}
N 1140 -355 1140 -320 {lab=pw}
N 1140 -260 1140 -245 {lab=gnd}
N 1140 -170 1140 -185 {lab=ptail}
N 1140 -110 1140 -95 {lab=da}
N 1100 -140 1075 -140 {lab=vref}
N 1140 -140 1165 -140 {lab=pw}
N 1140 -20 1140 -35 {lab=ptail}
N 1140 40 1140 55 {lab=int}
N 1100 10 1075 10 {lab=vs}
N 1140 10 1165 10 {lab=pw}
N 1140 130 1140 115 {lab=ptail}
N 1140 190 1140 205 {lab=int}
N 1100 160 1075 160 {lab=vlt}
N 1140 160 1165 160 {lab=pw}
N 1140 280 1140 265 {lab=da}
N 1140 340 1140 355 {lab=gnd}
N 1100 310 1075 310 {lab=da}
N 1140 310 1165 310 {lab=gnd}
N 1140 430 1140 415 {lab=int}
N 1140 490 1140 505 {lab=gnd}
N 1100 460 1075 460 {lab=da}
N 1140 460 1165 460 {lab=gnd}
N 1470 -580 1470 -595 {lab=vlim}
N 1470 -520 1470 -505 {lab=vlt}
N 1470 -505 1470 -470 {lab=vlt}
N 1470 -410 1470 -395 {lab=gnd}
N 1800 -580 1800 -595 {lab=int}
N 1800 -520 1800 -505 {lab=zi}
N 1800 -505 1800 -470 {lab=zi}
N 1800 -410 1800 -395 {lab=vddc}
N 2130 -580 2130 -595 {lab=int}
N 2130 -520 2130 -505 {lab=kd}
N 2090 -550 2065 -550 {lab=x}
N 2130 -550 2155 -550 {lab=int}
N 2130 -505 2130 -470 {lab=kd}
N 2130 -410 2130 -395 {lab=gnd}
N 2090 -440 2065 -440 {lab=en}
N 2130 -440 2155 -440 {lab=gnd}
N 2460 -580 2460 -595 {lab=vddc}
N 2460 -520 2460 -505 {lab=flg}
N 2420 -550 2395 -550 {lab=ft}
N 2460 -550 2485 -550 {lab=gnd}
N 2460 -505 2460 -470 {lab=flg}
N 2460 -410 2460 -395 {lab=gnd}
N 2420 -440 2395 -440 {lab=nn}
N 2460 -440 2485 -440 {lab=gnd}
N 2460 -320 2460 -335 {lab=flg}
N 2460 -260 2460 -245 {lab=gnd}
N 2790 -580 2790 -595 {lab=vlim}
N 2790 -520 2790 -505 {lab=x}
N 2750 -550 2725 -550 {lab=int}
N 2790 -550 2815 -550 {lab=vlim}
N 2790 -505 2790 -470 {lab=x}
N 2790 -410 2790 -395 {lab=gnd}
N 2750 -440 2725 -440 {lab=nn}
N 2790 -440 2815 -440 {lab=gnd}
N 2790 -320 2790 -335 {lab=x}
N 2790 -260 2790 -245 {lab=xc}
N 2790 -245 2790 -210 {lab=xc}
N 2790 -150 2790 -135 {lab=vddc}
N 2790 -60 2790 -75 {lab=g2}
N 2790 0 2790 15 {lab=gnd}
N 2750 -30 2725 -30 {lab=x}
N 2790 -30 2815 -30 {lab=g2}
N 2790 90 2790 75 {lab=vddc}
N 2790 150 2790 165 {lab=g2}
N 2750 120 2725 120 {lab=nb}
N 2790 120 2815 120 {lab=vddc}
N 2790 240 2790 225 {lab=vddc}
N 2790 300 2790 315 {lab=vlim}
N 2750 270 2725 270 {lab=g2}
N 2790 270 2815 270 {lab=vddc}
N 2790 315 2790 350 {lab=vlim}
N 2790 410 2790 425 {lab=cd}
N 2790 425 2790 460 {lab=cd}
N 2790 520 2790 535 {lab=vddc}
N 3120 -580 3120 -595 {lab=otail}
N 3120 -520 3120 -505 {lab=gnd}
N 3080 -550 3055 -550 {lab=no}
N 3120 -550 3145 -550 {lab=gnd}
N 3120 -430 3120 -445 {lab=oa}
N 3120 -370 3120 -355 {lab=otail}
N 3080 -400 3055 -400 {lab=vref}
N 3120 -400 3145 -400 {lab=gnd}
N 3120 -280 3120 -295 {lab=ob}
N 3120 -220 3120 -205 {lab=otail}
N 3080 -250 3055 -250 {lab=ov}
N 3120 -250 3145 -250 {lab=gnd}
N 3450 -580 3450 -595 {lab=oh}
N 3450 -520 3450 -505 {lab=otail}
N 3410 -550 3385 -550 {lab=ov}
N 3450 -550 3475 -550 {lab=gnd}
N 3450 -430 3450 -445 {lab=ob}
N 3450 -370 3450 -355 {lab=oh}
N 3410 -400 3385 -400 {lab=ovf}
N 3450 -400 3475 -400 {lab=gnd}
N 3450 -280 3450 -295 {lab=vddc}
N 3450 -220 3450 -205 {lab=oa}
N 3410 -250 3385 -250 {lab=oa}
N 3450 -250 3475 -250 {lab=vddc}
N 3450 -130 3450 -145 {lab=vddc}
N 3450 -70 3450 -55 {lab=ob}
N 3410 -100 3385 -100 {lab=oa}
N 3450 -100 3475 -100 {lab=vddc}
N 3450 20 3450 5 {lab=vddc}
N 3450 80 3450 95 {lab=oc}
N 3410 50 3385 50 {lab=ob}
N 3450 50 3475 50 {lab=vddc}
N 3450 95 3450 130 {lab=oc}
N 3450 190 3450 205 {lab=gnd}
N 3410 160 3385 160 {lab=no}
N 3450 160 3475 160 {lab=gnd}
N 3450 280 3450 265 {lab=vddc}
N 3450 340 3450 355 {lab=ovb}
N 3410 310 3385 310 {lab=oc}
N 3450 310 3475 310 {lab=vddc}
N 3450 355 3450 390 {lab=ovb}
N 3450 450 3450 465 {lab=gnd}
N 3410 420 3385 420 {lab=oc}
N 3450 420 3475 420 {lab=gnd}
N 3780 -580 3780 -595 {lab=ovf}
N 3780 -520 3780 -505 {lab=gnd}
N 3740 -550 3715 -550 {lab=ovb}
N 3780 -550 3805 -550 {lab=gnd}
N 3780 -430 3780 -445 {lab=ovf}
N 3780 -370 3780 -355 {lab=gnd}
N 3740 -400 3715 -400 {lab=enb}
N 3780 -400 3805 -400 {lab=gnd}
N 3780 -280 3780 -295 {lab=on1}
N 3780 -220 3780 -205 {lab=ovf}
N 3740 -250 3715 -250 {lab=ovb}
N 3780 -250 3805 -250 {lab=vddc}
N 3780 -130 3780 -145 {lab=vddc}
N 3780 -70 3780 -55 {lab=on1}
N 3740 -100 3715 -100 {lab=enb}
N 3780 -100 3805 -100 {lab=vddc}
N 3780 20 3780 5 {lab=vddc}
N 3780 80 3780 95 {lab=ovfb}
N 3740 50 3715 50 {lab=ovf}
N 3780 50 3805 50 {lab=vddc}
N 3780 95 3780 130 {lab=ovfb}
N 3780 190 3780 205 {lab=gnd}
N 3740 160 3715 160 {lab=ovf}
N 3780 160 3805 160 {lab=gnd}
N 4110 -580 4110 -595 {lab=vlim}
N 4110 -520 4110 -505 {lab=x1}
N 4070 -550 4045 -550 {lab=flg}
N 4110 -550 4135 -550 {lab=vlim}
N 4110 -505 4110 -470 {lab=x1}
N 4110 -410 4110 -395 {lab=x}
N 4070 -440 4045 -440 {lab=ovf}
N 4110 -440 4135 -440 {lab=gnd}
N 4110 -320 4110 -335 {lab=vlim}
N 4110 -260 4110 -245 {lab=pf}
N 4070 -290 4045 -290 {lab=flg}
N 4110 -290 4135 -290 {lab=vlim}
N 4110 -245 4110 -210 {lab=pf}
N 4110 -150 4110 -135 {lab=gnd}
N 4070 -180 4045 -180 {lab=kick}
N 4110 -180 4135 -180 {lab=gnd}
N 4110 -60 4110 -75 {lab=vddc}
N 4110 0 4110 15 {lab=g2}
N 4070 -30 4045 -30 {lab=kickb}
N 4110 -30 4135 -30 {lab=vddc}
N 4440 -580 4440 -595 {lab=ovf}
N 4440 -520 4440 -505 {lab=ovd}
N 4440 -430 4440 -445 {lab=gnd}
N 4440 -370 4440 -355 {lab=gnd}
N 4400 -400 4375 -400 {lab=ovd}
N 4440 -400 4465 -400 {lab=gnd}
N 4440 -280 4440 -295 {lab=vddc}
N 4440 -220 4440 -205 {lab=ovdb}
N 4400 -250 4375 -250 {lab=ovd}
N 4440 -250 4465 -250 {lab=vddc}
N 4440 -205 4440 -170 {lab=ovdb}
N 4440 -110 4440 -95 {lab=gnd}
N 4400 -140 4375 -140 {lab=ovd}
N 4440 -140 4465 -140 {lab=gnd}
N 4440 -20 4440 -35 {lab=vddc}
N 4440 40 4440 55 {lab=kickb}
N 4400 10 4375 10 {lab=ovf}
N 4440 10 4465 10 {lab=vddc}
N 4440 130 4440 115 {lab=vddc}
N 4440 190 4440 205 {lab=kickb}
N 4400 160 4375 160 {lab=ovdb}
N 4440 160 4465 160 {lab=vddc}
N 4440 205 4440 240 {lab=kickb}
N 4440 300 4440 315 {lab=k1}
N 4400 270 4375 270 {lab=ovf}
N 4440 270 4465 270 {lab=gnd}
N 4440 315 4440 350 {lab=k1}
N 4440 410 4440 425 {lab=gnd}
N 4400 380 4375 380 {lab=ovdb}
N 4440 380 4465 380 {lab=gnd}
N 4440 500 4440 485 {lab=vddc}
N 4440 560 4440 575 {lab=kick}
N 4400 530 4375 530 {lab=kickb}
N 4440 530 4465 530 {lab=vddc}
N 4440 575 4440 610 {lab=kick}
N 4440 670 4440 685 {lab=gnd}
N 4400 640 4375 640 {lab=kickb}
N 4440 640 4465 640 {lab=gnd}
N 4770 -580 4770 -595 {lab=vddc}
N 4770 -520 4770 -505 {lab=enb}
N 4730 -550 4705 -550 {lab=refgood}
N 4770 -550 4795 -550 {lab=vddc}
N 4770 -430 4770 -445 {lab=vddc}
N 4770 -370 4770 -355 {lab=enb}
N 4730 -400 4705 -400 {lab=reg_en}
N 4770 -400 4795 -400 {lab=vddc}
N 4770 -355 4770 -320 {lab=enb}
N 4770 -260 4770 -245 {lab=g3}
N 4730 -290 4705 -290 {lab=refgood}
N 4770 -290 4795 -290 {lab=gnd}
N 4770 -245 4770 -210 {lab=g3}
N 4770 -150 4770 -135 {lab=gnd}
N 4730 -180 4705 -180 {lab=reg_en}
N 4770 -180 4795 -180 {lab=gnd}
N 4770 -60 4770 -75 {lab=vddc}
N 4770 0 4770 15 {lab=en}
N 4730 -30 4705 -30 {lab=enb}
N 4770 -30 4795 -30 {lab=vddc}
N 4770 15 4770 50 {lab=en}
N 4770 110 4770 125 {lab=gnd}
N 4730 80 4705 80 {lab=enb}
N 4770 80 4795 80 {lab=gnd}
N 4770 200 4770 185 {lab=vddc}
N 4770 260 4770 275 {lab=int}
N 4730 230 4705 230 {lab=en}
N 4770 230 4795 230 {lab=vddc}
N 4770 350 4770 335 {lab=x}
N 4770 410 4770 425 {lab=gnd}
N 4730 380 4705 380 {lab=enb}
N 4770 380 4795 380 {lab=gnd}
N 4770 500 4770 485 {lab=g2}
N 4770 560 4770 575 {lab=gnd}
N 4730 530 4705 530 {lab=enb}
N 4770 530 4795 530 {lab=gnd}
C {lab_pin.sym} -440 -600 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -440 -540 0 1 {name=l2 lab=ac_p}
C {lab_pin.sym} -440 -480 0 1 {name=l3 lab=ac_n}
C {lab_pin.sym} -440 -420 0 1 {name=l4 lab=vref}
C {lab_pin.sym} -440 -360 0 1 {name=l5 lab=refgood}
C {lab_pin.sym} -440 -300 0 1 {name=l6 lab=reg_en}
C {lab_pin.sym} -440 -240 0 1 {name=l7 lab=vddc}
C {lab_pin.sym} -440 -180 0 1 {name=l8 lab=gnd}
C {lab_pin.sym} 5520 -120 0 0 {name=l9 lab=vlim}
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
C {lab_pin.sym} -180 75 0 1 {name=l24 lab=nb}
C {lab_pin.sym} -180 225 0 1 {name=l25 lab=nn}
C {lab_pin.sym} -180 -395 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} -180 -245 0 1 {name=l27 lab=nb}
C {lab_pin.sym} -180 15 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} -180 165 0 1 {name=l29 lab=vddc}
C {lab_pin.sym} -180 315 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 150 -595 0 1 {name=l31 lab=vddc}
C {lab_pin.sym} 85 -550 0 0 {name=l32 lab=nb}
C {lab_pin.sym} 175 -550 0 1 {name=l33 lab=vddc}
C {lab_pin.sym} 150 -470 0 1 {name=l34 lab=no}
C {lab_pin.sym} 85 -440 0 0 {name=l35 lab=no}
C {lab_pin.sym} 175 -440 0 1 {name=l36 lab=gnd}
C {lab_pin.sym} 150 -335 0 1 {name=l37 lab=no}
C {lab_pin.sym} 150 -395 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 150 -245 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 480 -595 0 1 {name=l40 lab=vout}
C {lab_pin.sym} 480 -470 0 1 {name=l41 lab=ft}
C {lab_pin.sym} 480 -360 0 1 {name=l42 lab=sp}
C {lab_pin.sym} 480 -250 0 1 {name=l43 lab=ov}
C {lab_pin.sym} 480 -115 0 1 {name=l44 lab=vout}
C {lab_pin.sym} 480 10 0 1 {name=l45 lab=ov}
C {lab_pin.sym} 480 -175 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 480 85 0 1 {name=l47 lab=gnd}
C {lab_pin.sym} 810 -595 0 1 {name=l48 lab=sp}
C {lab_pin.sym} 810 -470 0 1 {name=l49 lab=vs}
C {lab_pin.sym} 810 -395 0 1 {name=l50 lab=gnd}
C {lab_pin.sym} 1140 -595 0 1 {name=l51 lab=vddc}
C {lab_pin.sym} 1075 -550 0 0 {name=l52 lab=nb}
C {lab_pin.sym} 1165 -550 0 1 {name=l53 lab=vddc}
C {lab_pin.sym} 1140 -445 0 1 {name=l54 lab=vddc}
C {lab_pin.sym} 1140 -320 0 1 {name=l55 lab=pw}
C {lab_pin.sym} 1140 -185 0 1 {name=l56 lab=ptail}
C {lab_pin.sym} 1075 -140 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 1165 -140 0 1 {name=l58 lab=pw}
C {lab_pin.sym} 1140 -35 0 1 {name=l59 lab=ptail}
C {lab_pin.sym} 1075 10 0 0 {name=l60 lab=vs}
C {lab_pin.sym} 1165 10 0 1 {name=l61 lab=pw}
C {lab_pin.sym} 1140 115 0 1 {name=l62 lab=ptail}
C {lab_pin.sym} 1075 160 0 0 {name=l63 lab=vlt}
C {lab_pin.sym} 1165 160 0 1 {name=l64 lab=pw}
C {lab_pin.sym} 1140 265 0 1 {name=l65 lab=da}
C {lab_pin.sym} 1075 310 0 0 {name=l66 lab=da}
C {lab_pin.sym} 1165 310 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 1140 415 0 1 {name=l68 lab=int}
C {lab_pin.sym} 1075 460 0 0 {name=l69 lab=da}
C {lab_pin.sym} 1165 460 0 1 {name=l70 lab=gnd}
C {lab_pin.sym} 1140 -505 0 1 {name=l71 lab=ptail}
C {lab_pin.sym} 1140 -245 0 1 {name=l72 lab=gnd}
C {lab_pin.sym} 1140 -95 0 1 {name=l73 lab=da}
C {lab_pin.sym} 1140 55 0 1 {name=l74 lab=int}
C {lab_pin.sym} 1140 205 0 1 {name=l75 lab=int}
C {lab_pin.sym} 1140 355 0 1 {name=l76 lab=gnd}
C {lab_pin.sym} 1140 505 0 1 {name=l77 lab=gnd}
C {lab_pin.sym} 1470 -595 0 1 {name=l78 lab=vlim}
C {lab_pin.sym} 1470 -470 0 1 {name=l79 lab=vlt}
C {lab_pin.sym} 1470 -395 0 1 {name=l80 lab=gnd}
C {lab_pin.sym} 1800 -595 0 1 {name=l81 lab=int}
C {lab_pin.sym} 1800 -470 0 1 {name=l82 lab=zi}
C {lab_pin.sym} 1800 -395 0 1 {name=l83 lab=vddc}
C {lab_pin.sym} 2130 -595 0 1 {name=l84 lab=int}
C {lab_pin.sym} 2065 -550 0 0 {name=l85 lab=x}
C {lab_pin.sym} 2155 -550 0 1 {name=l86 lab=int}
C {lab_pin.sym} 2130 -470 0 1 {name=l87 lab=kd}
C {lab_pin.sym} 2065 -440 0 0 {name=l88 lab=en}
C {lab_pin.sym} 2155 -440 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 2130 -395 0 1 {name=l90 lab=gnd}
C {lab_pin.sym} 2460 -595 0 1 {name=l91 lab=vddc}
C {lab_pin.sym} 2395 -550 0 0 {name=l92 lab=ft}
C {lab_pin.sym} 2485 -550 0 1 {name=l93 lab=gnd}
C {lab_pin.sym} 2460 -470 0 1 {name=l94 lab=flg}
C {lab_pin.sym} 2395 -440 0 0 {name=l95 lab=nn}
C {lab_pin.sym} 2485 -440 0 1 {name=l96 lab=gnd}
C {lab_pin.sym} 2460 -335 0 1 {name=l97 lab=flg}
C {lab_pin.sym} 2460 -395 0 1 {name=l98 lab=gnd}
C {lab_pin.sym} 2460 -245 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 2790 -595 0 1 {name=l100 lab=vlim}
C {lab_pin.sym} 2725 -550 0 0 {name=l101 lab=int}
C {lab_pin.sym} 2815 -550 0 1 {name=l102 lab=vlim}
C {lab_pin.sym} 2790 -470 0 1 {name=l103 lab=x}
C {lab_pin.sym} 2725 -440 0 0 {name=l104 lab=nn}
C {lab_pin.sym} 2815 -440 0 1 {name=l105 lab=gnd}
C {lab_pin.sym} 2790 -335 0 1 {name=l106 lab=x}
C {lab_pin.sym} 2790 -210 0 1 {name=l107 lab=xc}
C {lab_pin.sym} 2790 -75 0 1 {name=l108 lab=g2}
C {lab_pin.sym} 2725 -30 0 0 {name=l109 lab=x}
C {lab_pin.sym} 2815 -30 0 1 {name=l110 lab=g2}
C {lab_pin.sym} 2790 75 0 1 {name=l111 lab=vddc}
C {lab_pin.sym} 2725 120 0 0 {name=l112 lab=nb}
C {lab_pin.sym} 2815 120 0 1 {name=l113 lab=vddc}
C {lab_pin.sym} 2790 225 0 1 {name=l114 lab=vddc}
C {lab_pin.sym} 2725 270 0 0 {name=l115 lab=g2}
C {lab_pin.sym} 2815 270 0 1 {name=l116 lab=vddc}
C {lab_pin.sym} 2790 350 0 1 {name=l117 lab=vlim}
C {lab_pin.sym} 2790 460 0 1 {name=l118 lab=cd}
C {lab_pin.sym} 2790 -395 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 2790 -135 0 1 {name=l120 lab=vddc}
C {lab_pin.sym} 2790 15 0 1 {name=l121 lab=gnd}
C {lab_pin.sym} 2790 165 0 1 {name=l122 lab=g2}
C {lab_pin.sym} 2790 535 0 1 {name=l123 lab=vddc}
C {lab_pin.sym} 3120 -595 0 1 {name=l124 lab=otail}
C {lab_pin.sym} 3055 -550 0 0 {name=l125 lab=no}
C {lab_pin.sym} 3145 -550 0 1 {name=l126 lab=gnd}
C {lab_pin.sym} 3120 -445 0 1 {name=l127 lab=oa}
C {lab_pin.sym} 3055 -400 0 0 {name=l128 lab=vref}
C {lab_pin.sym} 3145 -400 0 1 {name=l129 lab=gnd}
C {lab_pin.sym} 3120 -295 0 1 {name=l130 lab=ob}
C {lab_pin.sym} 3055 -250 0 0 {name=l131 lab=ov}
C {lab_pin.sym} 3145 -250 0 1 {name=l132 lab=gnd}
C {lab_pin.sym} 3120 -505 0 1 {name=l133 lab=gnd}
C {lab_pin.sym} 3120 -355 0 1 {name=l134 lab=otail}
C {lab_pin.sym} 3120 -205 0 1 {name=l135 lab=otail}
C {lab_pin.sym} 3450 -595 0 1 {name=l136 lab=oh}
C {lab_pin.sym} 3385 -550 0 0 {name=l137 lab=ov}
C {lab_pin.sym} 3475 -550 0 1 {name=l138 lab=gnd}
C {lab_pin.sym} 3450 -445 0 1 {name=l139 lab=ob}
C {lab_pin.sym} 3385 -400 0 0 {name=l140 lab=ovf}
C {lab_pin.sym} 3475 -400 0 1 {name=l141 lab=gnd}
C {lab_pin.sym} 3450 -295 0 1 {name=l142 lab=vddc}
C {lab_pin.sym} 3385 -250 0 0 {name=l143 lab=oa}
C {lab_pin.sym} 3475 -250 0 1 {name=l144 lab=vddc}
C {lab_pin.sym} 3450 -145 0 1 {name=l145 lab=vddc}
C {lab_pin.sym} 3385 -100 0 0 {name=l146 lab=oa}
C {lab_pin.sym} 3475 -100 0 1 {name=l147 lab=vddc}
C {lab_pin.sym} 3450 5 0 1 {name=l148 lab=vddc}
C {lab_pin.sym} 3385 50 0 0 {name=l149 lab=ob}
C {lab_pin.sym} 3475 50 0 1 {name=l150 lab=vddc}
C {lab_pin.sym} 3450 130 0 1 {name=l151 lab=oc}
C {lab_pin.sym} 3385 160 0 0 {name=l152 lab=no}
C {lab_pin.sym} 3475 160 0 1 {name=l153 lab=gnd}
C {lab_pin.sym} 3450 265 0 1 {name=l154 lab=vddc}
C {lab_pin.sym} 3385 310 0 0 {name=l155 lab=oc}
C {lab_pin.sym} 3475 310 0 1 {name=l156 lab=vddc}
C {lab_pin.sym} 3450 390 0 1 {name=l157 lab=ovb}
C {lab_pin.sym} 3385 420 0 0 {name=l158 lab=oc}
C {lab_pin.sym} 3475 420 0 1 {name=l159 lab=gnd}
C {lab_pin.sym} 3450 -505 0 1 {name=l160 lab=otail}
C {lab_pin.sym} 3450 -355 0 1 {name=l161 lab=oh}
C {lab_pin.sym} 3450 -205 0 1 {name=l162 lab=oa}
C {lab_pin.sym} 3450 -55 0 1 {name=l163 lab=ob}
C {lab_pin.sym} 3450 205 0 1 {name=l164 lab=gnd}
C {lab_pin.sym} 3450 465 0 1 {name=l165 lab=gnd}
C {lab_pin.sym} 3780 -595 0 1 {name=l166 lab=ovf}
C {lab_pin.sym} 3715 -550 0 0 {name=l167 lab=ovb}
C {lab_pin.sym} 3805 -550 0 1 {name=l168 lab=gnd}
C {lab_pin.sym} 3780 -445 0 1 {name=l169 lab=ovf}
C {lab_pin.sym} 3715 -400 0 0 {name=l170 lab=enb}
C {lab_pin.sym} 3805 -400 0 1 {name=l171 lab=gnd}
C {lab_pin.sym} 3780 -295 0 1 {name=l172 lab=on1}
C {lab_pin.sym} 3715 -250 0 0 {name=l173 lab=ovb}
C {lab_pin.sym} 3805 -250 0 1 {name=l174 lab=vddc}
C {lab_pin.sym} 3780 -145 0 1 {name=l175 lab=vddc}
C {lab_pin.sym} 3715 -100 0 0 {name=l176 lab=enb}
C {lab_pin.sym} 3805 -100 0 1 {name=l177 lab=vddc}
C {lab_pin.sym} 3780 5 0 1 {name=l178 lab=vddc}
C {lab_pin.sym} 3715 50 0 0 {name=l179 lab=ovf}
C {lab_pin.sym} 3805 50 0 1 {name=l180 lab=vddc}
C {lab_pin.sym} 3780 130 0 1 {name=l181 lab=ovfb}
C {lab_pin.sym} 3715 160 0 0 {name=l182 lab=ovf}
C {lab_pin.sym} 3805 160 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 3780 -505 0 1 {name=l184 lab=gnd}
C {lab_pin.sym} 3780 -355 0 1 {name=l185 lab=gnd}
C {lab_pin.sym} 3780 -205 0 1 {name=l186 lab=ovf}
C {lab_pin.sym} 3780 -55 0 1 {name=l187 lab=on1}
C {lab_pin.sym} 3780 205 0 1 {name=l188 lab=gnd}
C {lab_pin.sym} 4110 -595 0 1 {name=l189 lab=vlim}
C {lab_pin.sym} 4045 -550 0 0 {name=l190 lab=flg}
C {lab_pin.sym} 4135 -550 0 1 {name=l191 lab=vlim}
C {lab_pin.sym} 4110 -470 0 1 {name=l192 lab=x1}
C {lab_pin.sym} 4045 -440 0 0 {name=l193 lab=ovf}
C {lab_pin.sym} 4135 -440 0 1 {name=l194 lab=gnd}
C {lab_pin.sym} 4110 -335 0 1 {name=l195 lab=vlim}
C {lab_pin.sym} 4045 -290 0 0 {name=l196 lab=flg}
C {lab_pin.sym} 4135 -290 0 1 {name=l197 lab=vlim}
C {lab_pin.sym} 4110 -210 0 1 {name=l198 lab=pf}
C {lab_pin.sym} 4045 -180 0 0 {name=l199 lab=kick}
C {lab_pin.sym} 4135 -180 0 1 {name=l200 lab=gnd}
C {lab_pin.sym} 4110 -75 0 1 {name=l201 lab=vddc}
C {lab_pin.sym} 4045 -30 0 0 {name=l202 lab=kickb}
C {lab_pin.sym} 4135 -30 0 1 {name=l203 lab=vddc}
C {lab_pin.sym} 4110 -395 0 1 {name=l204 lab=x}
C {lab_pin.sym} 4110 -135 0 1 {name=l205 lab=gnd}
C {lab_pin.sym} 4110 15 0 1 {name=l206 lab=g2}
C {lab_pin.sym} 4440 -595 0 1 {name=l207 lab=ovf}
C {lab_pin.sym} 4440 -445 0 1 {name=l208 lab=gnd}
C {lab_pin.sym} 4375 -400 0 0 {name=l209 lab=ovd}
C {lab_pin.sym} 4465 -400 0 1 {name=l210 lab=gnd}
C {lab_pin.sym} 4440 -295 0 1 {name=l211 lab=vddc}
C {lab_pin.sym} 4375 -250 0 0 {name=l212 lab=ovd}
C {lab_pin.sym} 4465 -250 0 1 {name=l213 lab=vddc}
C {lab_pin.sym} 4440 -170 0 1 {name=l214 lab=ovdb}
C {lab_pin.sym} 4375 -140 0 0 {name=l215 lab=ovd}
C {lab_pin.sym} 4465 -140 0 1 {name=l216 lab=gnd}
C {lab_pin.sym} 4440 -35 0 1 {name=l217 lab=vddc}
C {lab_pin.sym} 4375 10 0 0 {name=l218 lab=ovf}
C {lab_pin.sym} 4465 10 0 1 {name=l219 lab=vddc}
C {lab_pin.sym} 4440 115 0 1 {name=l220 lab=vddc}
C {lab_pin.sym} 4375 160 0 0 {name=l221 lab=ovdb}
C {lab_pin.sym} 4465 160 0 1 {name=l222 lab=vddc}
C {lab_pin.sym} 4440 240 0 1 {name=l223 lab=kickb}
C {lab_pin.sym} 4375 270 0 0 {name=l224 lab=ovf}
C {lab_pin.sym} 4465 270 0 1 {name=l225 lab=gnd}
C {lab_pin.sym} 4440 350 0 1 {name=l226 lab=k1}
C {lab_pin.sym} 4375 380 0 0 {name=l227 lab=ovdb}
C {lab_pin.sym} 4465 380 0 1 {name=l228 lab=gnd}
C {lab_pin.sym} 4440 485 0 1 {name=l229 lab=vddc}
C {lab_pin.sym} 4375 530 0 0 {name=l230 lab=kickb}
C {lab_pin.sym} 4465 530 0 1 {name=l231 lab=vddc}
C {lab_pin.sym} 4440 610 0 1 {name=l232 lab=kick}
C {lab_pin.sym} 4375 640 0 0 {name=l233 lab=kickb}
C {lab_pin.sym} 4465 640 0 1 {name=l234 lab=gnd}
C {lab_pin.sym} 4440 -505 0 1 {name=l235 lab=ovd}
C {lab_pin.sym} 4440 -355 0 1 {name=l236 lab=gnd}
C {lab_pin.sym} 4440 -95 0 1 {name=l237 lab=gnd}
C {lab_pin.sym} 4440 55 0 1 {name=l238 lab=kickb}
C {lab_pin.sym} 4440 425 0 1 {name=l239 lab=gnd}
C {lab_pin.sym} 4440 685 0 1 {name=l240 lab=gnd}
C {lab_pin.sym} 4770 -595 0 1 {name=l241 lab=vddc}
C {lab_pin.sym} 4705 -550 0 0 {name=l242 lab=refgood}
C {lab_pin.sym} 4795 -550 0 1 {name=l243 lab=vddc}
C {lab_pin.sym} 4770 -445 0 1 {name=l244 lab=vddc}
C {lab_pin.sym} 4705 -400 0 0 {name=l245 lab=reg_en}
C {lab_pin.sym} 4795 -400 0 1 {name=l246 lab=vddc}
C {lab_pin.sym} 4770 -320 0 1 {name=l247 lab=enb}
C {lab_pin.sym} 4705 -290 0 0 {name=l248 lab=refgood}
C {lab_pin.sym} 4795 -290 0 1 {name=l249 lab=gnd}
C {lab_pin.sym} 4770 -210 0 1 {name=l250 lab=g3}
C {lab_pin.sym} 4705 -180 0 0 {name=l251 lab=reg_en}
C {lab_pin.sym} 4795 -180 0 1 {name=l252 lab=gnd}
C {lab_pin.sym} 4770 -75 0 1 {name=l253 lab=vddc}
C {lab_pin.sym} 4705 -30 0 0 {name=l254 lab=enb}
C {lab_pin.sym} 4795 -30 0 1 {name=l255 lab=vddc}
C {lab_pin.sym} 4770 50 0 1 {name=l256 lab=en}
C {lab_pin.sym} 4705 80 0 0 {name=l257 lab=enb}
C {lab_pin.sym} 4795 80 0 1 {name=l258 lab=gnd}
C {lab_pin.sym} 4770 185 0 1 {name=l259 lab=vddc}
C {lab_pin.sym} 4705 230 0 0 {name=l260 lab=en}
C {lab_pin.sym} 4795 230 0 1 {name=l261 lab=vddc}
C {lab_pin.sym} 4770 335 0 1 {name=l262 lab=x}
C {lab_pin.sym} 4705 380 0 0 {name=l263 lab=enb}
C {lab_pin.sym} 4795 380 0 1 {name=l264 lab=gnd}
C {lab_pin.sym} 4770 485 0 1 {name=l265 lab=g2}
C {lab_pin.sym} 4705 530 0 0 {name=l266 lab=enb}
C {lab_pin.sym} 4795 530 0 1 {name=l267 lab=gnd}
C {lab_pin.sym} 4770 -505 0 1 {name=l268 lab=enb}
C {lab_pin.sym} 4770 -135 0 1 {name=l269 lab=gnd}
C {lab_pin.sym} 4770 125 0 1 {name=l270 lab=gnd}
C {lab_pin.sym} 4770 275 0 1 {name=l271 lab=int}
C {lab_pin.sym} 4770 425 0 1 {name=l272 lab=gnd}
C {lab_pin.sym} 4770 575 0 1 {name=l273 lab=gnd}
