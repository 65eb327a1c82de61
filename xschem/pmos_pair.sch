v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled PMOS pair} -160 -200 0 0 0.3 0.3 {}
T {440u: about 11.5 ohm at VSG 2.9 V, half of the 21 ohm path} 120 -60 0 0 0.2 0.2 {}
T {mirror of MP1} 420 -60 0 0 0.2 0.2 {}
C {iopin.sym} -140 -140 0 0 {name=p1 lab=ac_p}
C {iopin.sym} -140 -110 0 0 {name=p2 lab=ac_n}
C {iopin.sym} -140 -80 0 0 {name=p3 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 0 0 0 {name=MP1 l=0.4u w=440u ng=88 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=p4 lab=vout}
C {lab_pin.sym} 100 0 0 1 {name=p5 lab=vout}
C {lab_pin.sym} 60 0 0 0 {name=p6 lab=ac_n}
C {lab_pin.sym} 100 30 0 1 {name=p7 lab=ac_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 0 0 0 {name=MP2 l=0.4u w=440u ng=88 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=p8 lab=vout}
C {lab_pin.sym} 400 0 0 1 {name=p9 lab=vout}
C {lab_pin.sym} 360 0 0 0 {name=p10 lab=ac_p}
C {lab_pin.sym} 400 30 0 1 {name=p11 lab=ac_n}
