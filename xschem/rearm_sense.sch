v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -480 -120 0 0 {name=p1 lab=ac}
C {iopin.sym} -480 -300 0 0 {name=p2 lab=vddc}
C {iopin.sym} -480 -320 0 0 {name=p3 lab=gnd}
C {opin.sym} -480 -150 0 0 {name=p4 lab=out}
C {ipin.sym} -480 -360 0 0 {name=p5 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 0.9 uA from VBN} -60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=gp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate line at VDDC - Vsg} 180 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 260 -30 0 1 {name=l7 lab=vddc}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=vddc}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MPM l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the diode current} 420 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=nd}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 500 -30 0 1 {name=l11 lab=vddc}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink mirror input} 660 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=nd}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=nd}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=gnd}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MPS l=1u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense, 9 times MPD: trips about 0.25 V below VDDC} 900 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 0 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNS l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter-current sink, sets the offset with MPS} 1140 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=nd}
C {lab_pin.sym} 1220 30 0 1 {name=l20 lab=gnd}
C {lab_pin.sym} 1220 0 0 1 {name=l21 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast release once ac falls below sn} 1380 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 30 0 1 {name=l22 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 0 0 0 {name=MP1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high threshold, quick release} 1860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 -30 0 1 {name=l24 lab=vddc}
C {lab_pin.sym} 1940 0 0 1 {name=l25 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, high threshold} 2100 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 30 0 1 {name=l26 lab=gnd}
C {lab_pin.sym} 2180 0 0 1 {name=l27 lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the arm latch} 2340 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 1 {name=l28 lab=vddc}
C {lab_pin.sym} 2420 0 0 1 {name=l29 lab=vddc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 0 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output pull-down} 2580 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 30 0 1 {name=l30 lab=gnd}
C {lab_pin.sym} 2660 0 0 1 {name=l31 lab=gnd}
C {lab_wire.sym} 1060 -180 0 0 {name=l32 lab=sn}
C {lab_wire.sym} 2020 -210 0 0 {name=l33 lab=snb}
T {MPS and MPD share the gate line gp, so out rises once ac is within about 0.25 V of VDDC.} -480 -400 0 0 0.25 0.25 {}
T {The body of MPS is on VDDC: with it on ac, the well swing kicked gp by more than a volt.} -480 -370 0 0 0.25 0.25 {}
N 980 30 980 60 {lab=sn}
N 980 60 1020 60 {lab=sn}
N 1020 60 1020 -180 {lab=sn}
N 980 -30 980 -120 {lab=ac}
N 1220 -30 1220 -180 {lab=sn}
N 1420 0 1380 0 {lab=ac}
N 1380 0 1380 -120 {lab=ac}
N 1460 -30 1460 -180 {lab=sn}
N 1460 0 1460 -30 {lab=sn}
N 1940 30 1940 60 {lab=snb}
N 1940 60 1980 60 {lab=snb}
N 1980 60 1980 -210 {lab=snb}
N 1900 0 1860 0 {lab=sn}
N 1860 0 1860 -180 {lab=sn}
N 2180 -30 2180 -210 {lab=snb}
N 2140 0 2100 0 {lab=sn}
N 2100 0 2100 -180 {lab=sn}
N 2420 30 2420 60 {lab=out}
N 2420 60 2460 60 {lab=out}
N 2460 60 2460 -150 {lab=out}
N 2380 0 2340 0 {lab=snb}
N 2340 0 2340 -210 {lab=snb}
N 2660 -30 2660 -150 {lab=out}
N 2620 0 2580 0 {lab=snb}
N 2580 0 2580 -210 {lab=snb}
N -480 -120 1380 -120 {lab=ac}
N -480 -150 2660 -150 {lab=out}
N 1020 -180 2100 -180 {lab=sn}
N 1980 -210 2580 -210 {lab=snb}
