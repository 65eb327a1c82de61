v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p0 lab=in}
C {opin.sym} -300 -380 0 0 {name=p1 lab=out}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vddc}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=gnd}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=dly2}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=dly1}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=dly0}
T {ramp} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} -20 -160 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=ramp}
C {lab_pin.sym} 20 -160 0 1 {name=l11 lab=vddc}
T {precharge, ramp back to vddc in 1 ns} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=ramp}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=gnd}
T {2x mirror, 20 uA discharge} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 160 0 0 {name=MN2 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=tail}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=in}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 20 160 0 1 {name=l19 lab=gnd}
T {wide, its drop would follow vddc} 110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 320 0 0 {name=C1 model=cap_cmim w=3.7u l=3.7u m=2 spiceprefix=X}
C {lab_pin.sym} 0 290 0 1 {name=l20 lab=ramp}
C {lab_pin.sym} 0 350 0 1 {name=l21 lab=gnd}
T {fixed part, 2 units; 3.7u squares give about 1 ns a unit, so 3b100 holds the switch on about 8.5 ns at typical} 110 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 450 0 1 {name=l22 lab=ramp}
C {lab_pin.sym} 0 510 0 1 {name=l23 lab=gnd}
T {ramp wiring} 110 460 0 0 0.2 0.2 {}
T {code caps} 340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 400 -160 0 0 {name=C2 model=cap_cmim w=3.7u l=3.7u m=4 spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l24 lab=ramp}
C {lab_pin.sym} 400 -130 0 1 {name=l25 lab=bot2}
T {4 units, bit 2} 510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l26 lab=bot2}
C {lab_pin.sym} 380 0 0 0 {name=l27 lab=dly2}
C {lab_pin.sym} 420 30 0 1 {name=l28 lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l29 lab=gnd}
T {grounds the plate} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l30 lab=bot2}
C {lab_pin.sym} 380 160 0 0 {name=l31 lab=dly2}
C {lab_pin.sym} 420 190 0 1 {name=l32 lab=ramp}
C {lab_pin.sym} 420 160 0 1 {name=l33 lab=vddc}
T {shorts the unused cap} 510 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 320 0 0 {name=C3 model=cap_cmim w=3.7u l=3.7u m=2 spiceprefix=X}
C {lab_pin.sym} 400 290 0 1 {name=l34 lab=ramp}
C {lab_pin.sym} 400 350 0 1 {name=l35 lab=bot1}
T {2 units, bit 1} 510 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l36 lab=bot1}
C {lab_pin.sym} 380 480 0 0 {name=l37 lab=dly1}
C {lab_pin.sym} 420 510 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 420 480 0 1 {name=l39 lab=gnd}
T {grounds the plate} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 640 0 0 {name=MP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l40 lab=bot1}
C {lab_pin.sym} 380 640 0 0 {name=l41 lab=dly1}
C {lab_pin.sym} 420 670 0 1 {name=l42 lab=ramp}
C {lab_pin.sym} 420 640 0 1 {name=l43 lab=vddc}
T {shorts the unused cap} 510 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C4 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l44 lab=ramp}
C {lab_pin.sym} 400 830 0 1 {name=l45 lab=bot0}
T {1 unit, bit 0} 510 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 960 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l46 lab=bot0}
C {lab_pin.sym} 380 960 0 0 {name=l47 lab=dly0}
C {lab_pin.sym} 420 990 0 1 {name=l48 lab=gnd}
C {lab_pin.sym} 420 960 0 1 {name=l49 lab=gnd}
T {grounds the plate} 510 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1120 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1090 0 1 {name=l50 lab=bot0}
C {lab_pin.sym} 380 1120 0 0 {name=l51 lab=dly0}
C {lab_pin.sym} 420 1150 0 1 {name=l52 lab=ramp}
C {lab_pin.sym} 420 1120 0 1 {name=l53 lab=vddc}
T {shorts the unused cap} 510 1100 0 0 0.2 0.2 {}
T {sense and gate} 740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -160 0 0 {name=MP5 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l54 lab=vddc}
C {lab_pin.sym} 780 -160 0 0 {name=l55 lab=ramp}
C {lab_pin.sym} 820 -130 0 1 {name=l56 lab=x}
C {lab_pin.sym} 820 -160 0 1 {name=l57 lab=vddc}
T {wide for a sharp trip} 910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN6 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l58 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l60 lab=gnd}
C {lab_pin.sym} 820 0 0 1 {name=l61 lab=gnd}
T {10 uA trip current} 910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=MP6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l62 lab=vddc}
C {lab_pin.sym} 780 160 0 0 {name=l63 lab=in}
C {lab_pin.sym} 820 190 0 1 {name=l64 lab=y}
C {lab_pin.sym} 820 160 0 1 {name=l65 lab=vddc}
T {nand} 910 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l66 lab=vddc}
C {lab_pin.sym} 780 320 0 0 {name=l67 lab=x}
C {lab_pin.sym} 820 350 0 1 {name=l68 lab=y}
C {lab_pin.sym} 820 320 0 1 {name=l69 lab=vddc}
T {nand} 910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l70 lab=y}
C {lab_pin.sym} 780 480 0 0 {name=l71 lab=x}
C {lab_pin.sym} 820 510 0 1 {name=l72 lab=z}
C {lab_pin.sym} 820 480 0 1 {name=l73 lab=gnd}
T {nand, x on top} 910 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 640 0 0 {name=MN8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 610 0 1 {name=l74 lab=z}
C {lab_pin.sym} 780 640 0 0 {name=l75 lab=in}
C {lab_pin.sym} 820 670 0 1 {name=l76 lab=gnd}
C {lab_pin.sym} 820 640 0 1 {name=l77 lab=gnd}
T {nand, in drops out fast} 910 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MP8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l78 lab=vddc}
C {lab_pin.sym} 780 800 0 0 {name=l79 lab=y}
C {lab_pin.sym} 820 830 0 1 {name=l80 lab=out}
C {lab_pin.sym} 820 800 0 1 {name=l81 lab=vddc}
T {drives two latch resets} 910 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 960 0 0 {name=MN9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l82 lab=out}
C {lab_pin.sym} 780 960 0 0 {name=l83 lab=y}
C {lab_pin.sym} 820 990 0 1 {name=l84 lab=gnd}
C {lab_pin.sym} 820 960 0 1 {name=l85 lab=gnd}
T {drives two latch resets} 910 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1120 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l86 lab=out}
C {lab_pin.sym} 800 1150 0 1 {name=l87 lab=gnd}
T {route to both latches} 910 1100 0 0 0.2 0.2 {}
T {The ramp is precharged to vddc and discharged by a VBN mirror. It trips about 1 V below vddc,} -300 -560 0 0 0.25 0.25 {}
T {so the on-time does not follow vddc. The and-gate with in gives the fast reset.} -300 -530 0 0 0.25 0.25 {}
