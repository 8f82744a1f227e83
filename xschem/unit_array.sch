v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
unit_array.sch
Seven PMOS units with cascode steering switches
------------------------------------------------------------} -200 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=VDD}
C {ipin.sym} -300 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -260 0 0 {name=p3 lab=VBP}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=G1_0}
C {ipin.sym} -300 -220 0 0 {name=p5 lab=G1_1}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=G1_2}
C {ipin.sym} -300 -180 0 0 {name=p7 lab=G1_3}
C {ipin.sym} -300 -160 0 0 {name=p8 lab=G1_4}
C {ipin.sym} -300 -140 0 0 {name=p9 lab=G1_5}
C {ipin.sym} -300 -120 0 0 {name=p10 lab=G1_6}
C {ipin.sym} -300 -100 0 0 {name=p11 lab=G6_0}
C {ipin.sym} -300 -80 0 0 {name=p12 lab=G6_1}
C {ipin.sym} -300 -60 0 0 {name=p13 lab=G6_2}
C {ipin.sym} -300 -40 0 0 {name=p14 lab=G6_3}
C {ipin.sym} -300 -20 0 0 {name=p15 lab=G6_4}
C {ipin.sym} -300 0 0 0 {name=p16 lab=G6_5}
C {ipin.sym} -300 20 0 0 {name=p17 lab=G6_6}
C {ipin.sym} -300 40 0 0 {name=p18 lab=GT_0}
C {ipin.sym} -300 60 0 0 {name=p19 lab=GT_1}
C {ipin.sym} -300 80 0 0 {name=p20 lab=GT_2}
C {ipin.sym} -300 100 0 0 {name=p21 lab=GT_3}
C {ipin.sym} -300 120 0 0 {name=p22 lab=GT_4}
C {ipin.sym} -300 140 0 0 {name=p23 lab=GT_5}
C {ipin.sym} -300 160 0 0 {name=p24 lab=GT_6}
C {iopin.sym} -150 -300 0 0 {name=p25 lab=VBE1}
C {iopin.sym} -150 -280 0 0 {name=p26 lab=VBE2}
C {iopin.sym} -150 -260 0 0 {name=p27 lab=TBUS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MUNIT0 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l28 lab=D0}
C {lab_pin.sym} 220 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 220 0 0 1 {name=l31 lab=VDD}
T {unit source, long L for output resistance and matching, two 2 um fingers as drawn} 270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MS1_0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=VBE1}
C {lab_pin.sym} 220 170 0 1 {name=l33 lab=D0}
C {lab_pin.sym} 180 200 0 0 {name=l34 lab=G1_0}
C {lab_pin.sym} 220 200 0 1 {name=l35 lab=VDD}
T {cascode switch, weak inversion keeps VSD low} 270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 350 0 0 {name=MS6_0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 380 0 1 {name=l36 lab=VBE2}
C {lab_pin.sym} 220 320 0 1 {name=l37 lab=D0}
C {lab_pin.sym} 180 350 0 0 {name=l38 lab=G6_0}
C {lab_pin.sym} 220 350 0 1 {name=l39 lab=VDD}
T {cascode switch} 270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MST_0 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l40 lab=TBUS}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=D0}
C {lab_pin.sym} 180 500 0 0 {name=l42 lab=GT_0}
C {lab_pin.sym} 220 500 0 1 {name=l43 lab=VDD}
T {cascode switch} 270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 850 0 0 {name=CHOLD0 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 820 0 0 {name=l44 lab=D0}
C {lab_pin.sym} 200 880 0 0 {name=l45 lab=VDD}
T {MIM on the drain, absorbs the gate kick of a switch turning on} 220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MUNIT1 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l48 lab=D1}
C {lab_pin.sym} 720 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 720 0 0 1 {name=l51 lab=VDD}
T {unit source} 770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=MS1_1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l52 lab=VBE1}
C {lab_pin.sym} 720 170 0 1 {name=l53 lab=D1}
C {lab_pin.sym} 680 200 0 0 {name=l54 lab=G1_1}
C {lab_pin.sym} 720 200 0 1 {name=l55 lab=VDD}
T {cascode switch} 770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 350 0 0 {name=MS6_1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 380 0 1 {name=l56 lab=VBE2}
C {lab_pin.sym} 720 320 0 1 {name=l57 lab=D1}
C {lab_pin.sym} 680 350 0 0 {name=l58 lab=G6_1}
C {lab_pin.sym} 720 350 0 1 {name=l59 lab=VDD}
T {cascode switch} 770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 500 0 0 {name=MST_1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l60 lab=TBUS}
C {lab_pin.sym} 720 470 0 1 {name=l61 lab=D1}
C {lab_pin.sym} 680 500 0 0 {name=l62 lab=GT_1}
C {lab_pin.sym} 720 500 0 1 {name=l63 lab=VDD}
T {cascode switch} 770 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 850 0 0 {name=CHOLD1 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l64 lab=D1}
C {lab_pin.sym} 700 880 0 0 {name=l65 lab=VDD}
T {drain MIM} 720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MUNIT2 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l68 lab=D2}
C {lab_pin.sym} 1220 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 1220 0 0 1 {name=l71 lab=VDD}
T {unit source} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MS1_2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l72 lab=VBE1}
C {lab_pin.sym} 1220 170 0 1 {name=l73 lab=D2}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=G1_2}
C {lab_pin.sym} 1220 200 0 1 {name=l75 lab=VDD}
T {cascode switch} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=MS6_2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 380 0 1 {name=l76 lab=VBE2}
C {lab_pin.sym} 1220 320 0 1 {name=l77 lab=D2}
C {lab_pin.sym} 1180 350 0 0 {name=l78 lab=G6_2}
C {lab_pin.sym} 1220 350 0 1 {name=l79 lab=VDD}
T {cascode switch} 1270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MST_2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l80 lab=TBUS}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=D2}
C {lab_pin.sym} 1180 500 0 0 {name=l82 lab=GT_2}
C {lab_pin.sym} 1220 500 0 1 {name=l83 lab=VDD}
T {cascode switch} 1270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 850 0 0 {name=CHOLD2 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 820 0 0 {name=l84 lab=D2}
C {lab_pin.sym} 1200 880 0 0 {name=l85 lab=VDD}
T {drain MIM} 1220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=MUNIT3 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l88 lab=D3}
C {lab_pin.sym} 1720 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1680 0 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 1720 0 0 1 {name=l91 lab=VDD}
T {unit source} 1770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MS1_3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 230 0 1 {name=l92 lab=VBE1}
C {lab_pin.sym} 1720 170 0 1 {name=l93 lab=D3}
C {lab_pin.sym} 1680 200 0 0 {name=l94 lab=G1_3}
C {lab_pin.sym} 1720 200 0 1 {name=l95 lab=VDD}
T {cascode switch} 1770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 350 0 0 {name=MS6_3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 380 0 1 {name=l96 lab=VBE2}
C {lab_pin.sym} 1720 320 0 1 {name=l97 lab=D3}
C {lab_pin.sym} 1680 350 0 0 {name=l98 lab=G6_3}
C {lab_pin.sym} 1720 350 0 1 {name=l99 lab=VDD}
T {cascode switch} 1770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=MST_3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 530 0 1 {name=l100 lab=TBUS}
C {lab_pin.sym} 1720 470 0 1 {name=l101 lab=D3}
C {lab_pin.sym} 1680 500 0 0 {name=l102 lab=GT_3}
C {lab_pin.sym} 1720 500 0 1 {name=l103 lab=VDD}
T {cascode switch} 1770 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 850 0 0 {name=CHOLD3 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 820 0 0 {name=l104 lab=D3}
C {lab_pin.sym} 1700 880 0 0 {name=l105 lab=VDD}
T {drain MIM} 1720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MUNIT4 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 30 0 1 {name=l108 lab=D4}
C {lab_pin.sym} 2220 -30 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l110 lab=VBP}
C {lab_pin.sym} 2220 0 0 1 {name=l111 lab=VDD}
T {unit source} 2270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MS1_4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 230 0 1 {name=l112 lab=VBE1}
C {lab_pin.sym} 2220 170 0 1 {name=l113 lab=D4}
C {lab_pin.sym} 2180 200 0 0 {name=l114 lab=G1_4}
C {lab_pin.sym} 2220 200 0 1 {name=l115 lab=VDD}
T {cascode switch} 2270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 350 0 0 {name=MS6_4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 380 0 1 {name=l116 lab=VBE2}
C {lab_pin.sym} 2220 320 0 1 {name=l117 lab=D4}
C {lab_pin.sym} 2180 350 0 0 {name=l118 lab=G6_4}
C {lab_pin.sym} 2220 350 0 1 {name=l119 lab=VDD}
T {cascode switch} 2270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MST_4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 530 0 1 {name=l120 lab=TBUS}
C {lab_pin.sym} 2220 470 0 1 {name=l121 lab=D4}
C {lab_pin.sym} 2180 500 0 0 {name=l122 lab=GT_4}
C {lab_pin.sym} 2220 500 0 1 {name=l123 lab=VDD}
T {cascode switch} 2270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 850 0 0 {name=CHOLD4 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 820 0 0 {name=l124 lab=D4}
C {lab_pin.sym} 2200 880 0 0 {name=l125 lab=VDD}
T {drain MIM} 2220 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MUNIT5 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l128 lab=D5}
C {lab_pin.sym} 2720 -30 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2680 0 0 0 {name=l130 lab=VBP}
C {lab_pin.sym} 2720 0 0 1 {name=l131 lab=VDD}
T {unit source} 2770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=MS1_5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 230 0 1 {name=l132 lab=VBE1}
C {lab_pin.sym} 2720 170 0 1 {name=l133 lab=D5}
C {lab_pin.sym} 2680 200 0 0 {name=l134 lab=G1_5}
C {lab_pin.sym} 2720 200 0 1 {name=l135 lab=VDD}
T {cascode switch} 2770 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 350 0 0 {name=MS6_5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 380 0 1 {name=l136 lab=VBE2}
C {lab_pin.sym} 2720 320 0 1 {name=l137 lab=D5}
C {lab_pin.sym} 2680 350 0 0 {name=l138 lab=G6_5}
C {lab_pin.sym} 2720 350 0 1 {name=l139 lab=VDD}
T {cascode switch} 2770 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 500 0 0 {name=MST_5 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l140 lab=TBUS}
C {lab_pin.sym} 2720 470 0 1 {name=l141 lab=D5}
C {lab_pin.sym} 2680 500 0 0 {name=l142 lab=GT_5}
C {lab_pin.sym} 2720 500 0 1 {name=l143 lab=VDD}
T {cascode switch} 2770 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 850 0 0 {name=CHOLD5 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 820 0 0 {name=l144 lab=D5}
C {lab_pin.sym} 2700 880 0 0 {name=l145 lab=VDD}
T {drain MIM} 2720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MUNIT6 l=8u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 1 {name=l148 lab=D6}
C {lab_pin.sym} 3220 -30 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l150 lab=VBP}
C {lab_pin.sym} 3220 0 0 1 {name=l151 lab=VDD}
T {unit source} 3270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 200 0 0 {name=MS1_6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 230 0 1 {name=l152 lab=VBE1}
C {lab_pin.sym} 3220 170 0 1 {name=l153 lab=D6}
C {lab_pin.sym} 3180 200 0 0 {name=l154 lab=G1_6}
C {lab_pin.sym} 3220 200 0 1 {name=l155 lab=VDD}
T {cascode switch} 3270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 350 0 0 {name=MS6_6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 380 0 1 {name=l156 lab=VBE2}
C {lab_pin.sym} 3220 320 0 1 {name=l157 lab=D6}
C {lab_pin.sym} 3180 350 0 0 {name=l158 lab=G6_6}
C {lab_pin.sym} 3220 350 0 1 {name=l159 lab=VDD}
T {cascode switch} 3270 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MST_6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 530 0 1 {name=l160 lab=TBUS}
C {lab_pin.sym} 3220 470 0 1 {name=l161 lab=D6}
C {lab_pin.sym} 3180 500 0 0 {name=l162 lab=GT_6}
C {lab_pin.sym} 3220 500 0 1 {name=l163 lab=VDD}
T {cascode switch} 3270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 850 0 0 {name=CHOLD6 model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 820 0 0 {name=l164 lab=D6}
C {lab_pin.sym} 3200 880 0 0 {name=l165 lab=VDD}
T {drain MIM} 3220 840 0 0 0.2 0.2 {}
