v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=ibias}
C {opin.sym} -300 -380 0 0 {name=p1 lab=vbn}
C {opin.sym} -300 -360 0 0 {name=p2 lab=bgood}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=vddc}
C {iopin.sym} -300 -320 0 0 {name=p4 lab=gnd}
T {reference} -60 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=gnd}
T {reference diode, 10 uA} 110 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R1 w=1u l=0.5u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} 0 30 0 1 {name=l10 lab=vbn}
T {joins vbn to ibias, about 13 ohm} 110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 0 190 0 1 {name=l12 lab=gnd}
T {0.5 pF, absorbs delay cell kicks} 110 140 0 0 0.2 0.2 {}
T {bias good} 340 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l13 lab=sense}
C {lab_pin.sym} 380 -160 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 420 -130 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 420 -160 0 1 {name=l16 lab=gnd}
T {1:1 copy of the reference} 510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l17 lab=vddc}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 420 30 0 1 {name=l19 lab=sense}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vddc}
T {sets a 1 to 4 uA trip} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 160 0 0 {name=C1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 130 0 1 {name=l21 lab=vddc}
C {lab_pin.sym} 400 190 0 1 {name=l22 lab=sense}
T {keeps sense at vddc on a cold ramp} 510 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 320 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 290 0 1 {name=l23 lab=vddc}
C {lab_pin.sym} 380 320 0 0 {name=l24 lab=sense}
C {lab_pin.sym} 420 350 0 1 {name=l25 lab=bgood}
C {lab_pin.sym} 420 320 0 1 {name=l26 lab=vddc}
T {weak, loses to MN3 at low vddc} 510 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 480 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l27 lab=bgood}
C {lab_pin.sym} 380 480 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 420 510 0 1 {name=l29 lab=gnd}
C {lab_pin.sym} 420 480 0 1 {name=l30 lab=gnd}
T {strong pull-down} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 640 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 610 0 1 {name=l31 lab=bgood}
C {lab_pin.sym} 400 670 0 1 {name=l32 lab=gnd}
T {route to all latches} 510 620 0 0 0.2 0.2 {}
T {A netlist cannot give one net two port names, so R1 joins vbn to ibias.} -300 -560 0 0 0.25 0.25 {}
