v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
npn_pair.sch
Diode-connected npn13G2 sensing pair
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VBE1}
C {iopin.sym} -300 -280 0 0 {name=p2 lab=VBE2}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QDUMMY0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
T {layout dummy, all terminals on VSS} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=VBE1}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=VBE1}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=VSS}
T {half of the VBE1 device, A-B-B-A centroid} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l12 lab=VBE2}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=VBE2}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VSS}
T {half of the VBE2 device} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l16 lab=VBE2}
C {lab_pin.sym} 880 0 0 0 {name=l17 lab=VBE2}
C {lab_pin.sym} 920 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=VSS}
T {half of the VBE2 device} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=VBE1}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VBE1}
C {lab_pin.sym} 1220 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=VSS}
T {half of the VBE1 device} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QDUMMY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 1520 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l27 lab=VSS}
T {layout dummy, all terminals on VSS} 1570 -10 0 0 0.2 0.2 {}
