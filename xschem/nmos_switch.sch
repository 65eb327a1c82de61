v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS active-diode switch} -180 -190 0 0 0.3 0.3 {}
C {iopin.sym} 600 -110 0 0 {name=p1 lab=ac}
C {ipin.sym} -160 0 0 0 {name=p2 lab=ng}
C {iopin.sym} -160 130 0 1 {name=p3 lab=pgnd}
C {iopin.sym} 600 170 0 0 {name=p4 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1 l=0.45u w=160u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {160u in 32 fingers: about 9.5 ohm at VGS 3.0 V,} 330 -20 0 0 0.2 0.2 {}
T {so the path stays near 21 ohm} 330 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 40 60 0 0 {name=RPD w=0.5u l=68u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {200 kohm: holds the gate off} -200 50 0 0 0.2 0.2 {}
T {while VDDC is too low to drive it} -200 70 0 0 0.2 0.2 {}
N 220 -30 220 -110 {lab=ac}
N 220 -110 600 -110 {lab=ac}
N -160 0 40 0 {lab=ng}
N 40 0 180 0 {lab=ng}
N 40 0 40 30 {lab=ng}
N 40 90 40 130 {lab=pgnd}
N -160 130 40 130 {lab=pgnd}
N 40 130 220 130 {lab=pgnd}
N 220 130 220 30 {lab=pgnd}
N 220 0 226 0 {lab=gnd}
N 226 0 226 60 {lab=gnd}
N 226 60 300 60 {lab=gnd}
N 300 60 300 170 {lab=gnd}
N 300 170 600 170 {lab=gnd}
