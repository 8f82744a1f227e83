v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
steer_driver.sch
Steering switch gate driver from VDD to VCAS
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=IN}
C {opin.sym} -150 -300 0 0 {name=p5 lab=OUT}
T {The release of OUT is delayed so that the old switch stays at VCAS until the new one conducts.} -300 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MDELAYP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=INB}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -60 0 0 {name=l8 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l9 lab=VDD}
T {weak, delays the release} 70 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MDELAYN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=INB}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=IN}
C {lab_pin.sym} 20 100 0 1 {name=l13 lab=VSS}
T {fast make} 70 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MDELAYCAP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=INB}
C {lab_pin.sym} 20 260 0 1 {name=l17 lab=VDD}
T {MOS capacitor, with MDELAYP sets the release delay} 70 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MHOLDP l=0.52u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=HOLD}
C {lab_pin.sym} 420 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l20 lab=INB}
C {lab_pin.sym} 420 -60 0 1 {name=l21 lab=VDD}
T {long inverter, its threshold on the INB ramp times the release} 470 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MHOLDN l=0.52u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=HOLD}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VCAS}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=INB}
C {lab_pin.sym} 420 100 0 1 {name=l25 lab=VSS}
T {low level at VCAS, so the release tracks VDD - VCAS like the pull-down} 470 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPULLUP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l26 lab=OUT}
C {lab_pin.sym} 820 -90 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 780 -60 0 0 {name=l28 lab=HOLD}
C {lab_pin.sym} 820 -60 0 1 {name=l29 lab=VDD}
T {narrow long pull-up, gate low at VCAS, slow break} 870 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MPULLDOWN l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l30 lab=OUT}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=VCAS}
C {lab_pin.sym} 780 100 0 0 {name=l32 lab=HOLD}
C {lab_pin.sym} 820 100 0 1 {name=l33 lab=VSS}
T {pull-down to VCAS, fast make} 870 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=COUT model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 1200 30 0 0 {name=l35 lab=VSS}
T {gate route to the switch, 50 um} 1220 -10 0 0 0.2 0.2 {}
