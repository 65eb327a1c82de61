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
T {first stage} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -160 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l4 lab=vddc}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vddc}
T {2x for rise-fall balance} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=a1}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=gnd}
T {small load on latch qb} 110 -20 0 0 0.2 0.2 {}
T {second stage} 340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -160 0 0 {name=MP2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l12 lab=vddc}
C {lab_pin.sym} 380 -160 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 420 -130 0 1 {name=l14 lab=a2}
C {lab_pin.sym} 420 -160 0 1 {name=l15 lab=vddc}
T {4x taper} 510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l16 lab=a2}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 420 30 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=gnd}
T {4x taper} 510 -20 0 0 0.2 0.2 {}
T {output stage} 740 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -160 0 0 {name=MP3 l=0.4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -190 0 1 {name=l20 lab=vddc}
C {lab_pin.sym} 780 -160 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 820 -130 0 1 {name=l22 lab=out}
C {lab_pin.sym} 820 -160 0 1 {name=l23 lab=vddc}
T {4x taper, 0.5 ns gate rise} 910 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l24 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l25 lab=a2}
C {lab_pin.sym} 820 30 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 820 0 0 1 {name=l27 lab=gnd}
T {4x taper, 0.35 ns gate fall} 910 -20 0 0 0.2 0.2 {}
T {route to the switch gate} 910 140 0 0 0.2 0.2 {}
