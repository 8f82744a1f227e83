v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
test_mux.sch
Transmission gate from TBUS to ATEST
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=MUXEN}
C {iopin.sym} -150 -300 0 0 {name=p4 lab=TBUS}
C {iopin.sym} -150 -280 0 0 {name=p5 lab=ATEST}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MINVP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=MUXEN_B}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l8 lab=MUXEN}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=VDD}
T {gate inverter, minimum size} 70 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MINVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=MUXEN_B}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=MUXEN}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=VSS}
T {gate inverter, minimum size} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=MPASSN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -90 0 1 {name=l14 lab=ATEST}
C {lab_pin.sym} 520 -30 0 1 {name=l15 lab=TBUS}
C {lab_pin.sym} 480 -60 0 0 {name=l16 lab=MUXEN}
C {lab_pin.sym} 520 -60 0 1 {name=l17 lab=VSS}
T {pass NMOS, long L for low leakage} 570 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=MPASSP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l18 lab=ATEST}
C {lab_pin.sym} 520 70 0 1 {name=l19 lab=TBUS}
C {lab_pin.sym} 480 100 0 0 {name=l20 lab=MUXEN_B}
C {lab_pin.sym} 520 100 0 1 {name=l21 lab=VDD}
T {pass PMOS, long L, carries the unit near 0.70 V} 570 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CATEST model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l22 lab=ATEST}
C {lab_pin.sym} 900 30 0 0 {name=l23 lab=VSS}
T {route to the pad, 200 um} 920 -10 0 0 0.2 0.2 {}
