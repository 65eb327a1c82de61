v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Substrate-PNP bandgap, about 1.19 V from 0.8 uA a branch. The amplifier compares the emitter of Q1} -100 -520 0 0 0.25 0.25 {}
T {with the top of R1 and drives the mirror gates pg; its NMOS pair works at the emitter level from about} -100 -490 0 0 0.25 0.25 {}
T {1.2 V of VDDC, so the core current is already right when MP3 leaves dropout at about 1.35 V.} -100 -460 0 0 0.25 0.25 {}
T {start-up} -20 -400 0 0 0.3 0.3 {}
T {core} 640 -400 0 0 0.3 0.3 {}
T {amplifier} 1520 -400 0 0 0.3 0.3 {}
T {refgood: VDDC headroom, then a short delay} 2700 -400 0 0 0.3 0.3 {}
C {iopin.sym} -100 -300 0 1 {name=p0 lab=vddc}
C {iopin.sym} -100 300 0 1 {name=p1 lab=gnd}
C {opin.sym} 4600 -100 0 0 {name=p2 lab=vref}
C {opin.sym} 4600 0 0 0 {name=p3 lab=refgood}
C {sg13g2_pr/cap_cmim.sym} 0 -230 0 0 {name=CK model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -200 0 0 {name=MPK l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 150 0 0 {name=MNK l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 0 {name=MS1 l=1u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=MP1 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -200 0 0 {name=MP2 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -200 0 0 {name=MP3 l=6u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/pnpMPA.sym} 660 150 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/pnpMPA.sym} 920 150 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=1u l=10u m=24}
C {sg13g2_pr/pnpMPA.sym} 1180 150 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=10u m=1}
C {sg13g2_pr/rppd.sym} 940 -40 0 0 {name=R1 w=0.5u l=200u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 -40 0 0 {name=R2 w=0.5u l=1196u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -240 0 0 {name=RTA w=0.5u l=392u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -150 0 0 {name=RTB w=0.5u l=70u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1560 -60 0 0 {name=RTC w=0.5u l=938u model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -150 0 0 {name=MPH l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -200 0 0 {name=MPT l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 150 0 0 {name=MNTD l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -200 0 0 {name=MPLB l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 -200 0 1 {name=MPLA l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 60 0 0 {name=MNA l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 60 0 1 {name=MNB l=3u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 220 0 0 {name=MNT l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 -200 0 0 {name=MPCB l=6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 220 0 0 {name=MNCB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2980 -200 0 0 {name=MPC1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 -200 0 1 {name=MPC2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 60 0 0 {name=MNC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 60 0 1 {name=MNC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 220 0 0 {name=MNCT l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -200 0 0 {name=MPDL l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -40 0 0 {name=MPG l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 150 0 0 {name=MND1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 150 0 0 {name=MND2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3980 150 0 0 {name=CD model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4180 -200 0 0 {name=MPI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 150 0 0 {name=MNI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -200 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 150 0 0 {name=MNI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.2 pF, lifts kick} -15 -250 0 1 0.2 0.2 {}
T {with the VDDC ramp} -15 -232 0 1 0.2 0.2 {}
T {weak DC pull-up} 210 -155 0 0 0.2 0.2 {}
T {releases kick once Q1} 210 195 0 0 0.2 0.2 {}
T {conducts; wide, so it} 210 213 0 0 0.2 0.2 {}
T {wins at slow_hot} 210 231 0 0 0.2 0.2 {}
T {pulls the mirror gates} 450 195 0 0 0.2 0.2 {}
T {down early in the ramp,} 450 213 0 0 0.2 0.2 {}
T {while VDDC bounds VSG} 450 231 0 0 0.2 0.2 {}
T {core mirror,} 690 -155 0 0 0.2 0.2 {}
T {about 0.8 uA} 690 -137 0 0 0.2 0.2 {}
T {matched to MP1} 950 -155 0 0 0.2 0.2 {}
T {output copy,} 1210 -155 0 0 0.2 0.2 {}
T {drain at vref} 1210 -137 0 0 0.2 0.2 {}
T {unit 1u x 10u} 690 190 0 0 0.2 0.2 {}
T {24 units:} 950 190 0 0 0.2 0.2 {}
T {dVBE 82 mV} 950 208 0 0 0.2 0.2 {}
T {unit, as Q1} 1210 190 0 0 0.2 0.2 {}
T {103 kohm: 0.8 uA} 925 -60 0 1 0.2 0.2 {}
T {from dVBE} 925 -42 0 1 0.2 0.2 {}
T {615 kohm: its ratio to} 1185 -60 0 1 0.2 0.2 {}
T {R1 sets the flat point} 1185 -42 0 1 0.2 0.2 {}
T {tail reference} 1545 -260 0 1 0.2 0.2 {}
T {from VDDC,} 1545 -242 0 1 0.2 0.2 {}
T {4.1 Mohm in all} 1545 -224 0 1 0.2 0.2 {}
T {tl sits a third of} 1545 -80 0 1 0.2 0.2 {}
T {the way down} 1545 -62 0 1 0.2 0.2 {}
T {shorts RTB while refgood is} 1730 -105 0 0 0.2 0.2 {}
T {high: 90 mV of hysteresis} 1730 -87 0 0 0.2 0.2 {}
T {adds a core copy, so} 1930 -155 0 0 0.2 0.2 {}
T {the tail follows} 1930 -137 0 0 0.2 0.2 {}
T {an overshoot} 1930 -119 0 0 0.2 0.2 {}
T {tail reference} 1930 195 0 0 0.2 0.2 {}
T {load at the} 2190 -155 0 0 0.2 0.2 {}
T {core density} 2190 -137 0 0 0.2 0.2 {}
T {load diode} 2430 -155 0 1 0.2 0.2 {}
T {pair at the emitter level, 120 um2 a device:} 2200 -40 0 0 0.2 0.2 {}
T {its offset reaches vref 6.3 times} 2200 -22 0 0 0.2 0.2 {}
T {tail, 0.4 to 0.8 uA} 2190 265 0 0 0.2 0.2 {}
T {core copy, 0.1 uA: the} 2750 -155 0 0 0.2 0.2 {}
T {comparator is biased} 2750 -137 0 0 0.2 0.2 {}
T {with the core} 2750 -119 0 0 0.2 0.2 {}
T {comparator tail} 3010 265 0 0 0.2 0.2 {}
T {co goes low once VDDC} 3020 -110 0 0 0.2 0.2 {}
T {clears vref by about 0.3 V} 3020 -92 0 0 0.2 0.2 {}
T {core copy charges dly:} 3550 -155 0 0 0.2 0.2 {}
T {about 0.2 us of delay} 3550 -137 0 0 0.2 0.2 {}
T {passes it while} 3550 5 0 0 0.2 0.2 {}
T {co is low} 3550 23 0 0 0.2 0.2 {}
T {clears dly while} 3550 195 0 0 0.2 0.2 {}
T {the core is off} 3550 213 0 0 0.2 0.2 {}
T {weak: off at the} 3790 195 0 0 0.2 0.2 {}
T {low level of co} 3790 213 0 0 0.2 0.2 {}
T {24 fF} 3965 130 0 1 0.2 0.2 {}
T {output} 4430 -155 0 0 0.2 0.2 {}
N 0 -260 0 -300 {lab=vddc}
N 200 -230 200 -300 {lab=vddc}
N 160 -200 140 -200 {lab=gnd}
N 200 -200 206 -200 {lab=vddc}
N 206 -200 206 -300 {lab=vddc}
N 200 180 200 300 {lab=gnd}
N 160 150 140 150 {lab=a}
N 200 150 206 150 {lab=gnd}
N 206 150 206 300 {lab=gnd}
N 200 -170 200 120 {lab=kick}
N 0 -200 0 -100 {lab=kick}
N 0 -100 200 -100 {lab=kick}
N 440 180 440 300 {lab=gnd}
N 440 150 446 150 {lab=gnd}
N 446 150 446 300 {lab=gnd}
N 440 120 440 80 {lab=pg}
N 400 150 320 150 {lab=kick}
N 320 150 320 -100 {lab=kick}
N 320 -100 200 -100 {lab=kick}
N 680 -230 680 -300 {lab=vddc}
N 640 -200 620 -200 {lab=pg}
N 680 -200 686 -200 {lab=vddc}
N 686 -200 686 -300 {lab=vddc}
N 940 -230 940 -300 {lab=vddc}
N 900 -200 880 -200 {lab=pg}
N 940 -200 946 -200 {lab=vddc}
N 946 -200 946 -300 {lab=vddc}
N 1200 -230 1200 -300 {lab=vddc}
N 1160 -200 1140 -200 {lab=pg}
N 1200 -200 1206 -200 {lab=vddc}
N 1206 -200 1206 -300 {lab=vddc}
N 640 150 620 150 {lab=gnd}
N 680 180 680 300 {lab=gnd}
N 900 150 880 150 {lab=gnd}
N 940 180 940 300 {lab=gnd}
N 1160 150 1140 150 {lab=gnd}
N 1200 180 1200 300 {lab=gnd}
N 680 -170 680 120 {lab=a}
N 940 -170 940 -70 {lab=b}
N 940 -10 940 120 {lab=e2}
N 1200 -170 1200 -70 {lab=vref}
N 1200 -10 1200 120 {lab=e3}
N 1560 -270 1560 -300 {lab=vddc}
N 1560 -210 1560 -180 {lab=ta}
N 1560 -120 1560 -90 {lab=tl}
N 1720 -180 1720 -195 {lab=ta}
N 1720 -195 1560 -195 {lab=ta}
N 1720 -120 1720 -105 {lab=tl}
N 1720 -105 1560 -105 {lab=tl}
N 1680 -150 1660 -150 {lab=rgb}
N 1720 -150 1726 -150 {lab=vddc}
N 1726 -150 1726 -168 {lab=vddc}
N 1920 -230 1920 -300 {lab=vddc}
N 1880 -200 1860 -200 {lab=pg}
N 1920 -200 1926 -200 {lab=vddc}
N 1926 -200 1926 -300 {lab=vddc}
N 1920 180 1920 300 {lab=gnd}
N 1920 150 1926 150 {lab=gnd}
N 1926 150 1926 300 {lab=gnd}
N 1920 -170 1920 120 {lab=bt}
N 1560 -30 1560 60 {lab=bt}
N 1560 60 1920 60 {lab=bt}
N 1880 150 1850 150 {lab=bt}
N 1850 150 1850 60 {lab=bt}
N 2180 -230 2180 -300 {lab=vddc}
N 2140 -200 2120 -200 {lab=n1}
N 2180 -200 2186 -200 {lab=vddc}
N 2186 -200 2186 -300 {lab=vddc}
N 2440 -230 2440 -300 {lab=vddc}
N 2440 -200 2434 -200 {lab=vddc}
N 2434 -200 2434 -300 {lab=vddc}
N 2480 -200 2500 -200 {lab=n1}
N 2500 -200 2500 -130 {lab=n1}
N 2500 -130 2440 -130 {lab=n1}
N 2180 -170 2180 30 {lab=pg}
N 2440 -170 2440 30 {lab=n1}
N 2140 60 2120 60 {lab=a}
N 2180 60 2186 60 {lab=gnd}
N 2186 60 2186 78 {lab=gnd}
N 2480 60 2500 60 {lab=b}
N 2440 60 2434 60 {lab=gnd}
N 2434 60 2434 78 {lab=gnd}
N 2180 90 2180 190 {lab=tail}
N 2440 90 2440 150 {lab=tail}
N 2440 150 2180 150 {lab=tail}
N 2180 250 2180 300 {lab=gnd}
N 2140 220 2120 220 {lab=bt}
N 2180 220 2186 220 {lab=gnd}
N 2186 220 2186 300 {lab=gnd}
N 2740 -230 2740 -300 {lab=vddc}
N 2700 -200 2680 -200 {lab=pg}
N 2740 -200 2746 -200 {lab=vddc}
N 2746 -200 2746 -300 {lab=vddc}
N 2740 250 2740 300 {lab=gnd}
N 2700 220 2680 220 {lab=cb}
N 2740 220 2746 220 {lab=gnd}
N 2746 220 2746 300 {lab=gnd}
N 2740 -170 2740 190 {lab=cb}
N 3000 -230 3000 -300 {lab=vddc}
N 2960 -200 2940 -200 {lab=cd}
N 3000 -200 3006 -200 {lab=vddc}
N 3006 -200 3006 -300 {lab=vddc}
N 3240 -230 3240 -300 {lab=vddc}
N 3280 -200 3300 -200 {lab=cd}
N 3240 -200 3234 -200 {lab=vddc}
N 3234 -200 3234 -300 {lab=vddc}
N 2960 60 2940 60 {lab=vref}
N 3000 60 3006 60 {lab=gnd}
N 3006 60 3006 78 {lab=gnd}
N 3280 60 3300 60 {lab=tl}
N 3240 60 3234 60 {lab=gnd}
N 3234 60 3234 78 {lab=gnd}
N 3000 -170 3000 30 {lab=cd}
N 3240 -170 3240 30 {lab=co}
N 3000 90 3000 190 {lab=ct}
N 3240 90 3240 150 {lab=ct}
N 3240 150 3000 150 {lab=ct}
N 3000 250 3000 300 {lab=gnd}
N 2960 220 2940 220 {lab=cb}
N 3000 220 3006 220 {lab=gnd}
N 3006 220 3006 300 {lab=gnd}
N 3540 -230 3540 -300 {lab=vddc}
N 3500 -200 3480 -200 {lab=pg}
N 3540 -200 3546 -200 {lab=vddc}
N 3546 -200 3546 -300 {lab=vddc}
N 3540 -170 3540 -70 {lab=dc}
N 3500 -40 3480 -40 {lab=co}
N 3540 -40 3546 -40 {lab=vddc}
N 3546 -40 3546 -58 {lab=vddc}
N 3540 -10 3540 120 {lab=dly}
N 3540 180 3540 300 {lab=gnd}
N 3500 150 3480 150 {lab=kick}
N 3540 150 3546 150 {lab=gnd}
N 3546 150 3546 300 {lab=gnd}
N 3780 180 3780 300 {lab=gnd}
N 3740 150 3720 150 {lab=co}
N 3780 150 3786 150 {lab=gnd}
N 3786 150 3786 300 {lab=gnd}
N 3780 120 3780 80 {lab=dly}
N 3780 80 3540 80 {lab=dly}
N 3980 120 3980 80 {lab=dly}
N 3980 80 3780 80 {lab=dly}
N 3980 180 3980 300 {lab=gnd}
N 4200 -230 4200 -300 {lab=vddc}
N 4160 -200 4140 -200 {lab=dly}
N 4200 -200 4206 -200 {lab=vddc}
N 4206 -200 4206 -300 {lab=vddc}
N 4200 180 4200 300 {lab=gnd}
N 4160 150 4140 150 {lab=dly}
N 4200 150 4206 150 {lab=gnd}
N 4206 150 4206 300 {lab=gnd}
N 4200 -170 4200 120 {lab=rgb}
N 4420 -230 4420 -300 {lab=vddc}
N 4380 -200 4360 -200 {lab=rgb}
N 4420 -200 4426 -200 {lab=vddc}
N 4426 -200 4426 -300 {lab=vddc}
N 4420 180 4420 300 {lab=gnd}
N 4380 150 4360 150 {lab=rgb}
N 4420 150 4426 150 {lab=gnd}
N 4426 150 4426 300 {lab=gnd}
N 4420 -170 4420 120 {lab=refgood}
N 4420 0 4600 0 {lab=refgood}
N 4540 -100 4600 -100 {lab=vref}
N -100 -300 4460 -300 {lab=vddc}
N -100 300 4460 300 {lab=gnd}
C {lab_pin.sym} 140 -200 0 0 {name=l101 lab=gnd}
C {lab_pin.sym} 140 150 0 0 {name=l102 lab=a}
C {lab_wire.sym} 200 -20 0 0 {name=l103 lab=kick}
C {lab_pin.sym} 440 80 0 0 {name=l104 lab=pg}
C {lab_pin.sym} 620 -200 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 880 -200 0 0 {name=l106 lab=pg}
C {lab_pin.sym} 1140 -200 0 0 {name=l107 lab=pg}
C {lab_pin.sym} 620 150 0 0 {name=l108 lab=gnd}
C {lab_pin.sym} 880 150 0 0 {name=l109 lab=gnd}
C {lab_pin.sym} 1140 150 0 0 {name=l110 lab=gnd}
C {lab_wire.sym} 680 -40 0 0 {name=l111 lab=a}
C {lab_wire.sym} 940 -120 0 0 {name=l112 lab=b}
C {lab_wire.sym} 940 60 0 0 {name=l113 lab=e2}
C {lab_wire.sym} 1200 -120 0 0 {name=l114 lab=vref}
C {lab_wire.sym} 1200 60 0 0 {name=l115 lab=e3}
C {lab_wire.sym} 1560 -195 0 0 {name=l116 lab=ta}
C {lab_wire.sym} 1560 -105 0 0 {name=l117 lab=tl}
C {lab_pin.sym} 1660 -150 0 0 {name=l118 lab=rgb}
C {lab_pin.sym} 1726 -168 0 1 {name=l119 lab=vddc}
C {lab_pin.sym} 1860 -200 0 0 {name=l120 lab=pg}
C {lab_wire.sym} 1920 0 0 0 {name=l121 lab=bt}
C {lab_pin.sym} 2120 -200 0 0 {name=l122 lab=n1}
C {lab_wire.sym} 2180 -140 0 0 {name=l123 lab=pg}
C {lab_wire.sym} 2440 -40 0 0 {name=l124 lab=n1}
C {lab_pin.sym} 2120 60 0 0 {name=l125 lab=a}
C {lab_pin.sym} 2186 78 0 1 {name=l126 lab=gnd}
C {lab_pin.sym} 2500 60 0 1 {name=l127 lab=b}
C {lab_pin.sym} 2434 78 0 0 {name=l128 lab=gnd}
C {lab_wire.sym} 2310 150 0 0 {name=l129 lab=tail}
C {lab_pin.sym} 2120 220 0 0 {name=l130 lab=bt}
C {lab_pin.sym} 2680 -200 0 0 {name=l131 lab=pg}
C {lab_pin.sym} 2680 220 0 0 {name=l132 lab=cb}
C {lab_wire.sym} 2740 0 0 0 {name=l133 lab=cb}
C {lab_pin.sym} 2940 -200 0 0 {name=l134 lab=cd}
C {lab_pin.sym} 3300 -200 0 1 {name=l135 lab=cd}
C {lab_pin.sym} 2940 60 0 0 {name=l136 lab=vref}
C {lab_pin.sym} 3006 78 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 3300 60 0 1 {name=l138 lab=tl}
C {lab_pin.sym} 3234 78 0 0 {name=l139 lab=gnd}
C {lab_wire.sym} 3000 -40 0 0 {name=l140 lab=cd}
C {lab_wire.sym} 3240 -40 0 0 {name=l141 lab=co}
C {lab_wire.sym} 3120 150 0 0 {name=l142 lab=ct}
C {lab_pin.sym} 2940 220 0 0 {name=l143 lab=cb}
C {lab_pin.sym} 3480 -200 0 0 {name=l144 lab=pg}
C {lab_wire.sym} 3540 -120 0 0 {name=l145 lab=dc}
C {lab_pin.sym} 3480 -40 0 0 {name=l146 lab=co}
C {lab_pin.sym} 3546 -58 0 1 {name=l147 lab=vddc}
C {lab_wire.sym} 3540 40 0 0 {name=l148 lab=dly}
C {lab_pin.sym} 3480 150 0 0 {name=l149 lab=kick}
C {lab_pin.sym} 3720 150 0 0 {name=l150 lab=co}
C {lab_pin.sym} 4140 -200 0 0 {name=l151 lab=dly}
C {lab_pin.sym} 4140 150 0 0 {name=l152 lab=dly}
C {lab_pin.sym} 4360 -200 0 0 {name=l153 lab=rgb}
C {lab_pin.sym} 4360 150 0 0 {name=l154 lab=rgb}
C {lab_wire.sym} 4200 -20 0 0 {name=l155 lab=rgb}
C {lab_pin.sym} 4540 -100 0 0 {name=l156 lab=vref}
