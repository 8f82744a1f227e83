v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat_bias.sch
PTAT bias, VCAS replica and bias flag
------------------------------------------------------------} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -760 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 -740 0 0 {name=p4 lab=START}
C {iopin.sym} -400 -720 0 0 {name=p5 lab=VBP}
C {opin.sym} -400 -700 0 0 {name=p6 lab=VCAS}
C {opin.sym} -400 -680 0 0 {name=p7 lab=BIAS_OK}
T {------------------------------------------------------------
PTAT core
------------------------------------------------------------} -40 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MPA l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 lab=NA}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -630 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {unit device, two 2 um fingers as in the array} 60 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -480 0 0 {name=MPB l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l5 lab=NB}
C {lab_pin.sym} -20 -480 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 20 -510 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -480 0 1 {name=l8 lab=VDD}
T {unit device, two 2 um fingers as in the array} 60 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -360 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -390 0 1 {name=l9 lab=NA}
C {lab_pin.sym} -20 -360 0 0 {name=l10 lab=NA}
C {lab_pin.sym} 20 -330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l12 lab=VSS}
T {single emitter} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -240 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -270 0 1 {name=l13 lab=NB}
C {lab_pin.sym} -20 -240 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 20 -210 0 1 {name=l15 lab=NE}
C {lab_pin.sym} 20 -240 0 1 {name=l16 lab=VSS}
T {one of six, 1:6 density} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -240 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -270 0 1 {name=l17 lab=NB}
C {lab_pin.sym} 380 -240 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 420 -210 0 1 {name=l19 lab=NE}
C {lab_pin.sym} 420 -240 0 1 {name=l20 lab=VSS}
T {one of six, 1:6 density} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -240 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -270 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 780 -240 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 820 -210 0 1 {name=l23 lab=NE}
C {lab_pin.sym} 820 -240 0 1 {name=l24 lab=VSS}
T {one of six, 1:6 density} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -150 0 1 {name=l25 lab=NB}
C {lab_pin.sym} -20 -120 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 -90 0 1 {name=l27 lab=NE}
C {lab_pin.sym} 20 -120 0 1 {name=l28 lab=VSS}
T {one of six, 1:6 density} 60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -120 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -150 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 380 -120 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 420 -90 0 1 {name=l31 lab=NE}
C {lab_pin.sym} 420 -120 0 1 {name=l32 lab=VSS}
T {one of six, 1:6 density} 460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -120 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -150 0 1 {name=l33 lab=NB}
C {lab_pin.sym} 780 -120 0 0 {name=l34 lab=NB}
C {lab_pin.sym} 820 -90 0 1 {name=l35 lab=NE}
C {lab_pin.sym} 820 -120 0 1 {name=l36 lab=VSS}
T {one of six, 1:6 density} 860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 40 0 0 {name=RE w=0.5u l=36u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l37 lab=NE}
C {lab_pin.sym} 0 70 0 1 {name=l38 lab=VSS}
T {VT ln6 over RE gives 0.4 uA at 27 C} 60 30 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Loop amplifier
------------------------------------------------------------} 1360 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MP1 l=8u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l39 lab=MIR}
C {lab_pin.sym} 1380 -600 0 0 {name=l40 lab=MIR}
C {lab_pin.sym} 1420 -630 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1420 -600 0 1 {name=l42 lab=VDD}
T {VSG of the unit at half the tail} 1460 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MP2 l=8u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 1780 -600 0 0 {name=l44 lab=MIR}
C {lab_pin.sym} 1820 -630 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1820 -600 0 1 {name=l46 lab=VDD}
T {VSG of the unit at half the tail} 1860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -440 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -470 0 1 {name=l47 lab=MIR}
C {lab_pin.sym} 1380 -440 0 0 {name=l48 lab=NB}
C {lab_pin.sym} 1420 -410 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 1420 -440 0 1 {name=l50 lab=VSS}
T {weak inversion, low offset, fits under VBE} 1460 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -440 0 0 {name=MN2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l51 lab=VBP}
C {lab_pin.sym} 1780 -440 0 0 {name=l52 lab=NA}
C {lab_pin.sym} 1820 -410 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1820 -440 0 1 {name=l54 lab=VSS}
T {weak inversion, low offset, fits under VBE} 1860 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -280 0 0 {name=MT l=8u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l55 lab=TAIL}
C {lab_pin.sym} 1380 -280 0 0 {name=l56 lab=VN}
C {lab_pin.sym} 1420 -250 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l58 lab=VSS}
T {tail 0.3 uA, three of four MND fingers} 1460 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -120 0 0 {name=MPN l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l59 lab=VN}
C {lab_pin.sym} 1380 -120 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1420 -150 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 -120 0 1 {name=l62 lab=VDD}
T {unit copy feeds the NMOS bias} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MND l=8u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l63 lab=VN}
C {lab_pin.sym} 1380 0 0 0 {name=l64 lab=VN}
C {lab_pin.sym} 1420 30 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l66 lab=VSS}
T {NMOS bias diode, four fingers} 1460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l67 lab=VBP}
C {lab_pin.sym} 1800 30 0 1 {name=l68 lab=VSS}
T {VBP route to the array, 150 um} 1860 -10 0 0 0.2 0.2 {}
T {------------------------------------------------------------
VCAS replica
------------------------------------------------------------} 2560 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2600 -600 0 0 {name=RC1 w=0.5u l=41.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -630 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2600 -570 0 1 {name=l70 lab=NY1}
T {four segments set the unit VSD} 2660 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -500 0 0 {name=RC2 w=0.5u l=41.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -530 0 1 {name=l71 lab=NY1}
C {lab_pin.sym} 2600 -470 0 1 {name=l72 lab=NY2}
T {four segments set the unit VSD} 2660 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -400 0 0 {name=RC3 w=0.5u l=41.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -430 0 1 {name=l73 lab=NY2}
C {lab_pin.sym} 2600 -370 0 1 {name=l74 lab=NY3}
T {four segments set the unit VSD} 2660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2600 -300 0 0 {name=RC4 w=0.5u l=41.5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2600 -330 0 1 {name=l75 lab=NY3}
C {lab_pin.sym} 2600 -270 0 1 {name=l76 lab=NY}
T {four segments set the unit VSD} 2660 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -160 0 0 {name=MSR l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l77 lab=VCAS}
C {lab_pin.sym} 2580 -160 0 0 {name=l78 lab=VCAS}
C {lab_pin.sym} 2620 -190 0 1 {name=l79 lab=NY}
C {lab_pin.sym} 2620 -160 0 1 {name=l80 lab=VDD}
T {switch device at unit current} 2660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -20 0 0 {name=MNC l=8u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -50 0 1 {name=l81 lab=VCAS}
C {lab_pin.sym} 2580 -20 0 0 {name=l82 lab=VN}
C {lab_pin.sym} 2620 10 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2620 -20 0 1 {name=l84 lab=VSS}
T {sinks one unit, copy of MND} 2660 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -160 0 0 {name=CV w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3000 -190 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 3000 -130 0 1 {name=l86 lab=VCAS}
T {4 pF holds VCAS while two gates fall into it} 3060 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -20 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 -50 0 1 {name=l87 lab=VCAS}
C {lab_pin.sym} 3000 10 0 1 {name=l88 lab=VSS}
T {VCAS route to 21 drivers, 300 um} 3060 -30 0 0 0.2 0.2 {}
T {------------------------------------------------------------
Enable and bias flag
------------------------------------------------------------} 3760 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -600 0 0 {name=MPE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -570 0 1 {name=l89 lab=ENI}
C {lab_pin.sym} 3780 -600 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 3820 -630 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3820 -600 0 1 {name=l92 lab=VDD}
T {local enable, long for low leakage} 3860 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -480 0 0 {name=MNE l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -510 0 1 {name=l93 lab=ENI}
C {lab_pin.sym} 3780 -480 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 3820 -450 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3820 -480 0 1 {name=l96 lab=VSS}
T {local enable, long for low leakage} 3860 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -360 0 0 {name=MPD l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 1 {name=l97 lab=VBP}
C {lab_pin.sym} 3780 -360 0 0 {name=l98 lab=ENI}
C {lab_pin.sym} 3820 -390 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3820 -360 0 1 {name=l100 lab=VDD}
T {holds VBP at VDD when disabled} 3860 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 -240 0 0 {name=MNV l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -270 0 1 {name=l101 lab=VN}
C {lab_pin.sym} 3780 -240 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 3820 -210 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 3820 -240 0 1 {name=l104 lab=VSS}
T {parks the tail and sink} 3860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -120 0 0 {name=MPF l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -90 0 1 {name=l105 lab=START}
C {lab_pin.sym} 3780 -120 0 0 {name=l106 lab=VBP}
C {lab_pin.sym} 3820 -150 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3820 -120 0 1 {name=l108 lab=VDD}
T {unit copy, outruns the start-up leak} 3860 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -600 0 0 {name=MPO1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -570 0 1 {name=l109 lab=STB}
C {lab_pin.sym} 4280 -600 0 0 {name=l110 lab=START}
C {lab_pin.sym} 4320 -630 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 4320 -600 0 1 {name=l112 lab=VDD}
T {flag inverter, threshold near VDD} 4360 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -480 0 0 {name=MNO1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -510 0 1 {name=l113 lab=STB}
C {lab_pin.sym} 4280 -480 0 0 {name=l114 lab=START}
C {lab_pin.sym} 4320 -450 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 4320 -480 0 1 {name=l116 lab=VSS}
T {flag inverter, threshold near VDD} 4360 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -360 0 0 {name=MPO2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -330 0 1 {name=l117 lab=OKX}
C {lab_pin.sym} 4280 -360 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 4320 -390 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 4320 -360 0 1 {name=l120 lab=VDD}
T {NOR, series pair doubled} 4360 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -240 0 0 {name=MPO3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -210 0 1 {name=l121 lab=BIAS_OK}
C {lab_pin.sym} 4280 -240 0 0 {name=l122 lab=STB}
C {lab_pin.sym} 4320 -270 0 1 {name=l123 lab=OKX}
C {lab_pin.sym} 4320 -240 0 1 {name=l124 lab=VDD}
T {NOR, series pair doubled} 4360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 -120 0 0 {name=MNO2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -150 0 1 {name=l125 lab=BIAS_OK}
C {lab_pin.sym} 4280 -120 0 0 {name=l126 lab=STB}
C {lab_pin.sym} 4320 -90 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 4320 -120 0 1 {name=l128 lab=VSS}
T {NOR} 4360 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MNO3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -30 0 1 {name=l129 lab=BIAS_OK}
C {lab_pin.sym} 4280 0 0 0 {name=l130 lab=ENB}
C {lab_pin.sym} 4320 30 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 4320 0 0 1 {name=l132 lab=VSS}
T {NOR} 4360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 20 0 0 {name=CS w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 3800 -10 0 1 {name=l133 lab=START}
C {lab_pin.sym} 3800 50 0 1 {name=l134 lab=VSS}
T {0.1 pF keeps START low on a VDD ramp} 3860 10 0 0 0.2 0.2 {}
