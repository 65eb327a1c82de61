v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPS and MPD share the gate line gp, so out rises once ac is within about 0.25 V of VDDC.} -240 -380 0 0 0.25 0.25 {}
T {The body of MPS is on VDDC: with it on ac, the well swing kicked gp by more than a volt.} -240 -350 0 0 0.25 0.25 {}
T {sense} -240 -290 0 0 0.3 0.3 {}
T {output} -240 230 0 0 0.3 0.3 {}
C {iopin.sym} -220 -170 0 1 {name=p1 lab=ac}
C {iopin.sym} -220 -230 0 1 {name=p2 lab=vddc}
C {iopin.sym} -220 190 0 1 {name=p3 lab=gnd}
C {opin.sym} 1000 410 0 0 {name=p4 lab=out}
C {ipin.sym} -220 70 0 0 {name=p5 lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 70 0 0 {name=MNB l=4u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {about 0.9 uA from VBN} 30 108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -90 0 0 {name=MPD l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate line at VDDC - Vsg} 30 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -90 0 0 {name=MPM l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copy of the diode current} 270 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 70 0 0 {name=MND l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {sink mirror input} 270 108 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -90 0 0 {name=MPS l=1u w=2.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {sense, 9 times MPD: trips} 510 -52 0 0 0.2 0.2 {}
T {about 0.25 V below VDDC} 510 -34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 70 0 0 {name=MNS l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quarter-current sink,} 510 108 0 0 0.2 0.2 {}
T {sets the offset with MPS} 510 126 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 30 0 0 {name=MPF l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast release once} 730 68 0 0 0.2 0.2 {}
T {ac falls below sn} 730 86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MP1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {high threshold, quick release} 115 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MN1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, high threshold} 115 472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 340 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drives the arm latch} 455 332 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 480 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {output pull-down} 455 472 0 0 0.2 0.2 {}
N -220 -230 570 -230 {lab=vddc}
N -220 190 720 190 {lab=gnd}
N 20 -120 20 -230 {lab=vddc}
N 20 -90 20 -120 {}
N 20 -60 20 -10 {lab=gp}
N 20 -10 20 40 {lab=gp}
N -20 -90 -50 -90 {lab=gp}
N -50 -90 -50 -10 {lab=gp}
N -50 -10 20 -10 {lab=gp}
N -220 70 -20 70 {lab=vbn}
N 20 70 20 100 {}
N 20 100 20 190 {lab=gnd}
N 260 -120 260 -230 {lab=vddc}
N 260 -90 260 -120 {}
N 260 -60 260 40 {lab=nd}
N 220 70 200 70 {lab=nd}
N 200 70 200 20 {lab=nd}
N 200 20 260 20 {lab=nd}
N 260 70 260 100 {}
N 260 100 260 190 {lab=gnd}
N 20 -10 190 -10 {lab=gp}
N 190 -10 190 -90 {lab=gp}
N 190 -90 220 -90 {lab=gp}
N 190 -10 420 -10 {lab=gp}
N 420 -10 420 -90 {lab=gp}
N 420 -90 460 -90 {lab=gp}
N 260 20 440 20 {lab=nd}
N 440 20 440 70 {lab=nd}
N 440 70 460 70 {lab=nd}
N -220 -170 500 -170 {lab=ac}
N 500 -170 500 -120 {lab=ac}
N 500 -90 506 -90 {lab=vddc}
N 506 -90 506 -135 {lab=vddc}
N 506 -135 570 -135 {lab=vddc}
N 570 -135 570 -230 {lab=vddc}
N 500 -60 500 40 {lab=sn}
N 500 70 500 100 {}
N 500 100 500 190 {lab=gnd}
N 500 0 720 0 {lab=sn}
N 720 30 720 0 {}
N 720 60 720 190 {lab=gnd}
N 640 30 680 30 {lab=ac}
N 720 0 800 0 {lab=sn}
N -220 290 360 290 {lab=vddc}
N -220 560 360 560 {lab=gnd}
N -160 410 -50 410 {lab=sn}
N 20 310 20 290 {lab=vddc}
N 20 510 20 560 {lab=gnd}
N 20 340 20 310 {}
N 20 480 20 510 {}
N 20 370 20 450 {lab=snb}
N -20 340 -50 340 {lab=sn}
N -50 340 -50 480 {lab=sn}
N -50 480 -20 480 {lab=sn}
N 360 310 360 290 {lab=vddc}
N 360 510 360 560 {lab=gnd}
N 360 340 360 310 {}
N 360 480 360 510 {}
N 360 370 360 450 {lab=out}
N 320 340 290 340 {lab=snb}
N 290 340 290 480 {lab=snb}
N 290 480 320 480 {lab=snb}
N 20 410 290 410 {lab=snb}
N 360 410 1000 410 {lab=out}
C {lab_wire.sym} 120 -10 0 0 {name=l101 lab=gp}
C {lab_wire.sym} 360 20 0 0 {name=l102 lab=nd}
C {lab_pin.sym} 640 30 0 0 {name=l103 lab=ac}
C {lab_pin.sym} 800 0 0 1 {name=l104 lab=sn}
C {lab_pin.sym} -220 290 0 0 {name=l105 lab=vddc}
C {lab_pin.sym} -220 560 0 0 {name=l106 lab=gnd}
C {lab_pin.sym} -160 410 0 0 {name=l107 lab=sn}
C {lab_wire.sym} 150 410 0 0 {name=l108 lab=snb}
