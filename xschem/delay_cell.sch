v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -140 -300 0 0 {name=p0 lab=in}
C {opin.sym} 2140 -80 0 0 {name=p1 lab=out}
C {opin.sym} 2140 200 0 0 {name=p8 lab=outb}
C {iopin.sym} -140 -480 0 0 {name=p2 lab=vddc}
C {iopin.sym} -140 -460 0 0 {name=p3 lab=gnd}
C {ipin.sym} -140 -440 0 0 {name=p4 lab=vbn}
C {ipin.sym} -140 340 0 0 {name=p5 lab=dly2}
C {ipin.sym} -140 600 0 0 {name=p6 lab=dly1}
C {ipin.sym} -140 860 0 0 {name=p7 lab=dly0}
T {The ramp is precharged to vddc while in is low and discharged by a 30 uA VBN mirror once in rises.} 200 -500 0 0 0.25 0.25 {}
T {MP5 trips once the ramp is 1.2 to 1.4 V below vddc, so the on-time does not follow vddc. The ramp capacitors} 200 -470 0 0 0.25 0.25 {}
T {are thick-oxide NMOS gates in inversion: their Cox rises on a fast die as the trip level falls.} 200 -440 0 0 0.25 0.25 {}
T {ramp} -60 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=vddc}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vddc}
T {precharge, ramp back to vddc in 2 ns} 110 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -40 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=gnd}
T {3x mirror, 30 uA discharge} 110 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=gnd}
T {wide, its drop would follow vddc} 110 100 0 0 0.2 0.2 {}
N 20 -170 20 -120 {lab=}
N 20 -120 20 -70 {lab=}
N 20 -10 20 40 {lab=}
N 20 40 20 90 {lab=}
N -140 -300 -60 -300 {lab=}
N -60 -300 1480 -300 {lab=}
N 1480 -300 1480 -200 {lab=}
N 1480 -200 1520 -200 {lab=}
N -60 -300 -60 -200 {lab=}
N -60 -200 -20 -200 {lab=}
N -60 -200 -60 120 {lab=}
N -60 120 -20 120 {lab=}
N -60 120 -60 220 {lab=}
N -60 220 1480 220 {lab=}
N 1480 220 1480 80 {lab=}
N 1480 80 1520 80 {lab=}
N 20 -120 600 -120 {lab=}
N 600 -120 760 -120 {lab=}
N 760 -120 980 -120 {lab=}
T {code caps} 160 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 280 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} 220 280 0 1 {name=l9 lab=vddc}
T {cap off: channel at vddc} 310 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 220 400 0 1 {name=l11 lab=gnd}
T {cap on: channel held at gnd} 310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 340 0 1 {name=MC2 l=1.75u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 340 0 0 {name=l12 lab=gnd}
T {4 units, bit 2} 640 320 0 0 0.2 0.2 {}
N -140 340 160 340 {lab=}
N 180 280 160 280 {lab=}
N 160 280 160 340 {lab=}
N 160 340 160 400 {lab=}
N 160 400 180 400 {lab=}
N 220 310 220 340 {lab=}
N 220 340 220 370 {lab=}
N 220 340 480 340 {lab=}
N 520 310 480 310 {lab=}
N 480 310 480 340 {lab=}
N 480 340 480 370 {lab=}
N 480 370 520 370 {lab=}
N 560 340 600 340 {lab=}
N 600 -120 600 340 {lab=}
C {lab_pin.sym} 220 340 0 1 {name=l13 lab=bot2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 540 0 0 {name=MP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l14 lab=vddc}
C {lab_pin.sym} 220 540 0 1 {name=l15 lab=vddc}
T {cap off: channel at vddc} 310 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 660 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l16 lab=gnd}
C {lab_pin.sym} 220 660 0 1 {name=l17 lab=gnd}
T {cap on: channel held at gnd} 310 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 600 0 1 {name=MC1 l=1.75u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 600 0 0 {name=l18 lab=gnd}
T {2 units, bit 1} 640 580 0 0 0.2 0.2 {}
N -140 600 160 600 {lab=}
N 180 540 160 540 {lab=}
N 160 540 160 600 {lab=}
N 160 600 160 660 {lab=}
N 160 660 180 660 {lab=}
N 220 570 220 600 {lab=}
N 220 600 220 630 {lab=}
N 220 600 480 600 {lab=}
N 520 570 480 570 {lab=}
N 480 570 480 600 {lab=}
N 480 600 480 630 {lab=}
N 480 630 520 630 {lab=}
N 560 600 600 600 {lab=}
N 600 340 600 600 {lab=}
C {lab_pin.sym} 220 600 0 1 {name=l19 lab=bot1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l20 lab=vddc}
C {lab_pin.sym} 220 800 0 1 {name=l21 lab=vddc}
T {cap off: channel at vddc} 310 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 920 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 220 920 0 1 {name=l23 lab=gnd}
T {cap on: channel held at gnd} 310 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 860 0 1 {name=MC0 l=1.75u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 860 0 0 {name=l24 lab=gnd}
T {1 unit, bit 0. The unit (3u x 1.75u) and the drawn ramp's 21 fF set 3'b100 at 9.4 ns at the switch gate} 640 840 0 0 0.2 0.2 {}
N -140 860 160 860 {lab=}
N 180 800 160 800 {lab=}
N 160 800 160 860 {lab=}
N 160 860 160 920 {lab=}
N 160 920 180 920 {lab=}
N 220 830 220 860 {lab=}
N 220 860 220 890 {lab=}
N 220 860 480 860 {lab=}
N 520 830 480 830 {lab=}
N 480 830 480 860 {lab=}
N 480 860 480 890 {lab=}
N 480 890 520 890 {lab=}
N 560 860 600 860 {lab=}
N 600 600 600 860 {lab=}
C {lab_pin.sym} 220 860 0 1 {name=l25 lab=bot0}
T {sense and gate} 960 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -120 0 0 {name=MP5 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l26 lab=vddc}
C {lab_pin.sym} 1020 -120 0 1 {name=l27 lab=vddc}
T {long, its overdrive offsets the threshold's} 1110 -150 0 0 0.2 0.2 {}
T {drift over temperature and process} 1110 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=gnd}
T {half unit, 5 uA trip current} 1110 -20 0 0 0.2 0.2 {}
N 1020 -90 1020 -60 {lab=}
N 1020 -60 1020 -30 {lab=}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -200 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=l31 lab=vddc}
C {lab_pin.sym} 1400 -200 0 1 {name=l32 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -200 0 0 {name=MP6 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -230 0 1 {name=l33 lab=vddc}
C {lab_pin.sym} 1560 -200 0 1 {name=l34 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -40 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -40 0 1 {name=l35 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 80 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 110 0 1 {name=l36 lab=gnd}
C {lab_pin.sym} 1560 80 0 1 {name=l37 lab=gnd}
T {nand} 1300 -270 0 0 0.2 0.2 {}
T {nand, weak: holds the reset until the comparator clears} 1460 -270 0 0 0.2 0.2 {}
T {nand, x on top} 1650 -60 0 0 0.2 0.2 {}
T {nand, in drops out fast} 1650 60 0 0 0.2 0.2 {}
N 1020 -60 1340 -60 {lab=}
N 1340 -60 1340 -200 {lab=}
N 1340 -200 1360 -200 {lab=}
N 1340 -60 1340 -40 {lab=}
N 1340 -40 1520 -40 {lab=}
N 1400 -170 1400 -120 {lab=}
N 1400 -120 1560 -120 {lab=}
N 1560 -170 1560 -120 {lab=}
N 1560 -120 1560 -70 {lab=}
N 1560 -10 1560 20 {lab=}
N 1560 20 1560 50 {lab=}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 -160 0 0 {name=MP8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -190 0 1 {name=l38 lab=vddc}
C {lab_pin.sym} 1860 -160 0 1 {name=l39 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 0 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 30 0 1 {name=l40 lab=gnd}
C {lab_pin.sym} 1860 0 0 1 {name=l41 lab=gnd}
T {drives two latch resets} 1800 -250 0 0 0.2 0.2 {}
N 1560 -120 1780 -120 {lab=}
N 1780 -120 1780 -160 {lab=}
N 1780 -160 1820 -160 {lab=}
N 1780 -120 1780 0 {lab=}
N 1780 0 1820 0 {lab=}
N 1860 -130 1860 -80 {lab=}
N 1860 -80 1860 -30 {lab=}
N 1860 -80 2040 -80 {lab=}
N 2040 -80 2140 -80 {lab=}
C {lab_pin.sym} 600 -120 0 1 {name=l43 lab=ramp}
C {lab_pin.sym} 20 40 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 1020 -60 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1560 20 0 1 {name=l47 lab=z}
N 1780 0 1780 200 {lab=outb}
N 1780 200 2040 200 {lab=outb}
N 2040 200 2140 200 {lab=outb}
T {y as outb: each latch's reset complement} 2130 240 0 0 0.2 0.2 {}
