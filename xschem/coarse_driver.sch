v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vrefp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vrefn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=sample}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=d16}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=d8}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=d4}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=d2}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=d1}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=dt}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=share}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=c16}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=c8}
C {devices/opin.sym} -400 20 0 0 {name=p15 lab=c4}
C {devices/opin.sym} -400 50 0 0 {name=p16 lab=c2}
C {devices/opin.sym} -400 80 0 0 {name=p17 lab=c1}
C {devices/opin.sym} -400 110 0 0 {name=p18 lab=ct}
T {Enable, late on and early off} 0 -620 0 0 0.3 0.3 {}
T {en = NOR(sample, sdl), where sdl is sample with a delayed falling edge} 0 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MPD1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=sample}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l3 lab=e1}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l4 lab=vdd}
T {skewed delay, slow only for the falling edge of sample} 70 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l5 lab=e1}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l6 lab=sample}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l10 lab=e1}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l11 lab=sdl}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=MND2 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l13 lab=sdl}
C {devices/lab_pin.sym} 380 -340 0 0 {name=l14 lab=e1}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MPAE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l18 lab=sample}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l19 lab=pE}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l20 lab=vdd}
T {turns off as soon as sample rises} 1670 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -340 0 0 {name=MPBE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l21 lab=pE}
C {devices/lab_pin.sym} 1580 -340 0 0 {name=l22 lab=sdl}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l23 lab=en}
C {devices/lab_pin.sym} 1620 -340 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -180 0 0 {name=MNAE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} 1580 -180 0 0 {name=l26 lab=sample}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -180 0 0 {name=MNBE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l30 lab=sdl}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l35 lab=enb}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 60 0 0 {name=MNE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 2020 90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2020 60 0 0 {name=l40 lab=vss}
C {devices/capa.sym} 2800 -500 0 0 {name=Cenw m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -530 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 2800 -470 0 0 {name=l42 lab=vss}
T {estimated wire load} 2850 -520 0 0 0.2 0.2 {}
C {devices/capa.sym} 2800 -100 0 0 {name=Cenbw m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2800 -130 0 0 {name=l43 lab=enb}
C {devices/lab_pin.sym} 2800 -70 0 0 {name=l44 lab=vss}
T {estimated wire load} 2850 -120 0 0 0.2 0.2 {}
T {Three-state stages} 0 280 0 0 0.3 0.3 {}
T {NAND and NOR near minimum size, they only drive the output gates of their group} 0 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPAP16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l46 lab=d16}
C {devices/lab_pin.sym} 20 530 0 0 {name=l47 lab=pg16}
C {devices/lab_pin.sym} 20 500 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPBP16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 180 500 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 220 530 0 0 {name=l51 lab=pg16}
C {devices/lab_pin.sym} 220 500 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MNAP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 lab=pg16}
C {devices/lab_pin.sym} -20 660 0 0 {name=l54 lab=d16}
C {devices/lab_pin.sym} 20 690 0 0 {name=l55 lab=nP16}
C {devices/lab_pin.sym} 20 660 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MNBP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l57 lab=nP16}
C {devices/lab_pin.sym} -20 820 0 0 {name=l58 lab=en}
C {devices/lab_pin.sym} 20 850 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 820 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPAN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l62 lab=d16}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l63 lab=pN16}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MPBN16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l65 lab=pN16}
C {devices/lab_pin.sym} -20 1160 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l67 lab=ng16}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNAN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l69 lab=ng16}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l70 lab=d16}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1320 0 0 {name=MNBN16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l73 lab=ng16}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l74 lab=enb}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MOP16 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l77 lab=vrefp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l78 lab=pg16}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l79 lab=c16}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l80 lab=vdd}
T {1 um a unit, about 3.2 kOhm um from vrefp at ss_cold, 0.12 ns with a unit} 70 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MON16 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l81 lab=c16}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l82 lab=ng16}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l83 lab=vrefn}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l84 lab=vss}
T {0.5 um a unit, about 1.8 kOhm um to vrefn at ss_cold, 0.14 ns with a unit} 70 1680 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1950 0 0 {name=Cw16 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1920 0 0 {name=l85 lab=c16}
C {devices/lab_pin.sym} 0 1980 0 0 {name=l86 lab=vss}
T {estimated wire load} 50 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPAP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l88 lab=d8}
C {devices/lab_pin.sym} 620 530 0 0 {name=l89 lab=pg8}
C {devices/lab_pin.sym} 620 500 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MPBP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 780 500 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 820 530 0 0 {name=l93 lab=pg8}
C {devices/lab_pin.sym} 820 500 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNAP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l95 lab=pg8}
C {devices/lab_pin.sym} 580 660 0 0 {name=l96 lab=d8}
C {devices/lab_pin.sym} 620 690 0 0 {name=l97 lab=nP8}
C {devices/lab_pin.sym} 620 660 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 820 0 0 {name=MNBP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 790 0 0 {name=l99 lab=nP8}
C {devices/lab_pin.sym} 580 820 0 0 {name=l100 lab=en}
C {devices/lab_pin.sym} 620 850 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 620 820 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MPAN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l104 lab=d8}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l105 lab=pN8}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1160 0 0 {name=MPBN8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l107 lab=pN8}
C {devices/lab_pin.sym} 580 1160 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l109 lab=ng8}
C {devices/lab_pin.sym} 620 1160 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1320 0 0 {name=MNAN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1290 0 0 {name=l111 lab=ng8}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l112 lab=d8}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1320 0 0 {name=MNBN8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1290 0 0 {name=l115 lab=ng8}
C {devices/lab_pin.sym} 780 1320 0 0 {name=l116 lab=enb}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MOP8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l119 lab=vrefp}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l120 lab=pg8}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l121 lab=c8}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1700 0 0 {name=MON8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1670 0 0 {name=l123 lab=c8}
C {devices/lab_pin.sym} 580 1700 0 0 {name=l124 lab=ng8}
C {devices/lab_pin.sym} 620 1730 0 0 {name=l125 lab=vrefn}
C {devices/lab_pin.sym} 620 1700 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 600 1950 0 0 {name=Cw8 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1920 0 0 {name=l127 lab=c8}
C {devices/lab_pin.sym} 600 1980 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MPAP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l130 lab=d4}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l131 lab=pg4}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPBP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l135 lab=pg4}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNAP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l137 lab=pg4}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l138 lab=d4}
C {devices/lab_pin.sym} 1220 690 0 0 {name=l139 lab=nP4}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 820 0 0 {name=MNBP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l141 lab=nP4}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPAN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l146 lab=d4}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l147 lab=pN4}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1160 0 0 {name=MPBN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l149 lab=pN4}
C {devices/lab_pin.sym} 1180 1160 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l151 lab=ng4}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1320 0 0 {name=MNAN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1290 0 0 {name=l153 lab=ng4}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l154 lab=d4}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1320 0 0 {name=MNBN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1290 0 0 {name=l157 lab=ng4}
C {devices/lab_pin.sym} 1380 1320 0 0 {name=l158 lab=enb}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MOP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l161 lab=vrefp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l162 lab=pg4}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l163 lab=c4}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MON4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=l165 lab=c4}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=l166 lab=ng4}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=l167 lab=vrefn}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=l168 lab=vss}
C {devices/capa.sym} 1200 1950 0 0 {name=Cw4 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1920 0 0 {name=l169 lab=c4}
C {devices/lab_pin.sym} 1200 1980 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPAP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l172 lab=d2}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l173 lab=pg2}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPBP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l177 lab=pg2}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=MNAP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l179 lab=pg2}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l180 lab=d2}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l181 lab=nP2}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 820 0 0 {name=MNBP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l183 lab=nP2}
C {devices/lab_pin.sym} 1780 820 0 0 {name=l184 lab=en}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1820 820 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MPAN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l188 lab=d2}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l189 lab=pN2}
C {devices/lab_pin.sym} 1820 1000 0 0 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1160 0 0 {name=MPBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l191 lab=pN2}
C {devices/lab_pin.sym} 1780 1160 0 0 {name=l192 lab=enb}
C {devices/lab_pin.sym} 1820 1190 0 0 {name=l193 lab=ng2}
C {devices/lab_pin.sym} 1820 1160 0 0 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1320 0 0 {name=MNAN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1290 0 0 {name=l195 lab=ng2}
C {devices/lab_pin.sym} 1780 1320 0 0 {name=l196 lab=d2}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1320 0 0 {name=MNBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1290 0 0 {name=l199 lab=ng2}
C {devices/lab_pin.sym} 1980 1320 0 0 {name=l200 lab=enb}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MOP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l203 lab=vrefp}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l204 lab=pg2}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l205 lab=c2}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=l207 lab=c2}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l208 lab=ng2}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=l209 lab=vrefn}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=l210 lab=vss}
C {devices/capa.sym} 1800 1950 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1920 0 0 {name=l211 lab=c2}
C {devices/lab_pin.sym} 1800 1980 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MPAP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l214 lab=d1}
C {devices/lab_pin.sym} 2420 530 0 0 {name=l215 lab=pg1}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MPBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2580 500 0 0 {name=l218 lab=en}
C {devices/lab_pin.sym} 2620 530 0 0 {name=l219 lab=pg1}
C {devices/lab_pin.sym} 2620 500 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MNAP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l221 lab=pg1}
C {devices/lab_pin.sym} 2380 660 0 0 {name=l222 lab=d1}
C {devices/lab_pin.sym} 2420 690 0 0 {name=l223 lab=nP1}
C {devices/lab_pin.sym} 2420 660 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 820 0 0 {name=MNBP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l225 lab=nP1}
C {devices/lab_pin.sym} 2380 820 0 0 {name=l226 lab=en}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1000 0 0 {name=MPAN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 970 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l230 lab=d1}
C {devices/lab_pin.sym} 2420 1030 0 0 {name=l231 lab=pN1}
C {devices/lab_pin.sym} 2420 1000 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1160 0 0 {name=MPBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1130 0 0 {name=l233 lab=pN1}
C {devices/lab_pin.sym} 2380 1160 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 2420 1190 0 0 {name=l235 lab=ng1}
C {devices/lab_pin.sym} 2420 1160 0 0 {name=l236 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1320 0 0 {name=MNAN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1290 0 0 {name=l237 lab=ng1}
C {devices/lab_pin.sym} 2380 1320 0 0 {name=l238 lab=d1}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1320 0 0 {name=MNBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1290 0 0 {name=l241 lab=ng1}
C {devices/lab_pin.sym} 2580 1320 0 0 {name=l242 lab=enb}
C {devices/lab_pin.sym} 2620 1350 0 0 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2620 1320 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MOP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l245 lab=vrefp}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l246 lab=pg1}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l247 lab=c1}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MON1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1670 0 0 {name=l249 lab=c1}
C {devices/lab_pin.sym} 2380 1700 0 0 {name=l250 lab=ng1}
C {devices/lab_pin.sym} 2420 1730 0 0 {name=l251 lab=vrefn}
C {devices/lab_pin.sym} 2420 1700 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 2400 1950 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 1920 0 0 {name=l253 lab=c1}
C {devices/lab_pin.sym} 2400 1980 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MPAPt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 0 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l256 lab=dt}
C {devices/lab_pin.sym} 3020 530 0 0 {name=l257 lab=pgt}
C {devices/lab_pin.sym} 3020 500 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 500 0 0 {name=MPBPt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 470 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 3180 500 0 0 {name=l260 lab=ent}
C {devices/lab_pin.sym} 3220 530 0 0 {name=l261 lab=pgt}
C {devices/lab_pin.sym} 3220 500 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 660 0 0 {name=MNAPt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l263 lab=pgt}
C {devices/lab_pin.sym} 2980 660 0 0 {name=l264 lab=dt}
C {devices/lab_pin.sym} 3020 690 0 0 {name=l265 lab=nPt}
C {devices/lab_pin.sym} 3020 660 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 820 0 0 {name=MNBPt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 790 0 0 {name=l267 lab=nPt}
C {devices/lab_pin.sym} 2980 820 0 0 {name=l268 lab=ent}
C {devices/lab_pin.sym} 3020 850 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 3020 820 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1000 0 0 {name=MPANt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l272 lab=dt}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l273 lab=pNt}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1160 0 0 {name=MPBNt l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1130 0 0 {name=l275 lab=pNt}
C {devices/lab_pin.sym} 2980 1160 0 0 {name=l276 lab=entb}
C {devices/lab_pin.sym} 3020 1190 0 0 {name=l277 lab=ngt}
C {devices/lab_pin.sym} 3020 1160 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1320 0 0 {name=MNANt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1290 0 0 {name=l279 lab=ngt}
C {devices/lab_pin.sym} 2980 1320 0 0 {name=l280 lab=dt}
C {devices/lab_pin.sym} 3020 1350 0 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 3020 1320 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1320 0 0 {name=MNBNt l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 1290 0 0 {name=l283 lab=ngt}
C {devices/lab_pin.sym} 3180 1320 0 0 {name=l284 lab=entb}
C {devices/lab_pin.sym} 3220 1350 0 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 3220 1320 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MOPt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1470 0 0 {name=l287 lab=vrefp}
C {devices/lab_pin.sym} 2980 1500 0 0 {name=l288 lab=pgt}
C {devices/lab_pin.sym} 3020 1530 0 0 {name=l289 lab=ct}
C {devices/lab_pin.sym} 3020 1500 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1700 0 0 {name=MONt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 0 {name=l291 lab=ct}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l292 lab=ngt}
C {devices/lab_pin.sym} 3020 1730 0 0 {name=l293 lab=vrefn}
C {devices/lab_pin.sym} 3020 1700 0 0 {name=l294 lab=vss}
C {devices/capa.sym} 3000 1950 0 0 {name=Cwt m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 1920 0 0 {name=l295 lab=ct}
C {devices/lab_pin.sym} 3000 1980 0 0 {name=l296 lab=vss}
T {Termination enable: off while share is high, so the terminations of both sides can be tied together} 2400 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -500 0 0 {name=MPTEA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -530 0 0 {name=l297 lab=ent_mid}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l298 lab=enb}
C {devices/lab_pin.sym} 3220 -470 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 3220 -500 0 0 {name=l300 lab=vdd}
T {ent = NOR(enb, share), drives one NAND input and the entb inverter} 3270 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -500 0 0 {name=MPTEB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -530 0 0 {name=l301 lab=ent}
C {devices/lab_pin.sym} 3380 -500 0 0 {name=l302 lab=share}
C {devices/lab_pin.sym} 3420 -470 0 0 {name=l303 lab=ent_mid}
C {devices/lab_pin.sym} 3420 -500 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -340 0 0 {name=MNTEA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l305 lab=ent}
C {devices/lab_pin.sym} 3180 -340 0 0 {name=l306 lab=enb}
C {devices/lab_pin.sym} 3220 -310 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 3220 -340 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -340 0 0 {name=MNTEB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -370 0 0 {name=l309 lab=ent}
C {devices/lab_pin.sym} 3380 -340 0 0 {name=l310 lab=share}
C {devices/lab_pin.sym} 3420 -310 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 3420 -340 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -500 0 0 {name=MPTE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 0 {name=l313 lab=entb}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l314 lab=ent}
C {devices/lab_pin.sym} 3620 -470 0 0 {name=l315 lab=vdd}
C {devices/lab_pin.sym} 3620 -500 0 0 {name=l316 lab=vdd}
T {drives one NOR input} 3670 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -340 0 0 {name=MNTE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -370 0 0 {name=l317 lab=entb}
C {devices/lab_pin.sym} 3580 -340 0 0 {name=l318 lab=ent}
C {devices/lab_pin.sym} 3620 -310 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 3620 -340 0 0 {name=l320 lab=vss}
