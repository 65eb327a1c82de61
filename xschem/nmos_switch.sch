v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -140 0 0 {name=p1 lab=ac}
C {ipin.sym} -140 0 0 0 {name=p2 lab=ng}
C {iopin.sym} 100 160 0 0 {name=p3 lab=pgnd}
C {iopin.sym} -140 -140 0 0 {name=p4 lab=gnd}
T {NMOS active-diode switch} -160 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 0 0 0 {name=MN1 l=0.45u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {160u in 32 fingers: about 9.5 ohm at VGS 3.0 V, so the path stays near 21 ohm} 130 -80 0 0 0.2 0.2 {}
N 100 -140 100 -30 {lab=ac}
N -140 0 0 0 {lab=ng}
N 0 0 60 0 {lab=ng}
C {sg13g2_pr/rhigh.sym} 0 60 0 0 {name=RPD w=0.5u l=68u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {200 kohm: holds the gate off} -170 100 0 0 0.2 0.2 {}
T {while VDDC is too low to drive it} -170 120 0 0 0.2 0.2 {}
N 0 0 0 30 {lab=ng}
N 0 90 0 120 {lab=pgnd}
N 0 120 100 120 {lab=pgnd}
N 100 30 100 120 {lab=pgnd}
N 100 120 100 160 {lab=pgnd}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=gnd}
