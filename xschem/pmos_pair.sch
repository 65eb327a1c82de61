v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled PMOS pair} -280 -180 0 0 0.3 0.3 {}
C {iopin.sym} -260 100 0 1 {name=p1 lab=ac_p}
C {iopin.sym} 480 130 0 0 {name=p2 lab=ac_n}
C {iopin.sym} 480 -100 0 0 {name=p3 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 1 {name=MP1 l=0.4u w=440u ng=88 m=1 model=sg13_hv_pmos spiceprefix=X}
T {440u: about 11.5 ohm at VSG 2.9 V,} -340 -72 0 0 0.2 0.2 {}
T {half of the 21 ohm path} -340 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2 l=0.4u w=440u ng=88 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror of MP1} 360 -8 0 0 0.2 0.2 {}
N -20 -100 480 -100 {lab=vout}
N -20 -30 -20 -100 {lab=vout}
N 260 -30 260 -100 {lab=vout}
N -20 0 -20 -30 {}
N 260 0 260 -30 {}
N -260 100 -20 100 {lab=ac_p}
N -20 100 160 100 {lab=ac_p}
N -20 30 -20 100 {lab=ac_p}
N 220 0 160 0 {lab=ac_p}
N 160 0 160 100 {lab=ac_p}
N 20 0 80 0 {lab=ac_n}
N 80 0 80 130 {lab=ac_n}
N 80 130 480 130 {lab=ac_n}
N 260 30 260 130 {lab=ac_n}
