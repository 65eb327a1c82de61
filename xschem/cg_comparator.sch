v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=ac}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vddc}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=gnd}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vbn}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=en}
C {opin.sym} -400 -100 0 0 {name=p6 lab=out}
T {Mirrored bias is cut when en is low and out is forced low through the output gate.} -400 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=gnd}
T {one VBN unit, 10 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l12 lab=en}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 420 0 0 1 {name=l14 lab=gnd}
T {bias enable} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=vddc}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vddc}
T {PMOS bias diode} 890 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=pb}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=vddc}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vddc}
T {sources off when disabled} 1290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vg}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=pb}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=vddc}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=vddc}
T {10 uA into MN1} 90 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=cmp}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=vddc}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=vddc}
T {20 uA, twice MP1 for gm} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MN1 l=0.5u w=0.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l31 lab=vg}
C {lab_pin.sym} 780 200 0 0 {name=l32 lab=vg}
C {lab_pin.sym} 820 230 0 1 {name=l33 lab=gnd}
C {lab_pin.sym} 820 200 0 1 {name=l34 lab=gnd}
T {small W/L, large overdrive} 890 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN2 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l35 lab=cmp}
C {lab_pin.sym} 1180 200 0 0 {name=l36 lab=vg}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=ac}
C {lab_pin.sym} 1220 200 0 1 {name=l38 lab=gnd}
T {offset knob, k = W2/W1} 1290 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MPK l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l43 lab=cmp}
C {lab_pin.sym} 380 400 0 0 {name=l44 lab=en}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=vddc}
C {lab_pin.sym} 420 400 0 1 {name=l46 lab=vddc}
T {weak keeper while disabled} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MPA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l47 lab=a}
C {lab_pin.sym} 780 400 0 0 {name=l48 lab=cmp}
C {lab_pin.sym} 820 370 0 1 {name=l49 lab=vddc}
C {lab_pin.sym} 820 400 0 1 {name=l50 lab=vddc}
T {wide, trips near VDDC - Vtp} 890 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNA l=2u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l51 lab=a}
C {lab_pin.sym} 1180 400 0 0 {name=l52 lab=vg}
C {lab_pin.sym} 1220 430 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 1220 400 0 1 {name=l54 lab=gnd}
T {about 2 uA sink} 1290 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 20 600 0 1 {name=l58 lab=gnd}
T {reset when disabled} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPI l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l59 lab=enb}
C {lab_pin.sym} 380 600 0 0 {name=l60 lab=en}
C {lab_pin.sym} 420 570 0 1 {name=l61 lab=vddc}
C {lab_pin.sym} 420 600 0 1 {name=l62 lab=vddc}
T {enable inverter} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l63 lab=enb}
C {lab_pin.sym} 780 600 0 0 {name=l64 lab=en}
C {lab_pin.sym} 820 630 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 820 600 0 1 {name=l66 lab=gnd}
T {enable inverter} 890 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MPG1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=nx}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=a}
C {lab_pin.sym} 1220 570 0 1 {name=l69 lab=vddc}
C {lab_pin.sym} 1220 600 0 1 {name=l70 lab=vddc}
T {gate, low threshold} 1290 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPG2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=nx}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=en}
C {lab_pin.sym} 20 770 0 1 {name=l73 lab=vddc}
C {lab_pin.sym} 20 800 0 1 {name=l74 lab=vddc}
T {gate, forces out low} 90 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MNG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l75 lab=nx}
C {lab_pin.sym} 380 800 0 0 {name=l76 lab=a}
C {lab_pin.sym} 420 830 0 1 {name=l77 lab=st}
C {lab_pin.sym} 420 800 0 1 {name=l78 lab=gnd}
T {gate stack} 490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MNG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l79 lab=st}
C {lab_pin.sym} 780 800 0 0 {name=l80 lab=en}
C {lab_pin.sym} 820 830 0 1 {name=l81 lab=gnd}
C {lab_pin.sym} 820 800 0 1 {name=l82 lab=gnd}
T {gate stack} 890 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPO l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l83 lab=out}
C {lab_pin.sym} 1180 800 0 0 {name=l84 lab=nx}
C {lab_pin.sym} 1220 770 0 1 {name=l85 lab=vddc}
C {lab_pin.sym} 1220 800 0 1 {name=l86 lab=vddc}
T {drives next-stage gates} 1290 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l87 lab=out}
C {lab_pin.sym} -20 1000 0 0 {name=l88 lab=nx}
C {lab_pin.sym} 20 1030 0 1 {name=l89 lab=gnd}
C {lab_pin.sym} 20 1000 0 1 {name=l90 lab=gnd}
T {output pull-down} 90 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l91 lab=cmp}
C {lab_pin.sym} 0 1230 0 1 {name=l92 lab=gnd}
T {cmp wiring} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l93 lab=vg}
C {lab_pin.sym} 400 1230 0 1 {name=l94 lab=gnd}
T {vg wiring} 440 1190 0 0 0.2 0.2 {}
