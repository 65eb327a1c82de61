v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The ramp is precharged to vlim while in is low and discharged by a 30 uA VBN mirror once in rises.} -190 -560 0 0 0.25 0.25 {}
T {vlim rests at vddc; each volt below it takes about 4.7 ns off the on-time, down to 2.5 ns at 0.87 to 1.0 V below.} -190 -530 0 0 0.25 0.25 {}
T {Some 0.06 to 0.1 V further the precharge reaches MP5's trip level and the pulse collapses to the gates' delay.} -190 -500 0 0 0.25 0.25 {}
T {MP5 trips once the ramp is 1.2 to 1.4 V below vddc, so the on-time does not follow vddc. The ramp capacitors} -190 -470 0 0 0.25 0.25 {}
T {are thick-oxide NMOS gates in inversion: their Cox rises on a fast die as the trip level falls.} -190 -440 0 0 0.25 0.25 {}
T {ramp} -60 -380 0 0 0.3 0.3 {}
T {sense and gate} 260 -380 0 0 0.3 0.3 {}
T {y as outb: each latch's} 975 80 0 0 0.2 0.2 {}
T {reset complement} 975 98 0 0 0.2 0.2 {}
T {code caps} -160 200 0 0 0.3 0.3 {}
C {ipin.sym} -170 -260 0 0 {name=p0 lab=in}
C {opin.sym} 1100 -140 0 0 {name=p1 lab=out}
C {opin.sym} 1100 60 0 0 {name=p8 lab=outb}
C {iopin.sym} -170 -320 0 1 {name=p2 lab=vddc}
C {iopin.sym} -170 150 0 1 {name=p3 lab=gnd}
C {ipin.sym} -170 -40 0 0 {name=p4 lab=vbn}
C {ipin.sym} -170 350 0 0 {name=p5 lab=dly2}
C {ipin.sym} -170 580 0 0 {name=p6 lab=dly1}
C {ipin.sym} -170 810 0 0 {name=p7 lab=dly0}
C {ipin.sym} -170 -290 0 0 {name=p9 lab=vlim}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {precharge, ramp back} 30 -222 0 0 0.2 0.2 {}
T {to vlim in 2 ns} 30 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -40 0 0 {name=MN1 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {3x mirror, 30 uA discharge} 30 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, its drop would} 30 118 0 0 0.2 0.2 {}
T {follow vddc} 30 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 295 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cap off: channel at vddc} 35 287 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 405 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cap on: channel held at gnd} 35 397 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 350 0 1 {name=MC2 l=1.75u w=3u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
T {4 units, bit 2} 550 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 525 0 0 {name=MP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cap off: channel at vddc} 35 517 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 635 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cap on: channel held at gnd} 35 627 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 580 0 1 {name=MC1 l=1.75u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {2 units, bit 1} 550 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 755 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cap off: channel at vddc} 35 747 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 865 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {cap on: channel held at gnd} 35 857 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 810 0 1 {name=MC0 l=1.75u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {1 unit, bit 0. The unit (3u x 1.75u) and the drawn ramp's} 550 790 0 0 0.2 0.2 {}
T {21 fF set 3'b100 at 9.4 ns at the switch gate} 550 808 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 310 -260 0 0 {name=MP5 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, its overdrive} 340 -222 0 0 0.2 0.2 {}
T {offsets the threshold's} 340 -204 0 0 0.2 0.2 {}
T {drift over temperature} 340 -186 0 0 0.2 0.2 {}
T {and process} 340 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 310 -40 0 0 {name=MN6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half unit, 5 uA} 340 -2 0 0 0.2 0.2 {}
T {trip current} 340 16 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -260 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand} 570 -222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 730 -260 0 0 {name=MP6 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {nand, weak:} 760 -222 0 0 0.2 0.2 {}
T {holds the reset} 760 -204 0 0 0.2 0.2 {}
T {until the} 760 -186 0 0 0.2 0.2 {}
T {comparator clears} 760 -168 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -40 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, x on top} 570 -2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 80 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nand, in drops} 570 118 0 0 0.2 0.2 {}
T {out fast} 570 136 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -260 0 0 {name=MP8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives two} 970 -222 0 0 0.2 0.2 {}
T {latch resets} 970 -204 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 -40 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -170 -320 960 -320 {lab=vddc}
N -170 150 960 150 {lab=gnd}
N -170 -290 20 -290 {lab=vlim}
N 20 -260 50 -260 {lab=vddc}
N 50 -260 50 -320 {lab=vddc}
N 20 -230 20 -70 {lab=ramp}
N 20 -10 20 50 {lab=tail}
N 20 -40 26 -40 {lab=gnd}
N 26 -40 26 150 {lab=gnd}
N 20 80 20 110 {}
N 20 110 20 150 {lab=gnd}
N -170 -260 -20 -260 {lab=in}
N -170 -40 -20 -40 {lab=vbn}
N -60 80 -20 80 {lab=in}
N 20 -140 260 -140 {lab=ramp}
N 260 -140 260 -260 {lab=ramp}
N 260 -260 290 -260 {lab=ramp}
N 270 -40 290 -40 {lab=vbn}
N 330 -290 330 -320 {lab=vddc}
N 330 -260 330 -290 {}
N 330 -230 330 -70 {lab=x}
N 330 -40 330 -10 {}
N 330 -10 330 150 {lab=gnd}
N 330 -140 490 -140 {lab=x}
N 520 -260 490 -260 {lab=x}
N 490 -260 490 -40 {lab=x}
N 490 -40 520 -40 {lab=x}
N 560 -290 560 -320 {lab=vddc}
N 750 -290 750 -320 {lab=vddc}
N 560 -260 560 -290 {}
N 750 -260 750 -290 {}
N 670 -260 710 -260 {lab=in}
N 560 -230 560 -70 {lab=outb}
N 750 -230 750 -140 {lab=outb}
N 750 -140 560 -140 {lab=outb}
N 560 -10 560 50 {lab=z}
N 560 -40 566 -40 {lab=gnd}
N 566 -40 566 150 {lab=gnd}
N 560 80 560 110 {}
N 560 110 560 150 {lab=gnd}
N 480 80 520 80 {lab=in}
N 750 -140 890 -140 {lab=outb}
N 920 -260 890 -260 {lab=outb}
N 890 -260 890 -40 {lab=outb}
N 890 -40 920 -40 {lab=outb}
N 960 -290 960 -320 {lab=vddc}
N 960 -260 960 -290 {}
N 960 -40 960 -10 {}
N 960 -10 960 150 {lab=gnd}
N 960 -230 960 -70 {lab=out}
N 960 -140 1100 -140 {lab=out}
N 850 -140 850 60 {lab=outb}
N 850 60 1100 60 {lab=outb}
N 205 -140 205 200 {lab=ramp}
N 205 200 520 200 {lab=ramp}
N 520 200 520 810 {lab=ramp}
N -170 250 -60 250 {lab=vddc}
N -170 450 434 450 {lab=gnd}
N -60 265 -60 250 {lab=vddc}
N -60 435 -60 450 {lab=gnd}
N -60 295 -60 265 {}
N -60 405 -60 435 {}
N -100 295 -130 295 {lab=dly2}
N -130 295 -130 405 {lab=dly2}
N -130 405 -100 405 {lab=dly2}
N -170 350 -130 350 {lab=dly2}
N -60 325 -60 375 {lab=bot2}
N -60 350 345 350 {lab=bot2}
N 440 320 440 305 {lab=bot2}
N 440 305 345 305 {lab=bot2}
N 345 305 345 395 {lab=bot2}
N 345 395 440 395 {lab=bot2}
N 440 395 440 380 {lab=bot2}
N 440 350 434 350 {lab=gnd}
N 434 350 434 450 {lab=gnd}
N 480 350 520 350 {lab=ramp}
N -170 480 -60 480 {lab=vddc}
N -170 680 434 680 {lab=gnd}
N -60 495 -60 480 {lab=vddc}
N -60 665 -60 680 {lab=gnd}
N -60 525 -60 495 {}
N -60 635 -60 665 {}
N -100 525 -130 525 {lab=dly1}
N -130 525 -130 635 {lab=dly1}
N -130 635 -100 635 {lab=dly1}
N -170 580 -130 580 {lab=dly1}
N -60 555 -60 605 {lab=bot1}
N -60 580 345 580 {lab=bot1}
N 440 550 440 535 {lab=bot1}
N 440 535 345 535 {lab=bot1}
N 345 535 345 625 {lab=bot1}
N 345 625 440 625 {lab=bot1}
N 440 625 440 610 {lab=bot1}
N 440 580 434 580 {lab=gnd}
N 434 580 434 680 {lab=gnd}
N 480 580 520 580 {lab=ramp}
N -170 710 -60 710 {lab=vddc}
N -170 910 434 910 {lab=gnd}
N -60 725 -60 710 {lab=vddc}
N -60 895 -60 910 {lab=gnd}
N -60 755 -60 725 {}
N -60 865 -60 895 {}
N -100 755 -130 755 {lab=dly0}
N -130 755 -130 865 {lab=dly0}
N -130 865 -100 865 {lab=dly0}
N -170 810 -130 810 {lab=dly0}
N -60 785 -60 835 {lab=bot0}
N -60 810 345 810 {lab=bot0}
N 440 780 440 765 {lab=bot0}
N 440 765 345 765 {lab=bot0}
N 345 765 345 855 {lab=bot0}
N 345 855 440 855 {lab=bot0}
N 440 855 440 840 {lab=bot0}
N 440 810 434 810 {lab=gnd}
N 434 810 434 910 {lab=gnd}
N 480 810 520 810 {lab=ramp}
C {lab_wire.sym} 20 20 0 0 {name=l101 lab=tail}
C {lab_pin.sym} -60 80 0 0 {name=l102 lab=in}
C {lab_wire.sym} 150 -140 0 0 {name=l103 lab=ramp}
C {lab_pin.sym} 270 -40 0 0 {name=l104 lab=vbn}
C {lab_wire.sym} 440 -140 0 0 {name=l105 lab=x}
C {lab_pin.sym} 670 -260 0 0 {name=l106 lab=in}
C {lab_wire.sym} 560 20 0 0 {name=l107 lab=z}
C {lab_pin.sym} 480 80 0 0 {name=l108 lab=in}
C {lab_pin.sym} -170 250 0 0 {name=l109 lab=vddc}
C {lab_pin.sym} -170 450 0 0 {name=l110 lab=gnd}
C {lab_wire.sym} 320 350 0 0 {name=l111 lab=bot2}
C {lab_pin.sym} -170 480 0 0 {name=l112 lab=vddc}
C {lab_pin.sym} -170 680 0 0 {name=l113 lab=gnd}
C {lab_wire.sym} 320 580 0 0 {name=l114 lab=bot1}
C {lab_pin.sym} -170 710 0 0 {name=l115 lab=vddc}
C {lab_pin.sym} -170 910 0 0 {name=l116 lab=gnd}
C {lab_wire.sym} 320 810 0 0 {name=l117 lab=bot0}
