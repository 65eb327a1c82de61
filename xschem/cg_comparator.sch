v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -120 0 0 {name=p1 lab=ac}
C {iopin.sym} -480 -450 0 0 {name=p2 lab=vddc}
C {iopin.sym} -480 -470 0 0 {name=p3 lab=gnd}
C {ipin.sym} -480 -490 0 0 {name=p4 lab=vbn}
C {ipin.sym} -480 -150 0 0 {name=p5 lab=en}
C {opin.sym} -480 -180 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit, 10 uA} -60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 0 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bias enable} 180 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l4 lab=pb}
C {lab_pin.sym} 260 0 0 1 {name=l5 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS bias diode} 420 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 30 0 1 {name=l6 lab=pb}
C {lab_pin.sym} 460 0 0 0 {name=l7 lab=pb}
C {lab_pin.sym} 500 -30 0 1 {name=l8 lab=vddc}
C {lab_pin.sym} 500 0 0 1 {name=l9 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPOFF l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sources off when disabled} 660 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=pb}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vddc}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {enable inverter} 900 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=vddc}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {enable inverter, drives MNV and MNR} 1140 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA into MN1} 1380 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=vg}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vddc}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MN1 l=0.75u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W/L 0.4, large overdrive} 1620 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -30 0 1 {name=l21 lab=vg}
C {lab_pin.sym} 1660 0 0 0 {name=l22 lab=vg}
C {lab_pin.sym} 1700 30 0 1 {name=l23 lab=gnd}
C {lab_pin.sym} 1700 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 0 0 0 {name=MNV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears vg, MN2 off when disabled} 1860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -30 0 1 {name=l25 lab=vg}
C {lab_pin.sym} 1940 30 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 1940 0 0 1 {name=l27 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MP2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 uA, twice MP1 for gm} 2100 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 0 0 0 {name=l28 lab=pb}
C {lab_pin.sym} 2180 -30 0 1 {name=l29 lab=vddc}
C {lab_pin.sym} 2180 0 0 1 {name=l30 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MN2 l=0.5u w=1.7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {offset knob, k = 8.5, trips at 0.315 V} 2340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 0 0 0 {name=l31 lab=vg}
C {lab_pin.sym} 2420 0 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2640 0 0 0 {name=MPK l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {holds cmp high when disabled} 2580 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 -30 0 1 {name=l33 lab=vddc}
C {lab_pin.sym} 2660 0 0 1 {name=l34 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3360 0 0 0 {name=MPA l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wide, trips near VDDC - Vtp} 3300 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 -30 0 1 {name=l38 lab=vddc}
C {lab_pin.sym} 3380 0 0 1 {name=l39 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=MNA l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 2 uA sink} 3540 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 0 0 0 {name=l40 lab=vg}
C {lab_pin.sym} 3620 30 0 1 {name=l41 lab=gnd}
C {lab_pin.sym} 3620 0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 0 0 0 {name=MNR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds a low when disabled} 3780 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3860 30 0 1 {name=l43 lab=gnd}
C {lab_pin.sym} 3860 0 0 1 {name=l44 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 0 0 0 {name=MPG1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate, low threshold} 4020 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4100 -30 0 1 {name=l45 lab=vddc}
C {lab_pin.sym} 4100 0 0 1 {name=l46 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4320 0 0 0 {name=MPG2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate, forces out low} 4260 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4340 -30 0 1 {name=l47 lab=vddc}
C {lab_pin.sym} 4340 0 0 1 {name=l48 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 0 0 0 {name=MNG1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate stack} 4500 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4580 0 0 1 {name=l49 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 0 0 0 {name=MNG2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate stack} 4740 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 30 0 1 {name=l50 lab=gnd}
C {lab_pin.sym} 4820 0 0 1 {name=l51 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5040 0 0 0 {name=MPO l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives next-stage gates} 4980 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5060 -30 0 1 {name=l52 lab=vddc}
C {lab_pin.sym} 5060 0 0 1 {name=l53 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 5280 0 0 0 {name=MNO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output pull-down} 5220 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5300 30 0 1 {name=l54 lab=gnd}
C {lab_pin.sym} 5300 0 0 1 {name=l55 lab=gnd}
C {lab_wire.sym} 60 -210 0 0 {name=l56 lab=nb}
C {lab_wire.sym} 1060 -240 0 0 {name=l57 lab=enb}
C {lab_wire.sym} 2260 -270 0 0 {name=l58 lab=cmp}
C {lab_wire.sym} 3460 -300 0 0 {name=l59 lab=a}
C {lab_wire.sym} 4180 -330 0 0 {name=l60 lab=nx}
C {lab_wire.sym} 4660 -360 0 0 {name=l61 lab=st}
T {Mirrored bias is cut when en is low and out is forced low through the output gate.} -480 -560 0 0 0.25 0.25 {}
T {While disabled, vg is pulled to ground, cmp is held high and a low, so the comparator fires on re-enable only once ac falls through its trip point.} -480 -530 0 0 0.25 0.25 {}
N 20 -30 20 -210 {lab=nb}
N 220 0 180 0 {lab=en}
N 180 0 180 -150 {lab=en}
N 260 30 260 60 {lab=nb}
N 260 60 300 60 {lab=nb}
N 300 60 300 -210 {lab=nb}
N 700 0 660 0 {lab=en}
N 660 0 660 -150 {lab=en}
N 980 30 980 60 {lab=enb}
N 980 60 1020 60 {lab=enb}
N 1020 60 1020 -240 {lab=enb}
N 940 0 900 0 {lab=en}
N 900 0 900 -150 {lab=en}
N 1220 -30 1220 -240 {lab=enb}
N 1180 0 1140 0 {lab=en}
N 1140 0 1140 -150 {lab=en}
N 1900 0 1860 0 {lab=enb}
N 1860 0 1860 -240 {lab=enb}
N 2180 30 2180 60 {lab=cmp}
N 2180 60 2220 60 {lab=cmp}
N 2220 60 2220 -270 {lab=cmp}
N 2420 -30 2420 -270 {lab=cmp}
N 2420 30 2420 60 {lab=ac}
N 2420 60 2460 60 {lab=ac}
N 2460 60 2460 -120 {lab=ac}
N 2660 30 2660 60 {lab=cmp}
N 2660 60 2700 60 {lab=cmp}
N 2700 60 2700 -270 {lab=cmp}
N 2620 0 2580 0 {lab=en}
N 2580 0 2580 -150 {lab=en}
N 3380 30 3380 60 {lab=a}
N 3380 60 3420 60 {lab=a}
N 3420 60 3420 -300 {lab=a}
N 3340 0 3300 0 {lab=cmp}
N 3300 0 3300 -270 {lab=cmp}
N 3620 -30 3620 -300 {lab=a}
N 3860 -30 3860 -300 {lab=a}
N 3820 0 3780 0 {lab=enb}
N 3780 0 3780 -240 {lab=enb}
N 4100 30 4100 60 {lab=nx}
N 4100 60 4140 60 {lab=nx}
N 4140 60 4140 -330 {lab=nx}
N 4060 0 4020 0 {lab=a}
N 4020 0 4020 -300 {lab=a}
N 4340 30 4340 60 {lab=nx}
N 4340 60 4380 60 {lab=nx}
N 4380 60 4380 -330 {lab=nx}
N 4300 0 4260 0 {lab=en}
N 4260 0 4260 -150 {lab=en}
N 4580 -30 4580 -330 {lab=nx}
N 4540 0 4500 0 {lab=a}
N 4500 0 4500 -300 {lab=a}
N 4580 30 4580 60 {lab=st}
N 4580 60 4620 60 {lab=st}
N 4620 60 4620 -360 {lab=st}
N 4820 -30 4820 -360 {lab=st}
N 4780 0 4740 0 {lab=en}
N 4740 0 4740 -150 {lab=en}
N 5060 30 5060 60 {lab=out}
N 5060 60 5100 60 {lab=out}
N 5100 60 5100 -180 {lab=out}
N 5020 0 4980 0 {lab=nx}
N 4980 0 4980 -330 {lab=nx}
N 5300 -30 5300 -180 {lab=out}
N 5260 0 5220 0 {lab=nx}
N 5220 0 5220 -330 {lab=nx}
N -480 -120 2460 -120 {lab=ac}
N -480 -150 4740 -150 {lab=en}
N -480 -180 5300 -180 {lab=out}
N 20 -210 300 -210 {lab=nb}
N 1020 -240 3780 -240 {lab=enb}
N 2220 -270 3300 -270 {lab=cmp}
N 3420 -300 4500 -300 {lab=a}
N 4140 -330 5220 -330 {lab=nx}
N 4620 -360 4820 -360 {lab=st}
