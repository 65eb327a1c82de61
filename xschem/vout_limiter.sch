v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 -560 0 0 {name=p0 lab=vout}
C {iopin.sym} -760 100 0 1 {name=p1 lab=ac_p}
C {iopin.sym} -760 160 0 1 {name=p2 lab=ac_n}
C {ipin.sym} -760 -300 0 0 {name=p3 lab=vref}
C {ipin.sym} -760 -200 0 0 {name=p4 lab=refgood}
C {ipin.sym} -760 -100 0 0 {name=p5 lab=reg_en}
C {iopin.sym} -760 -640 0 1 {name=p6 lab=vddc}
C {iopin.sym} -760 640 0 1 {name=p7 lab=gnd}
C {opin.sym} 7470 -200 0 0 {name=p8 lab=vlim}
C {iopin.sym} -760 220 0 1 {name=p9 lab=clamp}
T {ac_p, ac_n and clamp are for} -880 260 0 0 0.2 0.2 {}
T {the shunt clamp and stay open here} -880 278 0 0 0.2 0.2 {}
T {bias from vref} -60 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MB1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias mirror, long} 118.6 -508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {vref on its gate, long:} 118.6 83 0 0 0.2 0.2 {}
T {bias set by RB} 118.6 101 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 120 300 0 0 {name=RB w=0.5u l=500u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=1.48M}
T {about 0.3 uA} 254.1 283 0 0 0.2 0.2 {}
T {from vref} 254.1 301 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -300 0 0 {name=CNB model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {MIM, linear:} 227.4 -317 0 0 0.2 0.2 {}
T {bias held} 227.4 -299 0 0 0.2 0.2 {}
C {lab_pin.sym} 150 -240 0 1 {name=l1 sig_type=std_logic lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -500 0 0 {name=MB2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy to the} 438.6 -517 0 0 0.2 0.2 {}
T {NMOS side} 438.6 -499 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 480 0 0 {name=MB3 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS bias, long} 438.6 472 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 200 0 0 {name=CNN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {through the} 480 130 0 0 0.2 0.2 {}
T {overvoltage kick} 480 148 0 0 0.2 0.2 {}
C {lab_wire.sym} 620 -420 0 0 {name=l2 sig_type=std_logic lab=nb}
T {comparator bias leg} 640 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -500 0 0 {name=MB4 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {comparator leg:} 758.6 -517 0 0 0.2 0.2 {}
T {its tail} 758.6 -499 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MB5 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {and load off nn} 758.6 472 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -150 0 0 {name=CNO model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {kick kept off it} 837.4 -158 0 0 0.2 0.2 {}
T {divider} 1060 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1100 -450 0 0 {name=RD1 w=1u l=1606.59u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=2.28M}
T {divider top,} 1246.7 -467 0 0 0.2 0.2 {}
T {1 um wide} 1246.7 -449 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 -250 0 0 {name=RD2 w=1u l=166.34u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=236k}
T {floor tap} 1240.4 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 -50 0 0 {name=RD3 w=1u l=17.88u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=25.5k}
T {set point tap} 1234.1 -58 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 150 0 0 {name=RD4 w=1u l=1173.61u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=1.66M}
T {overvoltage tap,} 1246.7 133 0 0 0.2 0.2 {}
T {0.396 of VOUT} 1246.7 151 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -150 0 0 {name=CA model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {speed-up: the} 1533.7 -167 0 0 0.2 0.2 {}
T {overvoltage tap} 1533.7 -149 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 220 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {follows VOUT steps} 1533.7 212 0 0 0.2 0.2 {}
C {lab_wire.sym} 1020 -350 0 0 {name=l3 sig_type=std_logic lab=ft}
C {lab_wire.sym} 1550 50 0 0 {name=l4 sig_type=std_logic lab=ov}
T {filter} 1760 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1800 -50 0 0 {name=RF w=1u l=176.47u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=250k}
T {filter, 1 MHz} 1940.4 -67 0 0 0.2 0.2 {}
T {with the pair} 1940.4 -49 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 150 0 0 {name=CF model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {with RF} 2040 220 0 0 0.2 0.2 {}
T {transconductor, PMOS pair: the lower of vs and the vlim tap takes part} 2440 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -500 0 0 {name=MTP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail, 0.3 uA} 2948.6 -508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -250 0 0 {name=MPA l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, 80 um2} 2618.6 -267 0 0 0.2 0.2 {}
T {each, weak} 2618.6 -249 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2830 -250 0 0 {name=MPB l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inversion, wells} 2948.6 -267 0 0 0.2 0.2 {}
T {on pw: room for int} 2948.6 -249 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3160 -250 0 0 {name=MPC l=4u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {vlim tap:} 3278.6 -267 0 0 0.2 0.2 {}
T {the floor} 3278.6 -249 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 480 0 0 {name=MNA l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long: its offset} 2618.6 472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2830 480 0 0 {name=MNB l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {counts little} 2948.6 472 0 0 0.2 0.2 {}
C {lab_wire.sym} 2770 -500 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2440 -250 0 0 {name=l6 sig_type=std_logic lab=vref}
C {sg13g2_pr/rhigh.sym} 3460 -400 0 0 {name=RPW w=0.5u l=1360u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=4.02M}
T {wells at VDDC,} 3600.4 -417 0 0 0.2 0.2 {}
T {4 Mohm} 3600.4 -399 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3460 -50 0 0 {name=CPW model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {with RPW, 50 kHz:} 3543.7 -67 0 0 0.2 0.2 {}
T {no fast path} 3543.7 -49 0 0 0.2 0.2 {}
T {vlim tap: the floor sits where it reaches vref} 3820 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3880 -350 0 0 {name=RL1 w=0.5u l=676.47u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=2M}
T {floor at 1.15 V} 4033 -358 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3880 0 0 0 {name=RL2 w=0.5u l=1471.32u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=4.35M}
T {below vddc, 0.3 uA} 4039.3 -8 0 0 0.2 0.2 {}
T {integrator} 4220 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4280 -50 0 0 {name=RZ w=0.5u l=33.82u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=100k}
T {the zero,} 4426.7 -67 0 0 0.2 0.2 {}
T {near 230 kHz} 4426.7 -49 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4280 200 0 0 {name=CI model=cap_cmim w=68u l=68u m=1 spiceprefix=X}
T {integrator, 7 pF} 4363.7 192 0 0 0.2 0.2 {}
T {rest edge: int held where the follower just starts to conduct} 4670 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4730 0 0 0 {name=MK l=8u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: holds int} 4780 50 0 0 0.2 0.2 {}
T {where vlim sits a few} 4780 68 0 0 0.2 0.2 {}
T {mV under vddc} 4780 86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4730 480 0 0 {name=MKE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_wire.sym} 4670 480 0 0 {name=l7 sig_type=std_logic lab=en}
T {floor of the overvoltage forcing} 5050 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5110 -250 0 0 {name=MFL l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floor target} 5228.6 -258 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5110 480 0 0 {name=MFLS l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in an overvoltage} 5228.6 472 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5330 250 0 0 {name=CFL model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {floor target} 5410 300 0 0 0.2 0.2 {}
T {held in a kick} 5410 318 0 0 0.2 0.2 {}
C {lab_wire.sym} 5050 -250 0 0 {name=l8 sig_type=std_logic lab=ft}
C {lab_pin.sym} 5410 100 0 1 {name=l9 sig_type=std_logic lab=flg}
T {follower} 5690 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5750 0 0 0 {name=M1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower,} 5800 100 0 0 0.2 0.2 {}
T {long: int} 5800 118 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5750 480 0 0 {name=MS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {follower current} 5868.6 472 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5970 150 0 0 {name=RXC w=0.5u l=270.59u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=800k}
T {follower loop: its} 6123 133 0 0 0.2 0.2 {}
T {zero near 0.5 MHz} 6123 151 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5970 330 0 0 {name=CXC model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
T {x integrates, 0.4 pF} 6050 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6310 -500 0 0 {name=MSP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {shift current} 6428.6 -508 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6310 100 0 0 {name=MSF l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long: x} 6360 150 0 0 0.2 0.2 {}
T {down to 1 V} 6360 168 0 0 0.2 0.2 {}
C {lab_wire.sym} 6250 -500 0 0 {name=l10 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 6690 -350 0 0 {name=M2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide: 7 mV at rest} 6808.6 -358 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7070 -120 0 0 {name=RC w=4u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1 value=82.4}
T {damps the} 7178.9 -137 0 0 0.2 0.2 {}
T {follower} 7178.9 -119 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7070 100 0 0 {name=CD model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
T {20 pF: 15 mV} 7170 170 0 0 0.2 0.2 {}
T {a precharge} 7170 188 0 0 0.2 0.2 {}
C {lab_pin.sym} 7070 -600 0 1 {name=l11 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 4280 -150 0 0 {name=l12 sig_type=std_logic lab=int}
C {lab_wire.sym} 6270 80 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_wire.sym} 6650 -300 0 0 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 7370 -200 0 0 {name=l15 sig_type=std_logic lab=vlim}
C {lab_wire.sym} 600 600 0 0 {name=l16 sig_type=std_logic lab=no}
T {overvoltage comparator} 140 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=MOPA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, 4 um2} 240 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1200 0 1 {name=MOPB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {counts less} 530 1260 0 0 0.2 0.2 {}
T {than the pair} 530 1278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MOA l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pair, 48 um2 each:} 160 1920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1800 0 1 {name=MOB l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sigma 7 mV at VOUT} 320 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 2040 0 0 {name=MOT l=4u w=2u ng=1 m=12 model=sg13_hv_nmos spiceprefix=X}
T {comparator tail, 3.6 uA} 458.6 2032 0 0 0.2 0.2 {}
C {lab_pin.sym} 140 1800 0 0 {name=l17 sig_type=std_logic lab=vref}
T {hysteresis: the ov side stronger once tripped} 660 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=MOBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {switch on the ob side} 770 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1800 0 0 {name=MOBH l=4u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hysteresis, about} 770 1840 0 0 0.2 0.2 {}
T {15 mV at VOUT} 770 1858 0 0 0.2 0.2 {}
C {lab_wire.sym} 680 2020 0 0 {name=l18 sig_type=std_logic lab=ov}
C {lab_pin.sym} 660 1600 0 0 {name=l19 sig_type=std_logic lab=ovf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1200 0 0 {name=MOC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second stage} 1258.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 2180 0 0 {name=MOCS l=4u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {its load} 1258.6 2172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1200 0 0 {name=MOIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 1618.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2180 0 0 {name=MOIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 1618.6 2172 0 0 0.2 0.2 {}
T {ovf = overvoltage and enabled} 1840 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 1200 0 0 {name=MOP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor, enable on top} 2058.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 1450 0 0 {name=MOP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nor} 2058.6 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 2180 0 0 {name=MON1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 2058.6 2172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 2180 0 0 {name=MON2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nor} 2358.6 2172 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 1200 0 0 {name=l20 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2180 2180 0 0 {name=l21 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2580 1200 0 0 {name=MOFP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 2698.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 2180 0 0 {name=MOFN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 2698.6 2172 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 1900 0 0 {name=l22 sig_type=std_logic lab=ovf}
T {overvoltage: follower target to the floor, fast pull-down, integrator unwound} 2880 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 1450 0 0 {name=M1O l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower target} 3058.6 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 1800 0 0 {name=M1OS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {to the floor} 3058.6 1792 0 0 0.2 0.2 {}
C {lab_pin.sym} 2900 1350 0 0 {name=l23 sig_type=std_logic lab=vlim}
C {lab_wire.sym} 2960 1870 0 0 {name=l24 sig_type=std_logic lab=x}
C {lab_pin.sym} 2860 1450 0 0 {name=l25 sig_type=std_logic lab=flg}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 1450 0 0 {name=MF l=0.5u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast pull-down} 3418.6 1442 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 2180 0 0 {name=MFS l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {for 60 ns, soft edge} 3418.6 2172 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 1350 0 0 {name=l26 sig_type=std_logic lab=vlim}
C {lab_pin.sym} 3240 1450 0 0 {name=l27 sig_type=std_logic lab=flg}
C {lab_pin.sym} 3240 2180 0 0 {name=l28 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} 3660 1200 0 0 {name=MG2O l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M2 off while it acts} 3778.6 1192 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 1200 0 0 {name=l29 sig_type=std_logic lab=kickb}
C {lab_wire.sym} 3680 1290 0 0 {name=l30 sig_type=std_logic lab=g2}
T {kick: the first 60 ns of an overvoltage} 4040 980 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 4100 2000 0 0 {name=RDL w=0.5u l=338.24u model=rhigh body=gnd spiceprefix=X b=0 m=1 value=1M}
T {kick length} 4253 1992 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 2180 0 0 {name=CDL l=5u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {with RDL, 60 ns} 4200 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4580 1200 0 0 {name=MDP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 4698.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4580 2180 0 0 {name=MDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 4698.6 2172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4980 1200 0 0 {name=MKP1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 5098.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5280 1200 0 0 {name=MKP2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 5398.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4980 1850 0 0 {name=MKN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 5098.6 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4980 2180 0 0 {name=MKN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 5098.6 2172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5680 1200 0 0 {name=MKIP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 5798.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5680 2180 0 0 {name=MKIN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 5798.6 2172 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 1700 0 1 {name=l31 sig_type=std_logic lab=kick}
C {lab_pin.sym} 5000 1540 0 1 {name=l32 sig_type=std_logic lab=kickb}
T {enable} 6020 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6080 1200 0 0 {name=MG1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 6198.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6380 1200 0 0 {name=MG2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 6498.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6080 1850 0 0 {name=MG3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 6198.6 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6080 2180 0 0 {name=MG4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand} 6198.6 2172 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 1700 0 0 {name=l33 sig_type=std_logic lab=refgood}
C {lab_pin.sym} 6000 2180 0 0 {name=l34 sig_type=std_logic lab=reg_en}
C {lab_pin.sym} 6320 1200 0 0 {name=l35 sig_type=std_logic lab=reg_en}
C {sg13g2_pr/sg13_hv_pmos.sym} 6780 1200 0 0 {name=MG5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {inverter} 6898.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6780 2180 0 0 {name=MG6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {inverter} 6898.6 2172 0 0 0.2 0.2 {}
C {lab_wire.sym} 6880 1700 0 0 {name=l36 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_pmos.sym} 7180 1200 0 0 {name=MRI l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {int to vddc when off} 7298.6 1192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7180 2180 0 0 {name=MRX l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M2 on when off} 7298.6 2172 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7540 2180 0 0 {name=MRG l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pass device on while} 7658.6 2154 0 0 0.2 0.2 {}
T {disabled, whatever} 7658.6 2172 0 0 0.2 0.2 {}
T {the bias} 7658.6 2190 0 0 0.2 0.2 {}
C {lab_wire.sym} 7120 1200 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} 7200 1290 0 1 {name=l38 sig_type=std_logic lab=int}
C {lab_wire.sym} 7200 2110 0 0 {name=l39 sig_type=std_logic lab=x}
C {lab_wire.sym} 7560 2110 0 0 {name=l40 sig_type=std_logic lab=g2}
C {lab_pin.sym} 6160 1750 0 1 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} -200 1060 0 0 {name=l42 sig_type=std_logic lab=vddc}
C {lab_pin.sym} -200 2340 0 0 {name=l43 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 320 2300 0 0 {name=l44 sig_type=std_logic lab=no}
C {lab_wire.sym} 7070 -60 0 0 {name=l45 sig_type=std_logic lab=cd}
C {lab_wire.sym} 2520 -190 0 0 {name=l46 sig_type=std_logic lab=da}
C {lab_wire.sym} 6100 1910 0 0 {name=l47 sig_type=std_logic lab=g3}
C {lab_wire.sym} 5000 1910 0 0 {name=l48 sig_type=std_logic lab=k1}
C {lab_wire.sym} 4750 60 0 0 {name=l49 sig_type=std_logic lab=kd}
C {lab_wire.sym} 340 -440 0 0 {name=l50 sig_type=std_logic lab=nn}
C {lab_wire.sym} 160 1220 0 0 {name=l51 sig_type=std_logic lab=oa}
C {lab_wire.sym} 480 1260 0 0 {name=l52 sig_type=std_logic lab=ob}
C {lab_wire.sym} 1160 1260 0 0 {name=l53 sig_type=std_logic lab=oc}
C {lab_wire.sym} 740 1660 0 0 {name=l54 sig_type=std_logic lab=oh}
C {lab_wire.sym} 1960 1260 0 0 {name=l55 sig_type=std_logic lab=on1}
C {lab_wire.sym} 220 1860 0 0 {name=l56 sig_type=std_logic lab=otail}
C {lab_wire.sym} 1520 1260 0 0 {name=l57 sig_type=std_logic lab=ovb}
C {lab_wire.sym} 4100 2060 0 0 {name=l58 sig_type=std_logic lab=ovd}
C {lab_wire.sym} 4600 1260 0 0 {name=l59 sig_type=std_logic lab=ovdb}
C {lab_wire.sym} 2600 1260 0 0 {name=l60 sig_type=std_logic lab=ovfb}
C {lab_wire.sym} 3320 1510 0 0 {name=l61 sig_type=std_logic lab=pf}
C {lab_wire.sym} 2850 -440 0 0 {name=l62 sig_type=std_logic lab=ptail}
C {lab_wire.sym} 2848 -180 0 0 {name=l63 sig_type=std_logic lab=pw}
C {lab_wire.sym} 20 160 0 0 {name=l64 sig_type=std_logic lab=sb}
C {lab_wire.sym} 1790 -200 0 0 {name=l65 sig_type=std_logic lab=sp}
C {lab_wire.sym} 3880 -290 0 0 {name=l66 sig_type=std_logic lab=vlt}
C {lab_wire.sym} 1800 10 0 0 {name=l67 sig_type=std_logic lab=vs}
C {lab_wire.sym} 2960 1510 0 0 {name=l68 sig_type=std_logic lab=x1}
C {lab_wire.sym} 5970 210 0 0 {name=l69 sig_type=std_logic lab=xc}
C {lab_wire.sym} 4280 10 0 0 {name=l70 sig_type=std_logic lab=zi}
N 20 -640 20 -530 {lab=vddc}
N 20 -530 20 -500 {lab=vddc}
N -40 -500 -20 -500 {lab=nb}
N -40 -500 -40 -420 {lab=nb}
N -40 -420 20 -420 {lab=nb}
N 20 -470 20 -420 {lab=nb}
N 20 -420 20 70 {lab=nb}
N -760 -300 -80 -300 {lab=vref}
N -80 -300 -80 100 {lab=vref}
N -80 100 -20 100 {lab=vref}
N 20 100 28 100 {lab=gnd}
N 28 100 28 640 {lab=gnd}
N 20 130 20 180 {lab=sb}
N 20 180 120 180 {lab=sb}
N 120 180 120 270 {lab=sb}
N 120 330 120 640 {lab=gnd}
N 150 -420 150 -330 {lab=nb}
N 150 -270 150 -240 {lab=vddc}
N 340 -640 340 -530 {lab=vddc}
N 340 -530 340 -500 {lab=vddc}
N 340 510 340 640 {lab=gnd}
N 340 480 340 510 {lab=gnd}
N 300 -500 300 -420 {lab=nb}
N 20 -420 150 -420 {lab=nb}
N 150 -420 300 -420 {lab=nb}
N 300 -420 620 -420 {lab=nb}
N 340 -470 340 150 {lab=nn}
N 340 150 340 400 {lab=nn}
N 340 400 340 450 {lab=nn}
N 280 480 300 480 {lab=nn}
N 280 400 280 480 {lab=nn}
N 280 400 340 400 {lab=nn}
N 280 480 280 570 {lab=nn}
N 440 150 440 170 {lab=nn}
N 340 150 440 150 {lab=nn}
N 440 230 440 640 {lab=gnd}
N 660 -640 660 -530 {lab=vddc}
N 660 -530 660 -500 {lab=vddc}
N 660 510 660 640 {lab=gnd}
N 660 480 660 510 {lab=gnd}
N 620 -500 620 -420 {lab=nb}
N 660 -470 660 -200 {lab=no}
N 660 -200 660 400 {lab=no}
N 660 400 660 450 {lab=no}
N 600 480 620 480 {lab=no}
N 600 400 600 480 {lab=no}
N 600 400 660 400 {lab=no}
N 600 480 600 600 {lab=no}
N 760 -200 760 -180 {lab=no}
N 660 -200 760 -200 {lab=no}
N 760 -120 760 640 {lab=gnd}
N -760 -560 1100 -560 {lab=vout}
N 1100 -560 1450 -560 {lab=vout}
N 1450 -560 1450 -180 {lab=vout}
N 1100 -560 1100 -480 {lab=vout}
N 1100 -420 1100 -350 {lab=ft}
N 1100 -350 1100 -280 {lab=ft}
N 1100 -220 1100 -200 {lab=sp}
N 1100 -200 1100 -80 {lab=sp}
N 1100 -20 1100 50 {lab=ov}
N 1100 50 1100 120 {lab=ov}
N 1100 180 1100 640 {lab=gnd}
N 1450 -120 1450 50 {lab=ov}
N 1450 50 1450 190 {lab=ov}
N 1100 50 1450 50 {lab=ov}
N 1450 250 1450 640 {lab=gnd}
N 1020 -350 1100 -350 {lab=ft}
N 1450 50 1550 50 {lab=ov}
N 1100 -200 1800 -200 {lab=sp}
N 1800 -200 1800 -80 {lab=sp}
N 1800 -20 1800 50 {lab=vs}
N 1800 50 2000 50 {lab=vs}
N 2000 50 2000 120 {lab=vs}
N 2000 180 2000 640 {lab=gnd}
N 2850 -640 2850 -530 {lab=vddc}
N 2850 -530 2850 -500 {lab=vddc}
N 2520 510 2520 640 {lab=gnd}
N 2520 480 2520 510 {lab=gnd}
N 2850 510 2850 640 {lab=gnd}
N 2850 480 2850 510 {lab=gnd}
N 2770 -500 2810 -500 {lab=nb}
N 2850 -470 2850 -400 {lab=ptail}
N 2520 -400 2850 -400 {lab=ptail}
N 2850 -400 3180 -400 {lab=ptail}
N 2520 -400 2520 -280 {lab=ptail}
N 2520 -250 2528 -250 {lab=pw}
N 2528 -250 2528 -180 {lab=pw}
N 2850 -400 2850 -280 {lab=ptail}
N 2850 -250 2858 -250 {lab=pw}
N 2858 -250 2858 -180 {lab=pw}
N 3180 -400 3180 -280 {lab=ptail}
N 3180 -250 3188 -250 {lab=pw}
N 3188 -250 3188 -180 {lab=pw}
N 2528 -180 2858 -180 {lab=pw}
N 2858 -180 3188 -180 {lab=pw}
N 3188 -180 3460 -180 {lab=pw}
N 2520 -220 2520 400 {lab=da}
N 2520 400 2520 450 {lab=da}
N 2850 -220 2850 -150 {lab=int}
N 2850 -150 2850 450 {lab=int}
N 3180 -220 3180 -150 {lab=int}
N 2850 -150 3180 -150 {lab=int}
N 2460 480 2480 480 {lab=da}
N 2460 400 2460 480 {lab=da}
N 2460 400 2520 400 {lab=da}
N 2790 480 2810 480 {lab=da}
N 2790 400 2790 480 {lab=da}
N 2520 400 2790 400 {lab=da}
N 2440 -250 2480 -250 {lab=vref}
N 2000 50 2790 50 {lab=vs}
N 2790 -250 2790 50 {lab=vs}
N 2790 -250 2810 -250 {lab=vs}
N 3460 -640 3460 -430 {lab=vddc}
N 3460 -370 3460 -180 {lab=pw}
N 3460 -180 3460 -80 {lab=pw}
N 3460 -20 3460 640 {lab=gnd}
N 3880 -600 3880 -380 {lab=vlim}
N 3880 -320 3880 -200 {lab=vlt}
N 3880 -200 3880 -30 {lab=vlt}
N 3880 30 3880 640 {lab=gnd}
N 3120 -250 3140 -250 {lab=vlt}
N 3120 -250 3120 -200 {lab=vlt}
N 3120 -200 3880 -200 {lab=vlt}
N 3180 -150 4280 -150 {lab=int}
N 4280 -150 4280 -80 {lab=int}
N 4280 -20 4280 170 {lab=zi}
N 4280 230 4280 300 {lab=vddc}
N 4280 300 4480 300 {lab=vddc}
N 4480 -640 4480 300 {lab=vddc}
N 4750 -150 4750 -30 {lab=int}
N 4750 -30 4750 0 {lab=int}
N 4750 30 4750 450 {lab=kd}
N 4750 510 4750 640 {lab=gnd}
N 4750 480 4750 510 {lab=gnd}
N 4670 480 4710 480 {lab=en}
N 4280 -150 4750 -150 {lab=int}
N 5130 -640 5130 -280 {lab=vddc}
N 5130 -220 5130 100 {lab=flg}
N 5130 100 5130 450 {lab=flg}
N 5130 -250 5138 -250 {lab=gnd}
N 5138 -250 5138 640 {lab=gnd}
N 5130 510 5130 640 {lab=gnd}
N 5130 480 5130 510 {lab=gnd}
N 5090 480 5090 570 {lab=nn}
N 5050 -250 5090 -250 {lab=ft}
N 5330 100 5330 220 {lab=flg}
N 5130 100 5330 100 {lab=flg}
N 5330 280 5330 640 {lab=gnd}
N 5330 100 5410 100 {lab=flg}
N 5770 -600 5770 -30 {lab=vlim}
N 5770 -30 5770 0 {lab=vlim}
N 5770 30 5770 80 {lab=x}
N 5770 80 5770 300 {lab=x}
N 5770 300 5770 450 {lab=x}
N 5770 510 5770 640 {lab=gnd}
N 5770 480 5770 510 {lab=gnd}
N 5730 480 5730 570 {lab=nn}
N 5710 0 5730 0 {lab=int}
N 5710 -150 5710 0 {lab=int}
N 4750 -150 5710 -150 {lab=int}
N 4690 0 4710 0 {lab=x}
N 4690 0 4690 300 {lab=x}
N 4690 300 5770 300 {lab=x}
N 5970 80 5970 120 {lab=x}
N 5770 80 5970 80 {lab=x}
N 5970 180 5970 300 {lab=xc}
N 5970 360 5970 420 {lab=vddc}
N 5970 420 6240 420 {lab=vddc}
N 6240 -640 6240 420 {lab=vddc}
N 6330 -640 6330 -530 {lab=vddc}
N 6330 -530 6330 -500 {lab=vddc}
N 6250 -500 6290 -500 {lab=nb}
N 6330 -470 6330 -300 {lab=g2}
N 6330 -300 6330 70 {lab=g2}
N 6330 70 6330 100 {lab=g2}
N 6330 130 6330 640 {lab=gnd}
N 5970 80 6270 80 {lab=x}
N 6270 80 6270 100 {lab=x}
N 6270 100 6290 100 {lab=x}
N 6710 -640 6710 -380 {lab=vddc}
N 6710 -380 6710 -350 {lab=vddc}
N 6650 -350 6670 -350 {lab=g2}
N 6650 -350 6650 -300 {lab=g2}
N 6330 -300 6650 -300 {lab=g2}
N 6710 -320 6710 -250 {lab=vlim}
N 6710 -250 7070 -250 {lab=vlim}
N 7070 -250 7070 -150 {lab=vlim}
N 7070 -600 7070 -250 {lab=vlim}
N 3880 -600 5770 -600 {lab=vlim}
N 5770 -600 7070 -600 {lab=vlim}
N 7070 -90 7070 70 {lab=cd}
N 7070 130 7070 240 {lab=vddc}
N 7070 240 7310 240 {lab=vddc}
N 7310 -640 7310 240 {lab=vddc}
N 7370 -200 7470 -200 {lab=vlim}
N -760 -640 20 -640 {lab=vddc}
N 20 -640 340 -640 {lab=vddc}
N 340 -640 660 -640 {lab=vddc}
N 660 -640 2850 -640 {lab=vddc}
N 2850 -640 3460 -640 {lab=vddc}
N 3460 -640 4480 -640 {lab=vddc}
N 4480 -640 5130 -640 {lab=vddc}
N 5130 -640 6240 -640 {lab=vddc}
N 6240 -640 6330 -640 {lab=vddc}
N 6330 -640 6710 -640 {lab=vddc}
N 6710 -640 7310 -640 {lab=vddc}
N 7310 -640 7430 -640 {lab=vddc}
N -760 640 28 640 {lab=gnd}
N 28 640 120 640 {lab=gnd}
N 120 640 340 640 {lab=gnd}
N 340 640 440 640 {lab=gnd}
N 440 640 660 640 {lab=gnd}
N 660 640 760 640 {lab=gnd}
N 760 640 1100 640 {lab=gnd}
N 1100 640 1450 640 {lab=gnd}
N 1450 640 2000 640 {lab=gnd}
N 2000 640 2520 640 {lab=gnd}
N 2520 640 2850 640 {lab=gnd}
N 2850 640 3460 640 {lab=gnd}
N 3460 640 3880 640 {lab=gnd}
N 3880 640 4750 640 {lab=gnd}
N 4750 640 5130 640 {lab=gnd}
N 5130 640 5138 640 {lab=gnd}
N 5138 640 5330 640 {lab=gnd}
N 5330 640 5770 640 {lab=gnd}
N 5770 640 6330 640 {lab=gnd}
N 6330 640 7430 640 {lab=gnd}
N 280 570 5090 570 {lab=nn}
N 5090 570 5730 570 {lab=nn}
N 220 1060 220 1170 {lab=vddc}
N 220 1170 220 1200 {lab=vddc}
N 480 1060 480 1170 {lab=vddc}
N 480 1170 480 1200 {lab=vddc}
N 160 1200 180 1200 {lab=oa}
N 160 1200 160 1300 {lab=oa}
N 160 1300 220 1300 {lab=oa}
N 220 1300 520 1300 {lab=oa}
N 520 1200 520 1300 {lab=oa}
N 220 1230 220 1300 {lab=oa}
N 220 1300 220 1770 {lab=oa}
N 480 1230 480 1500 {lab=ob}
N 480 1500 480 1770 {lab=ob}
N 220 1830 220 1900 {lab=otail}
N 220 1900 360 1900 {lab=otail}
N 360 1900 480 1900 {lab=otail}
N 480 1830 480 1900 {lab=otail}
N 360 1900 360 2010 {lab=otail}
N 320 2040 320 2300 {lab=no}
N 360 2070 360 2340 {lab=gnd}
N 360 2040 360 2070 {lab=gnd}
N 220 1800 228 1800 {lab=gnd}
N 228 1800 228 2340 {lab=gnd}
N 472 1800 480 1800 {lab=gnd}
N 472 1800 472 2340 {lab=gnd}
N 140 1800 180 1800 {lab=vref}
N 740 1500 740 1570 {lab=ob}
N 480 1500 740 1500 {lab=ob}
N 740 1630 740 1770 {lab=oh}
N 740 1830 740 1900 {lab=otail}
N 480 1900 740 1900 {lab=otail}
N 520 1800 540 1800 {lab=ov}
N 540 1800 540 1960 {lab=ov}
N 540 1960 680 1960 {lab=ov}
N 680 1800 680 1960 {lab=ov}
N 680 1800 700 1800 {lab=ov}
N 680 1960 680 2020 {lab=ov}
N 660 1600 700 1600 {lab=ovf}
N 740 1600 748 1600 {lab=gnd}
N 748 1600 748 1680 {lab=gnd}
N 748 1680 780 1680 {lab=gnd}
N 780 1680 780 2340 {lab=gnd}
N 740 1800 748 1800 {lab=gnd}
N 748 1800 748 2340 {lab=gnd}
N 1160 1060 1160 1170 {lab=vddc}
N 1160 1170 1160 1200 {lab=vddc}
N 1160 2210 1160 2340 {lab=gnd}
N 1160 2180 1160 2210 {lab=gnd}
N 1160 1230 1160 1700 {lab=oc}
N 1160 1700 1160 2150 {lab=oc}
N 1100 1200 1120 1200 {lab=ob}
N 1100 1200 1100 1500 {lab=ob}
N 740 1500 1100 1500 {lab=ob}
N 1120 2180 1120 2300 {lab=no}
N 1520 1060 1520 1170 {lab=vddc}
N 1520 1170 1520 1200 {lab=vddc}
N 1520 2210 1520 2340 {lab=gnd}
N 1520 2180 1520 2210 {lab=gnd}
N 1520 1230 1520 1700 {lab=ovb}
N 1520 1700 1520 2150 {lab=ovb}
N 1460 1200 1480 1200 {lab=oc}
N 1460 1200 1460 1700 {lab=oc}
N 1460 1700 1460 2180 {lab=oc}
N 1460 2180 1480 2180 {lab=oc}
N 1160 1700 1460 1700 {lab=oc}
N 1960 1060 1960 1170 {lab=vddc}
N 1960 1170 1960 1200 {lab=vddc}
N 1960 1230 1960 1420 {lab=on1}
N 1960 1450 1968 1450 {lab=vddc}
N 1968 1320 1968 1450 {lab=vddc}
N 1968 1320 2040 1320 {lab=vddc}
N 2040 1060 2040 1320 {lab=vddc}
N 1960 1480 1960 1900 {lab=ovf}
N 1960 1900 1960 2100 {lab=ovf}
N 1960 2100 1960 2150 {lab=ovf}
N 2260 2100 2260 2150 {lab=ovf}
N 1960 2100 2260 2100 {lab=ovf}
N 1960 2210 1960 2340 {lab=gnd}
N 1960 2180 1960 2210 {lab=gnd}
N 2260 2210 2260 2340 {lab=gnd}
N 2260 2180 2260 2210 {lab=gnd}
N 1900 1450 1920 1450 {lab=ovb}
N 1900 1450 1900 1700 {lab=ovb}
N 1900 1700 1900 2180 {lab=ovb}
N 1900 2180 1920 2180 {lab=ovb}
N 1520 1700 1900 1700 {lab=ovb}
N 1880 1200 1920 1200 {lab=enb}
N 2180 2180 2220 2180 {lab=enb}
N 2600 1060 2600 1170 {lab=vddc}
N 2600 1170 2600 1200 {lab=vddc}
N 2600 2210 2600 2340 {lab=gnd}
N 2600 2180 2600 2210 {lab=gnd}
N 2600 1230 2600 2150 {lab=ovfb}
N 2540 1200 2560 1200 {lab=ovf}
N 2540 1200 2540 1900 {lab=ovf}
N 2540 1900 2540 2180 {lab=ovf}
N 2540 2180 2560 2180 {lab=ovf}
N 1960 1900 2540 1900 {lab=ovf}
N 2960 1350 2960 1420 {lab=vlim}
N 2960 1420 2960 1450 {lab=vlim}
N 2900 1350 2960 1350 {lab=vlim}
N 2960 1480 2960 1770 {lab=x1}
N 2960 1830 2960 1870 {lab=x}
N 2960 1800 2968 1800 {lab=gnd}
N 2968 1800 2968 2340 {lab=gnd}
N 2900 1800 2920 1800 {lab=ovf}
N 2900 1800 2900 1900 {lab=ovf}
N 2540 1900 2900 1900 {lab=ovf}
N 2860 1450 2920 1450 {lab=flg}
N 3320 1350 3320 1420 {lab=vlim}
N 3320 1420 3320 1450 {lab=vlim}
N 3260 1350 3320 1350 {lab=vlim}
N 3320 1480 3320 2150 {lab=pf}
N 3320 2210 3320 2340 {lab=gnd}
N 3320 2180 3320 2210 {lab=gnd}
N 3240 1450 3280 1450 {lab=flg}
N 3240 2180 3280 2180 {lab=kick}
N 3680 1060 3680 1170 {lab=vddc}
N 3680 1170 3680 1200 {lab=vddc}
N 3600 1200 3640 1200 {lab=kickb}
N 3680 1230 3680 1290 {lab=g2}
N 4100 1900 4100 1970 {lab=ovf}
N 2900 1900 4100 1900 {lab=ovf}
N 4100 2030 4100 2080 {lab=ovd}
N 4100 2080 4200 2080 {lab=ovd}
N 4200 2180 4240 2180 {lab=ovd}
N 4200 2080 4200 2180 {lab=ovd}
N 4280 2150 4300 2150 {lab=gnd}
N 4300 2150 4300 2340 {lab=gnd}
N 4280 2210 4280 2340 {lab=gnd}
N 4280 2180 4280 2210 {lab=gnd}
N 4600 1060 4600 1170 {lab=vddc}
N 4600 1170 4600 1200 {lab=vddc}
N 4600 2210 4600 2340 {lab=gnd}
N 4600 2180 4600 2210 {lab=gnd}
N 4600 1230 4600 1350 {lab=ovdb}
N 4600 1350 4600 2150 {lab=ovdb}
N 4540 1200 4560 1200 {lab=ovd}
N 4540 1200 4540 2080 {lab=ovd}
N 4540 2080 4540 2180 {lab=ovd}
N 4540 2180 4560 2180 {lab=ovd}
N 4200 2080 4540 2080 {lab=ovd}
N 5000 1060 5000 1170 {lab=vddc}
N 5000 1170 5000 1200 {lab=vddc}
N 5300 1060 5300 1170 {lab=vddc}
N 5300 1170 5300 1200 {lab=vddc}
N 5000 1230 5000 1300 {lab=kickb}
N 5000 1300 5000 1540 {lab=kickb}
N 5000 1540 5000 1600 {lab=kickb}
N 5000 1600 5000 1820 {lab=kickb}
N 5300 1230 5300 1300 {lab=kickb}
N 5000 1300 5300 1300 {lab=kickb}
N 5000 1880 5000 2150 {lab=k1}
N 5000 1850 5008 1850 {lab=gnd}
N 5008 1850 5008 2340 {lab=gnd}
N 5000 2210 5000 2340 {lab=gnd}
N 5000 2180 5000 2210 {lab=gnd}
N 4940 1200 4960 1200 {lab=ovf}
N 4940 1200 4940 1850 {lab=ovf}
N 4940 1850 4940 1900 {lab=ovf}
N 4100 1900 4940 1900 {lab=ovf}
N 4940 1850 4960 1850 {lab=ovf}
N 4900 2180 4960 2180 {lab=ovdb}
N 4900 1350 4900 2180 {lab=ovdb}
N 4600 1350 4900 1350 {lab=ovdb}
N 5240 1200 5260 1200 {lab=ovdb}
N 5240 1200 5240 1350 {lab=ovdb}
N 4900 1350 5240 1350 {lab=ovdb}
N 5700 1060 5700 1170 {lab=vddc}
N 5700 1170 5700 1200 {lab=vddc}
N 5700 2210 5700 2340 {lab=gnd}
N 5700 2180 5700 2210 {lab=gnd}
N 5700 1230 5700 1700 {lab=kick}
N 5700 1700 5700 2150 {lab=kick}
N 5640 1200 5660 1200 {lab=kickb}
N 5640 1200 5640 1600 {lab=kickb}
N 5640 1600 5640 2180 {lab=kickb}
N 5640 2180 5660 2180 {lab=kickb}
N 5000 1600 5640 1600 {lab=kickb}
N 5700 1700 5780 1700 {lab=kick}
N 5000 1540 5000 1600 {lab=kickb}
N 6100 1060 6100 1170 {lab=vddc}
N 6100 1170 6100 1200 {lab=vddc}
N 6400 1060 6400 1170 {lab=vddc}
N 6400 1170 6400 1200 {lab=vddc}
N 6100 1230 6100 1300 {lab=enb}
N 6100 1300 6100 1600 {lab=enb}
N 6100 1600 6100 1750 {lab=enb}
N 6100 1750 6100 1820 {lab=enb}
N 6400 1230 6400 1300 {lab=enb}
N 6100 1300 6400 1300 {lab=enb}
N 6100 1880 6100 2150 {lab=g3}
N 6100 1850 6108 1850 {lab=gnd}
N 6108 1850 6108 2340 {lab=gnd}
N 6100 2210 6100 2340 {lab=gnd}
N 6100 2180 6100 2210 {lab=gnd}
N 6040 1200 6060 1200 {lab=refgood}
N 6040 1200 6040 1700 {lab=refgood}
N 6040 1700 6040 1850 {lab=refgood}
N 6040 1850 6060 1850 {lab=refgood}
N 5980 1700 6040 1700 {lab=refgood}
N 6000 2180 6060 2180 {lab=reg_en}
N 6320 1200 6360 1200 {lab=reg_en}
N 6800 1060 6800 1170 {lab=vddc}
N 6800 1170 6800 1200 {lab=vddc}
N 6800 2210 6800 2340 {lab=gnd}
N 6800 2180 6800 2210 {lab=gnd}
N 6800 1230 6800 1700 {lab=en}
N 6800 1700 6800 2150 {lab=en}
N 6740 1200 6760 1200 {lab=enb}
N 6740 1200 6740 1600 {lab=enb}
N 6740 1600 6740 2180 {lab=enb}
N 6740 2180 6760 2180 {lab=enb}
N 6100 1600 6740 1600 {lab=enb}
N 6800 1700 6880 1700 {lab=en}
N 7200 1060 7200 1170 {lab=vddc}
N 7200 1170 7200 1200 {lab=vddc}
N 7120 1200 7160 1200 {lab=en}
N 7200 1230 7200 1290 {lab=int}
N 7200 2210 7200 2340 {lab=gnd}
N 7200 2180 7200 2210 {lab=gnd}
N 7200 2110 7200 2150 {lab=x}
N 7560 2210 7560 2340 {lab=gnd}
N 7560 2180 7560 2210 {lab=gnd}
N 7560 2110 7560 2150 {lab=g2}
N 6100 1750 6160 1750 {lab=enb}
N 7140 2180 7160 2180 {lab=enb}
N 7140 2040 7140 2180 {lab=enb}
N 7140 2040 7500 2040 {lab=enb}
N 7500 2040 7500 2180 {lab=enb}
N 7500 2180 7520 2180 {lab=enb}
N 6160 1750 7140 1750 {lab=enb}
N 7140 1750 7140 2040 {lab=enb}
N -200 1060 220 1060 {lab=vddc}
N 220 1060 480 1060 {lab=vddc}
N 480 1060 1160 1060 {lab=vddc}
N 1160 1060 1520 1060 {lab=vddc}
N 1520 1060 1960 1060 {lab=vddc}
N 1960 1060 2040 1060 {lab=vddc}
N 2040 1060 2600 1060 {lab=vddc}
N 2600 1060 3680 1060 {lab=vddc}
N 3680 1060 4600 1060 {lab=vddc}
N 4600 1060 5000 1060 {lab=vddc}
N 5000 1060 5300 1060 {lab=vddc}
N 5300 1060 5700 1060 {lab=vddc}
N 5700 1060 6100 1060 {lab=vddc}
N 6100 1060 6400 1060 {lab=vddc}
N 6400 1060 6800 1060 {lab=vddc}
N 6800 1060 7200 1060 {lab=vddc}
N 7200 1060 7940 1060 {lab=vddc}
N -200 2340 228 2340 {lab=gnd}
N 228 2340 360 2340 {lab=gnd}
N 360 2340 472 2340 {lab=gnd}
N 472 2340 748 2340 {lab=gnd}
N 748 2340 780 2340 {lab=gnd}
N 780 2340 1160 2340 {lab=gnd}
N 1160 2340 1520 2340 {lab=gnd}
N 1520 2340 1960 2340 {lab=gnd}
N 1960 2340 2260 2340 {lab=gnd}
N 2260 2340 2600 2340 {lab=gnd}
N 2600 2340 2968 2340 {lab=gnd}
N 2968 2340 3320 2340 {lab=gnd}
N 3320 2340 4280 2340 {lab=gnd}
N 4280 2340 4300 2340 {lab=gnd}
N 4300 2340 4600 2340 {lab=gnd}
N 4600 2340 5000 2340 {lab=gnd}
N 5000 2340 5008 2340 {lab=gnd}
N 5008 2340 5700 2340 {lab=gnd}
N 5700 2340 6100 2340 {lab=gnd}
N 6100 2340 6108 2340 {lab=gnd}
N 6108 2340 6800 2340 {lab=gnd}
N 6800 2340 7200 2340 {lab=gnd}
N 7200 2340 7560 2340 {lab=gnd}
N 7560 2340 7940 2340 {lab=gnd}
N 320 2300 1120 2300 {lab=no}
