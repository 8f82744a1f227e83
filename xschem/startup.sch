v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
startup.sch
Start-up kick for the PTAT bias
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=VBP}
C {iopin.sym} -400 -720 0 0 {name=p5 lab=START}
T {------------------------------------------------------------
Kick while START is low
------------------------------------------------------------} -40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPK1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=KX}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {NOR, series pair doubled} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPK2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=KICK}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=START}
C {lab_pin.sym} 20 -510 0 1 {name=l7 lab=KX}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=VDD}
T {NOR, series pair doubled} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -360 0 0 {name=MNK1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=KICK}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=START}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=VSS}
T {NOR} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MNK2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=KICK}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=VSS}
T {NOR} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -600 0 0 {name=MNS l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -630 0 1 {name=l17 lab=VBP}
C {lab_pin.sym} 480 -600 0 0 {name=l18 lab=KICK}
C {lab_pin.sym} 520 -570 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -600 0 1 {name=l20 lab=VSS}
T {about 6 uA, outpulls the amplifier} 560 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -480 0 0 {name=MNL l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -510 0 1 {name=l21 lab=START}
C {lab_pin.sym} 480 -480 0 0 {name=l22 lab=KICK}
C {lab_pin.sym} 520 -450 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -480 0 1 {name=l24 lab=VSS}
T {about 0.3 uA, holds START until the core runs} 560 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -240 0 0 {name=MNW l=80u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l25 lab=START}
C {lab_pin.sym} 480 -240 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 520 -210 0 1 {name=l27 lab=NW}
C {lab_pin.sym} 520 -240 0 1 {name=l28 lab=VSS}
T {long, under 50 nA while the core runs} 560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=MNW2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -150 0 1 {name=l29 lab=NW}
C {lab_pin.sym} 480 -120 0 0 {name=l30 lab=NW}
C {lab_pin.sym} 520 -90 0 1 {name=l31 lab=NW2}
C {lab_pin.sym} 520 -120 0 1 {name=l32 lab=VSS}
T {two diode drops keep MNW off while the core runs} 560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MNW3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l33 lab=NW2}
C {lab_pin.sym} 480 0 0 0 {name=l34 lab=NW2}
C {lab_pin.sym} 520 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l36 lab=VSS}
T {two diode drops keep MNW off while the core runs} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -360 0 0 {name=MNR l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -390 0 1 {name=l37 lab=START}
C {lab_pin.sym} 480 -360 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 520 -330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 -360 0 1 {name=l40 lab=VSS}
T {clears START while disabled} 560 -370 0 0 0.2 0.2 {}
