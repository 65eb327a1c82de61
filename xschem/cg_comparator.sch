v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirrored bias is cut when en is low and out is forced low through the output gate.} -220 -360 0 0 0.25 0.25 {}
T {While disabled, vg is pulled to ground, cmp is held high and a low,} -220 -330 0 0 0.25 0.25 {}
T {so the comparator fires on re-enable only once ac falls through its trip point.} -220 -300 0 0 0.25 0.25 {}
T {bias and enable} -220 -240 0 0 0.3 0.3 {}
T {input stage} -220 360 0 0 0.3 0.3 {}
T {output} -220 870 0 0 0.3 0.3 {}
C {iopin.sym} -200 750 0 1 {name=p1 lab=ac}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vddc}
C {iopin.sym} -200 280 0 1 {name=p3 lab=gnd}
C {ipin.sym} -200 180 0 0 {name=p4 lab=vbn}
C {ipin.sym} -200 60 0 0 {name=p5 lab=en}
C {opin.sym} 1060 1090 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit, 10 uA} 30 218 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias enable} 30 98 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode} 30 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -100 0 0 {name=MPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources off when} 270 -62 0 0 0.2 0.2 {}
T {disabled} 270 -44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -100 0 0 {name=MPI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 550 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 60 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable inverter,} 550 98 0 0 0.2 0.2 {}
T {drives MNV and MNR} 550 116 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA into MN1} 30 538 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 660 0 0 {name=MN1 l=0.75u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 0.4, large} 30 698 0 0 0.2 0.2 {}
T {overdrive} 30 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 660 0 0 {name=MNV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears vg, MN2 off} 270 698 0 0 0.2 0.2 {}
T {when disabled} 270 716 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 500 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA, twice MP1} 510 538 0 0 0.2 0.2 {}
T {for gm} 510 556 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 660 0 0 {name=MN2 l=0.5u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {offset knob, k = 8.5,} 595 652 0 0 0.2 0.2 {}
T {trips at 0.315 V} 595 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 500 0 0 {name=MPK l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds cmp high} 835 492 0 0 0.2 0.2 {}
T {when disabled} 835 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1010 0 0 {name=MPA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, trips near} 30 1048 0 0 0.2 0.2 {}
T {VDDC - Vtp} 30 1066 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1170 0 0 {name=MNA l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 2 uA sink} 30 1208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 1170 0 0 {name=MNR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds a low} 250 1208 0 0 0.2 0.2 {}
T {when disabled} 250 1226 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 1010 0 0 {name=MPG1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate, low} 510 1048 0 0 0.2 0.2 {}
T {threshold} 510 1066 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 670 1010 0 0 {name=MPG2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate, forces} 700 1048 0 0 0.2 0.2 {}
T {out low} 700 1066 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1170 0 0 {name=MNG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate stack} 510 1208 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1290 0 0 {name=MNG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate stack} 510 1328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1010 0 0 {name=MPO l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives next-stage} 930 1048 0 0 0.2 0.2 {}
T {gates} 930 1066 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1170 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output pull-down} 930 1208 0 0 0.2 0.2 {}
N -200 -180 540 -180 {lab=vddc}
N -200 280 540 280 {lab=gnd}
N 20 -130 20 -180 {lab=vddc}
N 20 -100 20 -130 {}
N 20 -70 20 30 {lab=pb}
N -20 -100 -50 -100 {lab=pb}
N -50 -100 -50 -20 {lab=pb}
N -50 -20 20 -20 {lab=pb}
N 20 90 20 150 {lab=nb}
N 20 60 26 60 {lab=gnd}
N 26 60 26 280 {lab=gnd}
N 20 180 20 210 {}
N 20 210 20 280 {lab=gnd}
N -200 60 -20 60 {lab=en}
N -200 180 -20 180 {lab=vbn}
N 260 -130 260 -180 {lab=vddc}
N 260 -100 260 -130 {}
N 260 -70 260 -20 {lab=pb}
N 260 -20 20 -20 {lab=pb}
N 180 -100 220 -100 {lab=en}
N 540 -130 540 -180 {lab=vddc}
N 540 90 540 280 {lab=gnd}
N 540 -100 540 -130 {}
N 540 60 540 90 {}
N 540 -70 540 30 {lab=enb}
N 500 -100 470 -100 {lab=en}
N 470 -100 470 60 {lab=en}
N 470 60 500 60 {lab=en}
N 430 -20 470 -20 {lab=en}
N 540 -20 680 -20 {lab=enb}
N -200 420 740 420 {lab=vddc}
N -200 790 580 790 {lab=gnd}
N 20 470 20 420 {lab=vddc}
N 20 500 20 470 {}
N -60 500 -20 500 {lab=pb}
N 20 530 20 630 {lab=vg}
N -20 660 -50 660 {lab=vg}
N -50 660 -50 580 {lab=vg}
N -50 580 20 580 {lab=vg}
N 20 660 20 690 {}
N 20 690 20 790 {lab=gnd}
N 260 630 260 580 {lab=vg}
N 260 580 20 580 {lab=vg}
N 180 660 220 660 {lab=enb}
N 260 660 260 690 {}
N 260 690 260 790 {lab=gnd}
N 500 470 500 420 {lab=vddc}
N 500 500 500 470 {}
N 420 500 460 500 {lab=pb}
N 500 530 500 630 {lab=cmp}
N 260 580 430 580 {lab=vg}
N 430 580 430 660 {lab=vg}
N 430 660 460 660 {lab=vg}
N -200 750 500 750 {lab=ac}
N 500 750 500 690 {lab=ac}
N 500 660 506 660 {lab=gnd}
N 506 660 506 702 {lab=gnd}
N 506 702 580 702 {lab=gnd}
N 580 702 580 790 {lab=gnd}
N 740 470 740 420 {lab=vddc}
N 740 500 740 470 {}
N 660 500 700 500 {lab=en}
N 500 580 740 580 {lab=cmp}
N 740 580 740 530 {lab=cmp}
N 740 580 900 580 {lab=cmp}
N -200 930 920 930 {lab=vddc}
N -200 1370 920 1370 {lab=gnd}
N 20 980 20 930 {lab=vddc}
N 20 1010 20 980 {}
N -60 1010 -20 1010 {lab=cmp}
N 20 1040 20 1140 {lab=a}
N -60 1170 -20 1170 {lab=vg}
N 20 1170 20 1200 {}
N 20 1200 20 1370 {lab=gnd}
N 240 1140 240 1090 {lab=a}
N 240 1090 20 1090 {lab=a}
N 160 1170 200 1170 {lab=enb}
N 240 1170 240 1200 {}
N 240 1200 240 1370 {lab=gnd}
N 240 1090 430 1090 {lab=a}
N 460 1010 430 1010 {lab=a}
N 430 1010 430 1170 {lab=a}
N 430 1170 460 1170 {lab=a}
N 500 980 500 930 {lab=vddc}
N 690 980 690 930 {lab=vddc}
N 500 1010 500 980 {}
N 690 1010 690 980 {}
N 610 1010 650 1010 {lab=en}
N 500 1040 500 1140 {lab=nx}
N 690 1040 690 1090 {lab=nx}
N 690 1090 500 1090 {lab=nx}
N 500 1200 500 1260 {lab=st}
N 500 1170 506 1170 {lab=gnd}
N 506 1170 506 1370 {lab=gnd}
N 500 1290 500 1320 {}
N 500 1320 500 1370 {lab=gnd}
N 420 1290 460 1290 {lab=en}
N 920 980 920 930 {lab=vddc}
N 920 1200 920 1370 {lab=gnd}
N 920 1010 920 980 {}
N 920 1170 920 1200 {}
N 920 1040 920 1140 {lab=out}
N 880 1010 850 1010 {lab=nx}
N 850 1010 850 1170 {lab=nx}
N 850 1170 880 1170 {lab=nx}
N 690 1090 850 1090 {lab=nx}
N 920 1090 1060 1090 {lab=out}
C {lab_wire.sym} 20 120 0 0 {name=l101 lab=nb}
C {lab_wire.sym} 150 -20 0 0 {name=l102 lab=pb}
C {lab_pin.sym} 180 -100 0 0 {name=l103 lab=en}
C {lab_pin.sym} 430 -20 0 0 {name=l104 lab=en}
C {lab_wire.sym} 620 -20 0 0 {name=l105 lab=enb}
C {lab_pin.sym} -200 420 0 0 {name=l106 lab=vddc}
C {lab_pin.sym} -200 790 0 0 {name=l107 lab=gnd}
C {lab_pin.sym} -60 500 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 180 660 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 420 500 0 0 {name=l110 lab=pb}
C {lab_wire.sym} 360 580 0 0 {name=l111 lab=vg}
C {lab_pin.sym} 660 500 0 0 {name=l112 lab=en}
C {lab_wire.sym} 860 580 0 0 {name=l113 lab=cmp}
C {lab_pin.sym} -200 930 0 0 {name=l114 lab=vddc}
C {lab_pin.sym} -200 1370 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} -60 1010 0 0 {name=l116 lab=cmp}
C {lab_pin.sym} -60 1170 0 0 {name=l117 lab=vg}
C {lab_pin.sym} 160 1170 0 0 {name=l118 lab=enb}
C {lab_wire.sym} 350 1090 0 0 {name=l119 lab=a}
C {lab_pin.sym} 610 1010 0 0 {name=l120 lab=en}
C {lab_wire.sym} 500 1230 0 0 {name=l121 lab=st}
C {lab_pin.sym} 420 1290 0 0 {name=l122 lab=en}
C {lab_wire.sym} 800 1090 0 0 {name=l123 lab=nx}
