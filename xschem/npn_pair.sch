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
T {Each npn13G2 is its own instance, so that each draws its own area in the kit's mismatch model.} -200 -200 0 0 0.3 0.3 {}
T {Ten a side, because the chopped DVBE spread over mismatch at slow_cold falls with the devices a side, sigma/mean 7.2e-5, 3.3e-5, 2.1e-5, 1.6e-5 and 1.2e-5
for 2, 4, 6, 8 and 10 in the DC pair-sizing study (run PS-8). Ten leaves 40% of margin under the 2e-5 of dvbe_chopped_spread there, and reads 1.48e-5 on the whole core (run CM-10).} -200 -160 0 0 0.3 0.3 {}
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
T {one tenth of the VBE1 device} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=l12 lab=VBE2}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=VBE2}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VSS}
T {one tenth of the VBE2 device} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l16 lab=VBE2}
C {lab_pin.sym} 880 0 0 0 {name=l17 lab=VBE2}
C {lab_pin.sym} 920 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=VSS}
T {one tenth of the VBE2 device} 970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 lab=VBE1}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=VBE1}
C {lab_pin.sym} 1220 30 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l23 lab=VSS}
T {one tenth of the VBE1 device} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l24 lab=VBE1}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=VBE1}
C {lab_pin.sym} 1520 30 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l27 lab=VSS}
T {one tenth of the VBE1 device} 1570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l28 lab=VBE2}
C {lab_pin.sym} 1780 0 0 0 {name=l29 lab=VBE2}
C {lab_pin.sym} 1820 30 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l31 lab=VSS}
T {one tenth of the VBE2 device} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l32 lab=VBE2}
C {lab_pin.sym} 2080 0 0 0 {name=l33 lab=VBE2}
C {lab_pin.sym} 2120 30 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l35 lab=VSS}
T {one tenth of the VBE2 device} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l36 lab=VBE1}
C {lab_pin.sym} 2380 0 0 0 {name=l37 lab=VBE1}
C {lab_pin.sym} 2420 30 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l39 lab=VSS}
T {one tenth of the VBE1 device} 2470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2700 0 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2720 -30 0 1 {name=l40 lab=VBE1}
C {lab_pin.sym} 2680 0 0 0 {name=l41 lab=VBE1}
C {lab_pin.sym} 2720 30 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2720 0 0 1 {name=l43 lab=VSS}
T {one tenth of the VBE1 device} 2770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -30 0 1 {name=l44 lab=VBE2}
C {lab_pin.sym} 2980 0 0 0 {name=l45 lab=VBE2}
C {lab_pin.sym} 3020 30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l47 lab=VSS}
T {one tenth of the VBE2 device} 3070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3300 0 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3320 -30 0 1 {name=l48 lab=VBE2}
C {lab_pin.sym} 3280 0 0 0 {name=l49 lab=VBE2}
C {lab_pin.sym} 3320 30 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3320 0 0 1 {name=l51 lab=VSS}
T {one tenth of the VBE2 device} 3370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q1F model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 1 {name=l52 lab=VBE1}
C {lab_pin.sym} 3580 0 0 0 {name=l53 lab=VBE1}
C {lab_pin.sym} 3620 30 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l55 lab=VSS}
T {one tenth of the VBE1 device} 3670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=Q1G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 -30 0 1 {name=l56 lab=VBE1}
C {lab_pin.sym} 3880 0 0 0 {name=l57 lab=VBE1}
C {lab_pin.sym} 3920 30 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 3920 0 0 1 {name=l59 lab=VSS}
T {one tenth of the VBE1 device} 3970 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4220 -30 0 1 {name=l60 lab=VBE2}
C {lab_pin.sym} 4180 0 0 0 {name=l61 lab=VBE2}
C {lab_pin.sym} 4220 30 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 4220 0 0 1 {name=l63 lab=VSS}
T {one tenth of the VBE2 device} 4270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4500 0 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4520 -30 0 1 {name=l64 lab=VBE2}
C {lab_pin.sym} 4480 0 0 0 {name=l65 lab=VBE2}
C {lab_pin.sym} 4520 30 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 4520 0 0 1 {name=l67 lab=VSS}
T {one tenth of the VBE2 device} 4570 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4800 0 0 0 {name=Q1H model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4820 -30 0 1 {name=l68 lab=VBE1}
C {lab_pin.sym} 4780 0 0 0 {name=l69 lab=VBE1}
C {lab_pin.sym} 4820 30 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 4820 0 0 1 {name=l71 lab=VSS}
T {one tenth of the VBE1 device} 4870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5100 0 0 0 {name=Q1I model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5120 -30 0 1 {name=l72 lab=VBE1}
C {lab_pin.sym} 5080 0 0 0 {name=l73 lab=VBE1}
C {lab_pin.sym} 5120 30 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 5120 0 0 1 {name=l75 lab=VSS}
T {one tenth of the VBE1 device} 5170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5400 0 0 0 {name=Q2I model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5420 -30 0 1 {name=l76 lab=VBE2}
C {lab_pin.sym} 5380 0 0 0 {name=l77 lab=VBE2}
C {lab_pin.sym} 5420 30 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 5420 0 0 1 {name=l79 lab=VSS}
T {one tenth of the VBE2 device} 5470 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5700 0 0 0 {name=Q2J model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 5720 -30 0 1 {name=l80 lab=VBE2}
C {lab_pin.sym} 5680 0 0 0 {name=l81 lab=VBE2}
C {lab_pin.sym} 5720 30 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 5720 0 0 1 {name=l83 lab=VSS}
T {one tenth of the VBE2 device} 5770 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6000 0 0 0 {name=Q1J model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6020 -30 0 1 {name=l84 lab=VBE1}
C {lab_pin.sym} 5980 0 0 0 {name=l85 lab=VBE1}
C {lab_pin.sym} 6020 30 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 6020 0 0 1 {name=l87 lab=VSS}
T {one tenth of the VBE1 device} 6070 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6300 0 0 0 {name=QDUMMY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 6320 -30 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 6280 0 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 6320 30 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 6320 0 0 1 {name=l91 lab=VSS}
T {layout dummy, all terminals on VSS} 6370 -10 0 0 0.2 0.2 {}
