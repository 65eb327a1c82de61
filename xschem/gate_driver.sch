v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -70 -300 0 0 0.3 0.3 {}
T {second stage} 270 -300 0 0 0.3 0.3 {}
T {output stage} 610 -300 0 0 0.3 0.3 {}
T {route to the switch gate} 820 -25 0 0 0.2 0.2 {}
C {ipin.sym} -200 -40 0 0 {name=p0 lab=in}
C {opin.sym} 1000 -40 0 0 {name=p1 lab=out}
C {iopin.sym} -200 -220 0 1 {name=p2 lab=vddc}
C {iopin.sym} -200 140 0 1 {name=p3 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -110 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2x for rise-fall balance} 115 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 30 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small load on latch qb} 115 22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -110 0 0 {name=MP2 l=0.4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4x taper} 455 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 30 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4x taper} 455 22 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 -110 0 0 {name=MP3 l=0.4u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4x taper, 0.5 ns gate rise} 795 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 30 0 0 {name=MN3 l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4x taper, 0.35 ns gate fall} 795 22 0 0 0.2 0.2 {}
N -200 -220 700 -220 {lab=vddc}
N -200 140 700 140 {lab=gnd}
N 20 -140 20 -220 {lab=vddc}
N 20 60 20 140 {lab=gnd}
N 20 -110 20 -140 {}
N 20 30 20 60 {}
N 20 -80 20 -40 {lab=a1}
N 20 -40 20 0 {lab=a1}
N -20 -110 -50 -110 {lab=in}
N -50 -110 -50 30 {lab=in}
N -50 30 -20 30 {lab=in}
N -200 -40 -50 -40 {lab=in}
N 360 -140 360 -220 {lab=vddc}
N 360 60 360 140 {lab=gnd}
N 360 -110 360 -140 {}
N 360 30 360 60 {}
N 360 -80 360 -40 {lab=a2}
N 360 -40 360 0 {lab=a2}
N 320 -110 290 -110 {lab=a1}
N 290 -110 290 30 {lab=a1}
N 290 30 320 30 {lab=a1}
N 20 -40 290 -40 {lab=a1}
N 700 -140 700 -220 {lab=vddc}
N 700 60 700 140 {lab=gnd}
N 700 -110 700 -140 {}
N 700 30 700 60 {}
N 700 -80 700 -40 {lab=out}
N 700 -40 700 0 {lab=out}
N 660 -110 630 -110 {lab=a2}
N 630 -110 630 30 {lab=a2}
N 630 30 660 30 {lab=a2}
N 360 -40 630 -40 {lab=a2}
N 700 -40 1000 -40 {lab=out}
C {lab_wire.sym} 220 -40 0 0 {name=l101 lab=a1}
C {lab_wire.sym} 560 -40 0 0 {name=l102 lab=a2}
