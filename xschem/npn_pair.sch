v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -30 0 1 {name=p1 lab=VBE1}
C {lab_pin.sym} 80 0 0 0 {name=p2 lab=VBE1}
C {lab_pin.sym} 120 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=p4 lab=VSS}
C {ipin.sym} -100 -100 0 0 {name=p5 lab=VSS}
C {iopin.sym} -100 -80 0 0 {name=p6 lab=VBE1}
