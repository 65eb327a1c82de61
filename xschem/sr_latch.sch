v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reset-dominant SR latch: q = NOR(qb, r, clr), qb = NOT(q + s g rb)} -120 -620 0 0 0.3 0.3 {}
T {r and rb come from the delay cell, clr from bias-good} -120 -580 0 0 0.2 0.2 {}
T {q = NOR(qb, r, clr)} 230 -520 0 0 0.3 0.3 {}
T {qb = NOT(q + s g rb)} 230 200 0 0 0.3 0.3 {}
C {ipin.sym} -100 660 0 0 {name=p3 lab=s}
C {ipin.sym} -100 760 0 0 {name=p4 lab=g}
C {ipin.sym} -100 -270 0 0 {name=p2 lab=r}
C {ipin.sym} -100 480 0 0 {name=p5 lab=rb}
C {ipin.sym} -100 -370 0 0 {name=p1 lab=clr}
C {opin.sym} 1080 -80 0 0 {name=p6 lab=q}
C {opin.sym} 1080 570 0 0 {name=p7 lab=qb}
C {iopin.sym} -100 -450 0 1 {name=p8 lab=vddc}
C {iopin.sym} -100 140 0 1 {name=p9 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -370 0 0 {name=MP3 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 415 -378 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -270 0 0 {name=MP4 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 415 -278 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -170 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3-high stack onto 35 fF of wire} 415 -178 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, holds q low} 330 78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 40 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {reset pulls q and} 550 78 0 0 0.2 0.2 {}
T {its wire low fast} 550 96 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 40 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, static clear} 770 78 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 340 0 0 {name=MP6 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in series with the set inputs, wide for qb's wire} 415 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 480 0 0 {name=MP7 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {rb, restores qb} 330 518 0 0 0.2 0.2 {}
T {after reset} 330 536 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MP8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts qb once s falls} 550 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 480 0 0 {name=MP9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {lifts qb once g falls} 770 518 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 660 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum, holds qb low} 910 698 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 660 0 0 {name=MN6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three, sets in 0.5 ns} 415 652 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three} 415 752 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 860 0 0 {name=MN9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {set stack of three, blocked during reset} 415 852 0 0 0.2 0.2 {}
N 320 -340 320 -300 {}
N 320 -240 320 -200 {}
N 320 370 320 410 {}
N 320 410 320 450 {}
N 320 410 760 410 {}
N 760 410 760 450 {}
N 540 410 540 450 {}
N 320 690 320 730 {}
N 320 790 320 830 {}
N -100 -450 326 -450 {lab=vddc}
N -100 140 760 140 {lab=gnd}
N 320 -400 320 -450 {lab=vddc}
N 320 -370 320 -400 {}
N 320 -170 326 -170 {lab=vddc}
N 326 -170 326 -450 {lab=vddc}
N 320 -270 326 -270 {lab=vddc}
N -100 -370 280 -370 {lab=clr}
N -100 -270 280 -270 {lab=r}
N 240 -170 280 -170 {lab=qb}
N 320 -140 320 -80 {lab=q}
N 320 -80 320 10 {lab=q}
N 320 -80 1080 -80 {lab=q}
N 540 10 540 -80 {lab=q}
N 760 10 760 -80 {lab=q}
N 320 40 320 70 {}
N 320 70 320 140 {lab=gnd}
N 240 40 280 40 {lab=qb}
N 540 40 540 70 {}
N 540 70 540 140 {lab=gnd}
N 460 40 500 40 {lab=r}
N 760 40 760 70 {}
N 760 70 760 140 {lab=gnd}
N 680 40 720 40 {lab=clr}
N -100 260 766 260 {lab=vddc}
N -100 960 900 960 {lab=gnd}
N 320 310 320 260 {lab=vddc}
N 320 340 320 310 {}
N 240 340 280 340 {lab=q}
N 320 480 326 480 {lab=vddc}
N 326 480 326 260 {lab=vddc}
N 320 510 320 570 {lab=qb}
N 540 480 546 480 {lab=vddc}
N 546 480 546 260 {lab=vddc}
N 540 510 540 570 {lab=qb}
N 460 480 500 480 {lab=s}
N 760 480 766 480 {lab=vddc}
N 766 480 766 260 {lab=vddc}
N 760 510 760 570 {lab=qb}
N 680 480 720 480 {lab=g}
N 320 570 1080 570 {lab=qb}
N -100 480 280 480 {lab=rb}
N 320 630 320 570 {lab=qb}
N 900 630 900 570 {lab=qb}
N 900 660 900 690 {}
N 900 690 900 960 {lab=gnd}
N 820 660 860 660 {lab=q}
N 320 660 326 660 {lab=gnd}
N 326 660 326 960 {lab=gnd}
N 320 760 326 760 {lab=gnd}
N 320 860 320 890 {}
N 320 890 320 960 {lab=gnd}
N -100 660 280 660 {lab=s}
N -100 760 280 760 {lab=g}
N 240 860 280 860 {lab=rb}
C {lab_pin.sym} 240 -170 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 240 40 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 460 40 0 0 {name=l103 lab=r}
C {lab_pin.sym} 680 40 0 0 {name=l104 lab=clr}
C {lab_pin.sym} -100 260 0 0 {name=l105 lab=vddc}
C {lab_pin.sym} -100 960 0 0 {name=l106 lab=gnd}
C {lab_pin.sym} 240 340 0 0 {name=l107 lab=q}
C {lab_pin.sym} 460 480 0 0 {name=l108 lab=s}
C {lab_pin.sym} 680 480 0 0 {name=l109 lab=g}
C {lab_pin.sym} 820 660 0 0 {name=l110 lab=q}
C {lab_pin.sym} 240 860 0 0 {name=l111 lab=rb}
