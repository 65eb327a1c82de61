v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p0 lab=s}
C {ipin.sym} -300 -380 0 0 {name=p1 lab=r}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=en}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=bgood}
C {opin.sym} -300 -320 0 0 {name=p4 lab=q}
C {opin.sym} -300 -300 0 0 {name=p5 lab=qb}
C {iopin.sym} -300 -280 0 0 {name=p6 lab=vddc}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=gnd}
T {input inverters} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} -20 -160 0 0 {name=l9 lab=bgood}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=bgoodb}
C {lab_pin.sym} 20 -160 0 1 {name=l11 lab=vddc}
T {minimum, static} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=bgoodb}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=bgood}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=gnd}
T {minimum, static} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vddc}
C {lab_pin.sym} -20 160 0 0 {name=l17 lab=r}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=rb}
C {lab_pin.sym} 20 160 0 1 {name=l19 lab=vddc}
T {rb inverter} 110 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l20 lab=rb}
C {lab_pin.sym} -20 320 0 0 {name=l21 lab=r}
C {lab_pin.sym} 20 350 0 1 {name=l22 lab=gnd}
C {lab_pin.sym} 20 320 0 1 {name=l23 lab=gnd}
T {rb inverter} 110 300 0 0 0.2 0.2 {}
T {q = NOR(qb, r, bgoodb)} 340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=MP3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} 380 -160 0 0 {name=l25 lab=bgoodb}
C {lab_pin.sym} 420 -130 0 1 {name=l26 lab=q1}
C {lab_pin.sym} 420 -160 0 1 {name=l27 lab=vddc}
T {3-high stack, q rises 0.35 ns after qb} 510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l28 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l29 lab=r}
C {lab_pin.sym} 420 30 0 1 {name=l30 lab=q2}
C {lab_pin.sym} 420 0 0 1 {name=l31 lab=vddc}
T {3-high stack} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 160 0 0 {name=MP5 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l32 lab=q2}
C {lab_pin.sym} 380 160 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 420 190 0 1 {name=l34 lab=q}
C {lab_pin.sym} 420 160 0 1 {name=l35 lab=vddc}
T {qb input nearest the output} 510 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 320 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l36 lab=q}
C {lab_pin.sym} 380 320 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 420 350 0 1 {name=l38 lab=gnd}
C {lab_pin.sym} 420 320 0 1 {name=l39 lab=gnd}
T {minimum} 510 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l40 lab=q}
C {lab_pin.sym} 380 480 0 0 {name=l41 lab=r}
C {lab_pin.sym} 420 510 0 1 {name=l42 lab=gnd}
C {lab_pin.sym} 420 480 0 1 {name=l43 lab=gnd}
T {fast reset of q} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 640 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l44 lab=q}
C {lab_pin.sym} 380 640 0 0 {name=l45 lab=bgoodb}
C {lab_pin.sym} 420 670 0 1 {name=l46 lab=gnd}
C {lab_pin.sym} 420 640 0 1 {name=l47 lab=gnd}
T {minimum, static} 510 620 0 0 0.2 0.2 {}
T {qb = NOR(q, s.en.bgood.rb)} 740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l48 lab=qb}
C {lab_pin.sym} 780 -160 0 0 {name=l49 lab=s}
C {lab_pin.sym} 820 -130 0 1 {name=l50 lab=x1}
C {lab_pin.sym} 820 -160 0 1 {name=l51 lab=gnd}
T {s on top, about 0.3 ns to qb} 910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l52 lab=x1}
C {lab_pin.sym} 780 0 0 0 {name=l53 lab=en}
C {lab_pin.sym} 820 30 0 1 {name=l54 lab=x2}
C {lab_pin.sym} 820 0 0 1 {name=l55 lab=gnd}
T {4-high stack} 910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 160 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l56 lab=x2}
C {lab_pin.sym} 780 160 0 0 {name=l57 lab=bgood}
C {lab_pin.sym} 820 190 0 1 {name=l58 lab=x3}
C {lab_pin.sym} 820 160 0 1 {name=l59 lab=gnd}
T {4-high stack} 910 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 320 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 1 {name=l60 lab=x3}
C {lab_pin.sym} 780 320 0 0 {name=l61 lab=rb}
C {lab_pin.sym} 820 350 0 1 {name=l62 lab=gnd}
C {lab_pin.sym} 820 320 0 1 {name=l63 lab=gnd}
T {4-high stack} 910 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 480 0 0 {name=MN10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l64 lab=qb}
C {lab_pin.sym} 780 480 0 0 {name=l65 lab=q}
C {lab_pin.sym} 820 510 0 1 {name=l66 lab=gnd}
C {lab_pin.sym} 820 480 0 1 {name=l67 lab=gnd}
T {holds qb low, minimum} 910 460 0 0 0.2 0.2 {}
T {qb pull-up} 1140 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -160 0 0 {name=MP6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -190 0 1 {name=l68 lab=vddc}
C {lab_pin.sym} 1180 -160 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1220 -130 0 1 {name=l70 lab=y1}
C {lab_pin.sym} 1220 -160 0 1 {name=l71 lab=vddc}
T {series with the parallel group} 1310 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP7 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l72 lab=y1}
C {lab_pin.sym} 1180 0 0 0 {name=l73 lab=rb}
C {lab_pin.sym} 1220 30 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 1220 0 0 1 {name=l75 lab=vddc}
T {reset pull-up} 1310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 160 0 0 {name=MP8 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l76 lab=y1}
C {lab_pin.sym} 1180 160 0 0 {name=l77 lab=s}
C {lab_pin.sym} 1220 190 0 1 {name=l78 lab=qb}
C {lab_pin.sym} 1220 160 0 1 {name=l79 lab=vddc}
T {minimum} 1310 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=MP9 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l80 lab=y1}
C {lab_pin.sym} 1180 320 0 0 {name=l81 lab=en}
C {lab_pin.sym} 1220 350 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 1220 320 0 1 {name=l83 lab=vddc}
T {minimum} 1310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 480 0 0 {name=MP10 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l84 lab=y1}
C {lab_pin.sym} 1180 480 0 0 {name=l85 lab=bgood}
C {lab_pin.sym} 1220 510 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 1220 480 0 1 {name=l87 lab=vddc}
T {minimum} 1310 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 640 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 610 0 1 {name=l88 lab=qb}
C {lab_pin.sym} 1200 670 0 1 {name=l89 lab=gnd}
T {wire to the driver} 1310 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l90 lab=q}
C {lab_pin.sym} 1200 830 0 1 {name=l91 lab=gnd}
T {wire to the delay cell} 1310 780 0 0 0.2 0.2 {}
