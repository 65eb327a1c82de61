v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 380 0 0 {name=p3 lab=s}
C {ipin.sym} -100 420 0 0 {name=p4 lab=g}
C {ipin.sym} -100 -200 0 0 {name=p2 lab=r}
C {ipin.sym} -100 460 0 0 {name=p5 lab=rb}
C {ipin.sym} -100 -300 0 0 {name=p1 lab=clr}
C {opin.sym} 1260 100 0 0 {name=p6 lab=q}
C {opin.sym} 1260 -120 0 0 {name=p7 lab=qb}
C {iopin.sym} -100 -420 0 0 {name=p8 lab=vddc}
C {iopin.sym} -100 -390 0 0 {name=p9 lab=gnd}
T {Reset-dominant SR latch: q = NOR(qb, r, clr), qb = NOT(q + s g rb)} -100 -520 0 0 0.3 0.3 {}
T {r and rb come from the delay cell, clr from bias-good} -100 -480 0 0 0.2 0.2 {}
T {q = NOR(qb, r, clr)} 160 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 250 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 250 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 250 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, holds q low} 250 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 60 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset pulls q and its wire low fast} 370 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, static clear} 490 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -330 0 1 {name=l10 lab=vddc}
C {lab_pin.sym} 220 -300 0 1 {name=l11 lab=vddc}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vddc}
C {lab_pin.sym} 220 -100 0 1 {name=l13 lab=vddc}
C {lab_pin.sym} 220 90 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 340 90 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 340 60 0 1 {name=l17 lab=gnd}
C {lab_pin.sym} 460 90 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 460 60 0 1 {name=l19 lab=gnd}
N 220 -270 220 -230 {}
N 220 -170 220 -130 {}
N 220 -70 220 -40 {lab=q}
N 220 -40 220 30 {lab=q}
N 220 -40 340 -40 {lab=q}
N 340 -40 340 30 {lab=q}
N 340 -40 460 -40 {lab=q}
N 460 -40 460 30 {lab=q}
N 460 -40 600 -40 {lab=q}
N -100 -300 120 -300 {lab=clr}
N 120 -300 180 -300 {lab=clr}
N -100 -200 100 -200 {lab=r}
N 100 -200 180 -200 {lab=r}
N 120 -300 120 200 {lab=clr}
N 120 200 400 200 {lab=clr}
N 400 200 400 60 {lab=clr}
N 400 60 420 60 {lab=clr}
N 100 -200 100 220 {lab=r}
N 100 220 280 220 {lab=r}
N 280 220 280 60 {lab=r}
N 280 60 300 60 {lab=r}
C {lab_pin.sym} 180 -100 0 0 {name=l20 lab=qb}
C {lab_pin.sym} 180 60 0 0 {name=l21 lab=qb}
T {qb = NOT(q + s g rb)} 660 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -300 0 0 {name=MP6 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in series with the set inputs, wide for qb's wire} 750 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -180 0 0 {name=MP7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {rb, restores qb after reset} 750 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -180 0 0 {name=MP8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts qb once s falls} 870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -180 0 0 {name=MP9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts qb once g falls} 990 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, holds qb low} 750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three, sets in 0.5 ns} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 100 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three} 890 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three, blocked during reset} 890 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -330 0 1 {name=l22 lab=vddc}
C {lab_pin.sym} 720 -300 0 1 {name=l23 lab=vddc}
C {lab_pin.sym} 720 -180 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} 840 -180 0 1 {name=l25 lab=vddc}
C {lab_pin.sym} 960 -180 0 1 {name=l26 lab=vddc}
C {lab_pin.sym} 720 30 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 860 230 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 720 0 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 860 0 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 860 100 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 860 200 0 1 {name=l32 lab=gnd}
N 720 -270 720 -240 {lab=y1}
N 720 -240 720 -210 {lab=y1}
N 720 -240 840 -240 {lab=y1}
N 840 -240 840 -210 {lab=y1}
N 840 -240 960 -240 {lab=y1}
N 960 -240 960 -210 {lab=y1}
N 720 -150 720 -120 {lab=qb}
N 840 -150 840 -120 {lab=qb}
N 960 -150 960 -120 {lab=qb}
N 720 -120 840 -120 {lab=qb}
N 840 -120 860 -120 {lab=qb}
N 860 -120 960 -120 {lab=qb}
N 960 -120 1120 -120 {lab=qb}
N 1120 -120 1260 -120 {lab=qb}
N 720 -120 720 -30 {lab=qb}
N 860 -120 860 -30 {lab=qb}
N 860 30 860 70 {}
N 860 130 860 170 {}
N 600 -40 600 -300 {lab=q}
N 600 -300 680 -300 {lab=q}
N 600 -40 600 0 {lab=q}
N 600 0 680 0 {lab=q}
N 600 -40 1000 -40 {lab=q}
N 1000 -40 1000 100 {lab=q}
N 1000 100 1180 100 {lab=q}
N 1180 100 1260 100 {lab=q}
N -100 380 780 380 {lab=s}
N 780 380 780 0 {lab=s}
N 780 0 820 0 {lab=s}
N 780 0 780 -180 {lab=s}
N 780 -180 800 -180 {lab=s}
N -100 420 800 420 {lab=g}
N 800 420 800 100 {lab=g}
N 800 100 820 100 {lab=g}
N 800 420 900 420 {lab=g}
N 900 420 900 -180 {lab=g}
N 900 -180 920 -180 {lab=g}
N -100 460 660 460 {lab=rb}
N 660 460 820 460 {lab=rb}
N 820 460 820 200 {lab=rb}
N 660 460 660 -180 {lab=rb}
N 660 -180 680 -180 {lab=rb}
