v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS active-diode switch} -160 -200 0 0 0.3 0.3 {}
T {160u in 32 fingers: about 9.5 ohm at VGS 3.0 V, so the path stays near 21 ohm} 120 -60 0 0 0.2 0.2 {}
C {iopin.sym} -140 -140 0 0 {name=p1 lab=ac}
C {ipin.sym} -140 -110 0 0 {name=p2 lab=ng}
C {iopin.sym} -140 -80 0 0 {name=p3 lab=pgnd}
C {iopin.sym} -140 -50 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=MN1 l=0.45u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=p5 lab=ac}
C {lab_pin.sym} 60 0 0 0 {name=p6 lab=ng}
C {lab_pin.sym} 100 30 0 1 {name=p7 lab=pgnd}
C {lab_pin.sym} 100 0 0 1 {name=p8 lab=gnd}
