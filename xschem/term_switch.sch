v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=share}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=cpt}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=cnt}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=hold}
T {Order of events} 0 -620 0 0 0.3 0.3 {}
T {hold rises with share and three-states both terminations, the switch closes four slow stages later, and on the way back hold falls only after the switch is open} 0 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MPD1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=s1}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=share}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {long channel, slow on purpose: each stage of the chain adds about 100 ps at tt} 70 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=MND1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l6 lab=share}
C {devices/lab_pin.sym} 20 -210 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MPD2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l9 lab=s2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 lab=s1}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=MND2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l13 lab=s2}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPD3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l17 lab=s3}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 lab=s2}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=MND3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l21 lab=s3}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l22 lab=s2}
C {devices/lab_pin.sym} 820 -210 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPD4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l25 lab=sd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l26 lab=s3}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=MND4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l29 lab=sd}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l30 lab=s3}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1600 -400 0 0 {name=Cd1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} 1600 -370 0 0 {name=l34 lab=vss}
T {estimated wire load} 1650 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -400 0 0 {name=Cd2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l35 lab=s2}
C {devices/lab_pin.sym} 1800 -370 0 0 {name=l36 lab=vss}
T {estimated wire load} 1850 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 -400 0 0 {name=Cd3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l37 lab=s3}
C {devices/lab_pin.sym} 2000 -370 0 0 {name=l38 lab=vss}
T {estimated wire load} 2050 -420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 -400 0 0 {name=Cd4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l39 lab=sd}
C {devices/lab_pin.sym} 2200 -370 0 0 {name=l40 lab=vss}
T {estimated wire load} 2250 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPGA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l41 lab=onb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l42 lab=share}
C {devices/lab_pin.sym} 20 30 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l44 lab=vdd}
T {onb = NAND(share, sd): on after the chain, off as soon as share falls; drives the PMOS switch gate} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l45 lab=onb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=sd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNGA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l49 lab=onb}
C {devices/lab_pin.sym} -20 160 0 0 {name=l50 lab=share}
C {devices/lab_pin.sym} 20 190 0 0 {name=l51 lab=onb_mid}
C {devices/lab_pin.sym} 20 160 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 130 0 0 {name=l53 lab=onb_mid}
C {devices/lab_pin.sym} 180 160 0 0 {name=l54 lab=sd}
C {devices/lab_pin.sym} 220 190 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 160 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPG l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l57 lab=on}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 lab=onb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l60 lab=vdd}
T {drives the NMOS switch gate} 670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 160 0 0 {name=MNG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l61 lab=on}
C {devices/lab_pin.sym} 580 160 0 0 {name=l62 lab=onb}
C {devices/lab_pin.sym} 620 190 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPH1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l65 lab=g1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l66 lab=on}
C {devices/lab_pin.sym} 20 430 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l68 lab=vdd}
T {hold waits for the switch gate to fall through two slow stages} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNH1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l69 lab=g1}
C {devices/lab_pin.sym} -20 560 0 0 {name=l70 lab=on}
C {devices/lab_pin.sym} 20 590 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 560 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPH2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l73 lab=gd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l74 lab=g1}
C {devices/lab_pin.sym} 420 430 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 420 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=MNH2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 0 {name=l77 lab=gd}
C {devices/lab_pin.sym} 380 560 0 0 {name=l78 lab=g1}
C {devices/lab_pin.sym} 420 590 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 560 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPHA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l81 lab=holdb_mid}
C {devices/lab_pin.sym} 780 400 0 0 {name=l82 lab=share}
C {devices/lab_pin.sym} 820 430 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l84 lab=vdd}
T {holdb = NOR(share, gd)} 870 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPHB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l85 lab=holdb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l86 lab=gd}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l87 lab=holdb_mid}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MNHA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 530 0 0 {name=l89 lab=holdb}
C {devices/lab_pin.sym} 780 560 0 0 {name=l90 lab=share}
C {devices/lab_pin.sym} 820 590 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 820 560 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=MNHB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l93 lab=holdb}
C {devices/lab_pin.sym} 980 560 0 0 {name=l94 lab=gd}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPH l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l97 lab=hold}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l98 lab=holdb}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l100 lab=vdd}
T {drives the termination enables of both coarse drivers} 1470 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MNH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l101 lab=hold}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l102 lab=holdb}
C {devices/lab_pin.sym} 1420 590 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 1800 400 0 0 {name=Chold m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 370 0 0 {name=l105 lab=hold}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l106 lab=vss}
T {estimated wire load, the run to both coarse drivers} 1850 380 0 0 0.2 0.2 {}
T {Switch} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MSN l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l107 lab=cpt}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l108 lab=on}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l109 lab=cnt}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l110 lab=vss}
T {long channel for its lower threshold, since both plates meet near 0.6 V where a short NMOS has little overdrive at 1.08 V} 70 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MSP l=0.3u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l111 lab=cpt}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l112 lab=onb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l113 lab=cnt}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l114 lab=vdd}
T {completes the gate near 0.6 V; both plates share in well under 1 ns at ss_cold} 70 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1000 0 0 {name=Cwp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 970 0 0 {name=l115 lab=cpt}
C {devices/lab_pin.sym} 800 1030 0 0 {name=l116 lab=vss}
T {estimated wire load, the run from the P array} 850 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cwn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l117 lab=cnt}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l118 lab=vss}
T {estimated wire load, the run from the N array} 850 1180 0 0 0.2 0.2 {}
