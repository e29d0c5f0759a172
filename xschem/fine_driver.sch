v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=vfp}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=vfn}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=d16}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=d8}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=d4}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=d2}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=d1}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=dt}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=en}
C {devices/opin.sym} -400 -70 0 0 {name=p12 lab=f16}
C {devices/opin.sym} -400 -40 0 0 {name=p13 lab=f8}
C {devices/opin.sym} -400 -10 0 0 {name=p14 lab=f4}
C {devices/opin.sym} -400 20 0 0 {name=p15 lab=f2}
C {devices/opin.sym} -400 50 0 0 {name=p16 lab=f1}
C {devices/opin.sym} -400 80 0 0 {name=p17 lab=ft}
T {Enable, dummy timing and reference runs} -1400 -1300 0 0 0.3 0.3 {}
T {en low floats every group: both gates of each transmission gate are held off} -1400 -1260 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 -1000 0 0 {name=Cen m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1400 -1030 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -1400 -970 0 0 {name=l2 lab=vss}
T {estimated wire load, the en run along twelve gates} -1350 -1020 0 0 0.2 0.2 {}
T {The dummies turn on a stage after the transmission gates are off, so they take their channel charge from the floating plate} -1400 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -700 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -730 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -1420 -700 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} -1380 -670 0 0 {name=l5 lab=chain1}
C {devices/lab_pin.sym} -1380 -700 0 0 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -540 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -570 0 0 {name=l7 lab=chain1}
C {devices/lab_pin.sym} -1420 -540 0 0 {name=l8 lab=en}
C {devices/lab_pin.sym} -1380 -510 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} -1380 -540 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -330 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -1420 -300 0 0 {name=l12 lab=chain1}
C {devices/lab_pin.sym} -1380 -270 0 0 {name=l13 lab=chain2}
C {devices/lab_pin.sym} -1380 -300 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -140 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 -170 0 0 {name=l15 lab=chain2}
C {devices/lab_pin.sym} -1420 -140 0 0 {name=l16 lab=chain1}
C {devices/lab_pin.sym} -1380 -110 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} -1380 -140 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 100 0 0 {name=MPC3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 70 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l20 lab=chain2}
C {devices/lab_pin.sym} -1380 130 0 0 {name=l21 lab=dummy_n}
C {devices/lab_pin.sym} -1380 100 0 0 {name=l22 lab=vdd}
T {drives the NMOS dummy gates, 36 um x 0.5 um in all} -1330 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 260 0 0 {name=MNC3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 230 0 0 {name=l23 lab=dummy_n}
C {devices/lab_pin.sym} -1420 260 0 0 {name=l24 lab=chain2}
C {devices/lab_pin.sym} -1380 290 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} -1380 260 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 500 0 0 {name=MPC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 470 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -1420 500 0 0 {name=l28 lab=dummy_n}
C {devices/lab_pin.sym} -1380 530 0 0 {name=l29 lab=dummy_p}
C {devices/lab_pin.sym} -1380 500 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 660 0 0 {name=MNC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1380 630 0 0 {name=l31 lab=dummy_p}
C {devices/lab_pin.sym} -1420 660 0 0 {name=l32 lab=dummy_n}
C {devices/lab_pin.sym} -1380 690 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -1380 660 0 0 {name=l34 lab=vss}
C {devices/capa.sym} -1400 900 0 0 {name=Cdn m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1400 870 0 0 {name=l35 lab=dummy_n}
C {devices/lab_pin.sym} -1400 930 0 0 {name=l36 lab=vss}
T {estimated wire load} -1350 880 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 1100 0 0 {name=Cdp m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1400 1070 0 0 {name=l37 lab=dummy_p}
C {devices/lab_pin.sym} -1400 1130 0 0 {name=l38 lab=vss}
T {estimated wire load} -1350 1080 0 0 0.2 0.2 {}
C {devices/res.sym} -1400 1400 0 0 {name=Rfp value=25 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -1400 1370 0 0 {name=l39 lab=vfp}
C {devices/lab_pin.sym} -1400 1430 0 0 {name=l40 lab=vfp_run}
T {estimated wire load, the vfp run along twelve gates} -1350 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 1600 0 0 {name=Cfp m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1400 1570 0 0 {name=l41 lab=vfp_run}
C {devices/lab_pin.sym} -1400 1630 0 0 {name=l42 lab=vss}
T {estimated wire load} -1350 1580 0 0 0.2 0.2 {}
C {devices/res.sym} -1400 1840 0 0 {name=Rfn value=25 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -1400 1810 0 0 {name=l43 lab=vfn}
C {devices/lab_pin.sym} -1400 1870 0 0 {name=l44 lab=vfn_run}
T {estimated wire load, the vfn run along twelve gates} -1350 1820 0 0 0.2 0.2 {}
C {devices/capa.sym} -1400 2040 0 0 {name=Cfn m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -1400 2010 0 0 {name=l45 lab=vfn_run}
C {devices/lab_pin.sym} -1400 2070 0 0 {name=l46 lab=vss}
T {estimated wire load} -1350 2020 0 0 0.2 0.2 {}
T {Gating: each side of a transmission gate gets a NAND with en and an inverter} 0 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1100 0 0 {name=MPD16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -1130 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l48 lab=d16}
C {devices/lab_pin.sym} 20 -1070 0 0 {name=l49 lab=db16}
C {devices/lab_pin.sym} 20 -1100 0 0 {name=l50 lab=vdd}
T {only drives one NAND input} 70 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -940 0 0 {name=MND16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -970 0 0 {name=l51 lab=db16}
C {devices/lab_pin.sym} -20 -940 0 0 {name=l52 lab=d16}
C {devices/lab_pin.sym} 20 -910 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 -940 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPHA16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l56 lab=d16}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l57 lab=ph16}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l58 lab=vdd}
T {drives the PMOS gate of its group and the inverter after it} 70 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MPHB16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l61 lab=ph16}
C {devices/lab_pin.sym} 220 -700 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MNHA16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l63 lab=ph16}
C {devices/lab_pin.sym} -20 -540 0 0 {name=l64 lab=d16}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l65 lab=hx16}
C {devices/lab_pin.sym} 20 -540 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -380 0 0 {name=MNHB16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l67 lab=hx16}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l68 lab=en}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l70 lab=vss}
T {enable at the foot, since d is the later input in a trial} 70 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPHI16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l72 lab=ph16}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l73 lab=nh16}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l74 lab=vdd}
T {sized for the NMOS gate of its group} 70 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNHI16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l75 lab=nh16}
C {devices/lab_pin.sym} -20 20 0 0 {name=l76 lab=ph16}
C {devices/lab_pin.sym} 20 50 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 20 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPLA16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l80 lab=db16}
C {devices/lab_pin.sym} 20 290 0 0 {name=l81 lab=pl16}
C {devices/lab_pin.sym} 20 260 0 0 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPLB16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 180 260 0 0 {name=l84 lab=en}
C {devices/lab_pin.sym} 220 290 0 0 {name=l85 lab=pl16}
C {devices/lab_pin.sym} 220 260 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MNLA16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l87 lab=pl16}
C {devices/lab_pin.sym} -20 420 0 0 {name=l88 lab=db16}
C {devices/lab_pin.sym} 20 450 0 0 {name=l89 lab=lx16}
C {devices/lab_pin.sym} 20 420 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MNLB16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l91 lab=lx16}
C {devices/lab_pin.sym} -20 580 0 0 {name=l92 lab=en}
C {devices/lab_pin.sym} 20 610 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 580 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 820 0 0 {name=MPLI16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 790 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -20 820 0 0 {name=l96 lab=pl16}
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 lab=nl16}
C {devices/lab_pin.sym} 20 820 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 980 0 0 {name=MNLI16 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l99 lab=nl16}
C {devices/lab_pin.sym} -20 980 0 0 {name=l100 lab=pl16}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 20 980 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MHN16 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l103 lab=vfp_run}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l104 lab=nh16}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l105 lab=f16}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l106 lab=vss}
T {long channel for a lower threshold at 0.55 V, 2 um a unit gives about 9 kOhm and 0.35 ns with a unit at ss_cold} 70 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MHP16 l=0.3u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l107 lab=vfp_run}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l108 lab=ph16}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l109 lab=f16}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l110 lab=vdd}
T {helps at fast corners, little at ss_cold} 70 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MLN16 l=0.5u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l111 lab=vfn_run}
C {devices/lab_pin.sym} -20 1620 0 0 {name=l112 lab=nl16}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l113 lab=f16}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MLP16 l=0.3u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l115 lab=vfn_run}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l116 lab=pl16}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l117 lab=f16}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2320 0 0 {name=MDN16 l=0.5u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2290 0 0 {name=l119 lab=f16}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l120 lab=dummy_n}
C {devices/lab_pin.sym} 20 2350 0 0 {name=l121 lab=f16}
C {devices/lab_pin.sym} 20 2320 0 0 {name=l122 lab=vss}
T {9/16 of the NMOS width, takes back the charge the gate leaves on the floating plate (ratio set at tt)} 70 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2520 0 0 {name=MDP16 l=0.3u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l123 lab=f16}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l124 lab=dummy_p}
C {devices/lab_pin.sym} 20 2550 0 0 {name=l125 lab=f16}
C {devices/lab_pin.sym} 20 2520 0 0 {name=l126 lab=vdd}
T {9/16 of the PMOS width} 70 2500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2070 0 0 {name=Cw16 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2040 0 0 {name=l127 lab=f16}
C {devices/lab_pin.sym} 0 2100 0 0 {name=l128 lab=vss}
T {estimated wire load} 50 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -1100 0 0 {name=MPD8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -1130 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 580 -1100 0 0 {name=l130 lab=d8}
C {devices/lab_pin.sym} 620 -1070 0 0 {name=l131 lab=db8}
C {devices/lab_pin.sym} 620 -1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -940 0 0 {name=MND8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -970 0 0 {name=l133 lab=db8}
C {devices/lab_pin.sym} 580 -940 0 0 {name=l134 lab=d8}
C {devices/lab_pin.sym} 620 -910 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 620 -940 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MPHA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l138 lab=d8}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l139 lab=ph8}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -700 0 0 {name=MPHB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 820 -670 0 0 {name=l143 lab=ph8}
C {devices/lab_pin.sym} 820 -700 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -540 0 0 {name=MNHA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l145 lab=ph8}
C {devices/lab_pin.sym} 580 -540 0 0 {name=l146 lab=d8}
C {devices/lab_pin.sym} 620 -510 0 0 {name=l147 lab=hx8}
C {devices/lab_pin.sym} 620 -540 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -380 0 0 {name=MNHB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -410 0 0 {name=l149 lab=hx8}
C {devices/lab_pin.sym} 580 -380 0 0 {name=l150 lab=en}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 620 -380 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -140 0 0 {name=MPHI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l154 lab=ph8}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l155 lab=nh8}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MNHI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l157 lab=nh8}
C {devices/lab_pin.sym} 580 20 0 0 {name=l158 lab=ph8}
C {devices/lab_pin.sym} 620 50 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 20 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MPLA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l162 lab=db8}
C {devices/lab_pin.sym} 620 290 0 0 {name=l163 lab=pl8}
C {devices/lab_pin.sym} 620 260 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=MPLB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 780 260 0 0 {name=l166 lab=en}
C {devices/lab_pin.sym} 820 290 0 0 {name=l167 lab=pl8}
C {devices/lab_pin.sym} 820 260 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=MNLA8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 0 {name=l169 lab=pl8}
C {devices/lab_pin.sym} 580 420 0 0 {name=l170 lab=db8}
C {devices/lab_pin.sym} 620 450 0 0 {name=l171 lab=lx8}
C {devices/lab_pin.sym} 620 420 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 580 0 0 {name=MNLB8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 0 {name=l173 lab=lx8}
C {devices/lab_pin.sym} 580 580 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 620 610 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 620 580 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 820 0 0 {name=MPLI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 790 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 580 820 0 0 {name=l178 lab=pl8}
C {devices/lab_pin.sym} 620 850 0 0 {name=l179 lab=nl8}
C {devices/lab_pin.sym} 620 820 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=MNLI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 950 0 0 {name=l181 lab=nl8}
C {devices/lab_pin.sym} 580 980 0 0 {name=l182 lab=pl8}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 620 980 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1220 0 0 {name=MHN8 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1190 0 0 {name=l185 lab=vfp_run}
C {devices/lab_pin.sym} 580 1220 0 0 {name=l186 lab=nh8}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l187 lab=f8}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1420 0 0 {name=MHP8 l=0.3u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1390 0 0 {name=l189 lab=vfp_run}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l190 lab=ph8}
C {devices/lab_pin.sym} 620 1450 0 0 {name=l191 lab=f8}
C {devices/lab_pin.sym} 620 1420 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1620 0 0 {name=MLN8 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l193 lab=vfn_run}
C {devices/lab_pin.sym} 580 1620 0 0 {name=l194 lab=nl8}
C {devices/lab_pin.sym} 620 1650 0 0 {name=l195 lab=f8}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MLP8 l=0.3u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l197 lab=vfn_run}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l198 lab=pl8}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l199 lab=f8}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2320 0 0 {name=MDN8 l=0.5u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2290 0 0 {name=l201 lab=f8}
C {devices/lab_pin.sym} 580 2320 0 0 {name=l202 lab=dummy_n}
C {devices/lab_pin.sym} 620 2350 0 0 {name=l203 lab=f8}
C {devices/lab_pin.sym} 620 2320 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2520 0 0 {name=MDP8 l=0.3u w=4.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2490 0 0 {name=l205 lab=f8}
C {devices/lab_pin.sym} 580 2520 0 0 {name=l206 lab=dummy_p}
C {devices/lab_pin.sym} 620 2550 0 0 {name=l207 lab=f8}
C {devices/lab_pin.sym} 620 2520 0 0 {name=l208 lab=vdd}
C {devices/capa.sym} 600 2070 0 0 {name=Cw8 m=1 value=12f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 2040 0 0 {name=l209 lab=f8}
C {devices/lab_pin.sym} 600 2100 0 0 {name=l210 lab=vss}
T {estimated wire load} 650 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1100 0 0 {name=MPD4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -1130 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1180 -1100 0 0 {name=l212 lab=d4}
C {devices/lab_pin.sym} 1220 -1070 0 0 {name=l213 lab=db4}
C {devices/lab_pin.sym} 1220 -1100 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -940 0 0 {name=MND4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -970 0 0 {name=l215 lab=db4}
C {devices/lab_pin.sym} 1180 -940 0 0 {name=l216 lab=d4}
C {devices/lab_pin.sym} 1220 -910 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1220 -940 0 0 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -700 0 0 {name=MPHA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l220 lab=d4}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l221 lab=ph4}
C {devices/lab_pin.sym} 1220 -700 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -700 0 0 {name=MPHB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l224 lab=en}
C {devices/lab_pin.sym} 1420 -670 0 0 {name=l225 lab=ph4}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -540 0 0 {name=MNHA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l227 lab=ph4}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l228 lab=d4}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l229 lab=hx4}
C {devices/lab_pin.sym} 1220 -540 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -380 0 0 {name=MNHB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l231 lab=hx4}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l232 lab=en}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 1220 -380 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -140 0 0 {name=MPHI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=l236 lab=ph4}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=l237 lab=nh4}
C {devices/lab_pin.sym} 1220 -140 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 20 0 0 {name=MNHI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l239 lab=nh4}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l240 lab=ph4}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MPLA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l244 lab=db4}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l245 lab=pl4}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MPLB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l248 lab=en}
C {devices/lab_pin.sym} 1420 290 0 0 {name=l249 lab=pl4}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MNLA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l251 lab=pl4}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l252 lab=db4}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l253 lab=lx4}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 580 0 0 {name=MNLB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l255 lab=lx4}
C {devices/lab_pin.sym} 1180 580 0 0 {name=l256 lab=en}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 820 0 0 {name=MPLI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1180 820 0 0 {name=l260 lab=pl4}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l261 lab=nl4}
C {devices/lab_pin.sym} 1220 820 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 980 0 0 {name=MNLI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l263 lab=nl4}
C {devices/lab_pin.sym} 1180 980 0 0 {name=l264 lab=pl4}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1220 0 0 {name=MHN4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l267 lab=vfp_run}
C {devices/lab_pin.sym} 1180 1220 0 0 {name=l268 lab=nh4}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l269 lab=f4}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1420 0 0 {name=MHP4 l=0.3u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l271 lab=vfp_run}
C {devices/lab_pin.sym} 1180 1420 0 0 {name=l272 lab=ph4}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l273 lab=f4}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1620 0 0 {name=MLN4 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l275 lab=vfn_run}
C {devices/lab_pin.sym} 1180 1620 0 0 {name=l276 lab=nl4}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l277 lab=f4}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MLP4 l=0.3u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 0 {name=l279 lab=vfn_run}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l280 lab=pl4}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l281 lab=f4}
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2320 0 0 {name=MDN4 l=0.5u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2290 0 0 {name=l283 lab=f4}
C {devices/lab_pin.sym} 1180 2320 0 0 {name=l284 lab=dummy_n}
C {devices/lab_pin.sym} 1220 2350 0 0 {name=l285 lab=f4}
C {devices/lab_pin.sym} 1220 2320 0 0 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2520 0 0 {name=MDP4 l=0.3u w=2.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2490 0 0 {name=l287 lab=f4}
C {devices/lab_pin.sym} 1180 2520 0 0 {name=l288 lab=dummy_p}
C {devices/lab_pin.sym} 1220 2550 0 0 {name=l289 lab=f4}
C {devices/lab_pin.sym} 1220 2520 0 0 {name=l290 lab=vdd}
C {devices/capa.sym} 1200 2070 0 0 {name=Cw4 m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 2040 0 0 {name=l291 lab=f4}
C {devices/lab_pin.sym} 1200 2100 0 0 {name=l292 lab=vss}
T {estimated wire load} 1250 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1100 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -1130 0 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 1780 -1100 0 0 {name=l294 lab=d2}
C {devices/lab_pin.sym} 1820 -1070 0 0 {name=l295 lab=db2}
C {devices/lab_pin.sym} 1820 -1100 0 0 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -940 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -970 0 0 {name=l297 lab=db2}
C {devices/lab_pin.sym} 1780 -940 0 0 {name=l298 lab=d2}
C {devices/lab_pin.sym} 1820 -910 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 1820 -940 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -700 0 0 {name=MPHA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l302 lab=d2}
C {devices/lab_pin.sym} 1820 -670 0 0 {name=l303 lab=ph2}
C {devices/lab_pin.sym} 1820 -700 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -700 0 0 {name=MPHB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l306 lab=en}
C {devices/lab_pin.sym} 2020 -670 0 0 {name=l307 lab=ph2}
C {devices/lab_pin.sym} 2020 -700 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -540 0 0 {name=MNHA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -570 0 0 {name=l309 lab=ph2}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l310 lab=d2}
C {devices/lab_pin.sym} 1820 -510 0 0 {name=l311 lab=hx2}
C {devices/lab_pin.sym} 1820 -540 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -380 0 0 {name=MNHB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -410 0 0 {name=l313 lab=hx2}
C {devices/lab_pin.sym} 1780 -380 0 0 {name=l314 lab=en}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 1820 -380 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -140 0 0 {name=MPHI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 1780 -140 0 0 {name=l318 lab=ph2}
C {devices/lab_pin.sym} 1820 -110 0 0 {name=l319 lab=nh2}
C {devices/lab_pin.sym} 1820 -140 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 20 0 0 {name=MNHI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l321 lab=nh2}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l322 lab=ph2}
C {devices/lab_pin.sym} 1820 50 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1820 20 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPLA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l326 lab=db2}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l327 lab=pl2}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 260 0 0 {name=MPLB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l330 lab=en}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l331 lab=pl2}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=MNLA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l333 lab=pl2}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l334 lab=db2}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l335 lab=lx2}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 580 0 0 {name=MNLB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l337 lab=lx2}
C {devices/lab_pin.sym} 1780 580 0 0 {name=l338 lab=en}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 820 0 0 {name=MPLI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l341 lab=vdd}
C {devices/lab_pin.sym} 1780 820 0 0 {name=l342 lab=pl2}
C {devices/lab_pin.sym} 1820 850 0 0 {name=l343 lab=nl2}
C {devices/lab_pin.sym} 1820 820 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 980 0 0 {name=MNLI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l345 lab=nl2}
C {devices/lab_pin.sym} 1780 980 0 0 {name=l346 lab=pl2}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1820 980 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1220 0 0 {name=MHN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1190 0 0 {name=l349 lab=vfp_run}
C {devices/lab_pin.sym} 1780 1220 0 0 {name=l350 lab=nh2}
C {devices/lab_pin.sym} 1820 1250 0 0 {name=l351 lab=f2}
C {devices/lab_pin.sym} 1820 1220 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1420 0 0 {name=MHP2 l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1390 0 0 {name=l353 lab=vfp_run}
C {devices/lab_pin.sym} 1780 1420 0 0 {name=l354 lab=ph2}
C {devices/lab_pin.sym} 1820 1450 0 0 {name=l355 lab=f2}
C {devices/lab_pin.sym} 1820 1420 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1620 0 0 {name=MLN2 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l357 lab=vfn_run}
C {devices/lab_pin.sym} 1780 1620 0 0 {name=l358 lab=nl2}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l359 lab=f2}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MLP2 l=0.3u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l361 lab=vfn_run}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l362 lab=pl2}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l363 lab=f2}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2320 0 0 {name=MDN2 l=0.5u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2290 0 0 {name=l365 lab=f2}
C {devices/lab_pin.sym} 1780 2320 0 0 {name=l366 lab=dummy_n}
C {devices/lab_pin.sym} 1820 2350 0 0 {name=l367 lab=f2}
C {devices/lab_pin.sym} 1820 2320 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2520 0 0 {name=MDP2 l=0.3u w=1.125u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2490 0 0 {name=l369 lab=f2}
C {devices/lab_pin.sym} 1780 2520 0 0 {name=l370 lab=dummy_p}
C {devices/lab_pin.sym} 1820 2550 0 0 {name=l371 lab=f2}
C {devices/lab_pin.sym} 1820 2520 0 0 {name=l372 lab=vdd}
C {devices/capa.sym} 1800 2070 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 2040 0 0 {name=l373 lab=f2}
C {devices/lab_pin.sym} 1800 2100 0 0 {name=l374 lab=vss}
T {estimated wire load} 1850 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -1100 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -1130 0 0 {name=l375 lab=vdd}
C {devices/lab_pin.sym} 2380 -1100 0 0 {name=l376 lab=d1}
C {devices/lab_pin.sym} 2420 -1070 0 0 {name=l377 lab=db1}
C {devices/lab_pin.sym} 2420 -1100 0 0 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -940 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -970 0 0 {name=l379 lab=db1}
C {devices/lab_pin.sym} 2380 -940 0 0 {name=l380 lab=d1}
C {devices/lab_pin.sym} 2420 -910 0 0 {name=l381 lab=vss}
C {devices/lab_pin.sym} 2420 -940 0 0 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -700 0 0 {name=MPHA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 0 {name=l383 lab=vdd}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l384 lab=d1}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l385 lab=ph1}
C {devices/lab_pin.sym} 2420 -700 0 0 {name=l386 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -700 0 0 {name=MPHB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -730 0 0 {name=l387 lab=vdd}
C {devices/lab_pin.sym} 2580 -700 0 0 {name=l388 lab=en}
C {devices/lab_pin.sym} 2620 -670 0 0 {name=l389 lab=ph1}
C {devices/lab_pin.sym} 2620 -700 0 0 {name=l390 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -540 0 0 {name=MNHA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l391 lab=ph1}
C {devices/lab_pin.sym} 2380 -540 0 0 {name=l392 lab=d1}
C {devices/lab_pin.sym} 2420 -510 0 0 {name=l393 lab=hx1}
C {devices/lab_pin.sym} 2420 -540 0 0 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -380 0 0 {name=MNHB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -410 0 0 {name=l395 lab=hx1}
C {devices/lab_pin.sym} 2380 -380 0 0 {name=l396 lab=en}
C {devices/lab_pin.sym} 2420 -350 0 0 {name=l397 lab=vss}
C {devices/lab_pin.sym} 2420 -380 0 0 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -140 0 0 {name=MPHI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l400 lab=ph1}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l401 lab=nh1}
C {devices/lab_pin.sym} 2420 -140 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 20 0 0 {name=MNHI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -10 0 0 {name=l403 lab=nh1}
C {devices/lab_pin.sym} 2380 20 0 0 {name=l404 lab=ph1}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l405 lab=vss}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l406 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 260 0 0 {name=MPLA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l408 lab=db1}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l409 lab=pl1}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 260 0 0 {name=MPLB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 2580 260 0 0 {name=l412 lab=en}
C {devices/lab_pin.sym} 2620 290 0 0 {name=l413 lab=pl1}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MNLA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 390 0 0 {name=l415 lab=pl1}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l416 lab=db1}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l417 lab=lx1}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 580 0 0 {name=MNLB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 550 0 0 {name=l419 lab=lx1}
C {devices/lab_pin.sym} 2380 580 0 0 {name=l420 lab=en}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l421 lab=vss}
C {devices/lab_pin.sym} 2420 580 0 0 {name=l422 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 820 0 0 {name=MPLI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l423 lab=vdd}
C {devices/lab_pin.sym} 2380 820 0 0 {name=l424 lab=pl1}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l425 lab=nl1}
C {devices/lab_pin.sym} 2420 820 0 0 {name=l426 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 980 0 0 {name=MNLI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 950 0 0 {name=l427 lab=nl1}
C {devices/lab_pin.sym} 2380 980 0 0 {name=l428 lab=pl1}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l429 lab=vss}
C {devices/lab_pin.sym} 2420 980 0 0 {name=l430 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1220 0 0 {name=MHN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1190 0 0 {name=l431 lab=vfp_run}
C {devices/lab_pin.sym} 2380 1220 0 0 {name=l432 lab=nh1}
C {devices/lab_pin.sym} 2420 1250 0 0 {name=l433 lab=f1}
C {devices/lab_pin.sym} 2420 1220 0 0 {name=l434 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1420 0 0 {name=MHP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1390 0 0 {name=l435 lab=vfp_run}
C {devices/lab_pin.sym} 2380 1420 0 0 {name=l436 lab=ph1}
C {devices/lab_pin.sym} 2420 1450 0 0 {name=l437 lab=f1}
C {devices/lab_pin.sym} 2420 1420 0 0 {name=l438 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1620 0 0 {name=MLN1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1590 0 0 {name=l439 lab=vfn_run}
C {devices/lab_pin.sym} 2380 1620 0 0 {name=l440 lab=nl1}
C {devices/lab_pin.sym} 2420 1650 0 0 {name=l441 lab=f1}
C {devices/lab_pin.sym} 2420 1620 0 0 {name=l442 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1820 0 0 {name=MLP1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1790 0 0 {name=l443 lab=vfn_run}
C {devices/lab_pin.sym} 2380 1820 0 0 {name=l444 lab=pl1}
C {devices/lab_pin.sym} 2420 1850 0 0 {name=l445 lab=f1}
C {devices/lab_pin.sym} 2420 1820 0 0 {name=l446 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2320 0 0 {name=MDN1 l=0.5u w=1.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2290 0 0 {name=l447 lab=f1}
C {devices/lab_pin.sym} 2380 2320 0 0 {name=l448 lab=dummy_n}
C {devices/lab_pin.sym} 2420 2350 0 0 {name=l449 lab=f1}
C {devices/lab_pin.sym} 2420 2320 0 0 {name=l450 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2520 0 0 {name=MDP1 l=0.3u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2490 0 0 {name=l451 lab=f1}
C {devices/lab_pin.sym} 2380 2520 0 0 {name=l452 lab=dummy_p}
C {devices/lab_pin.sym} 2420 2550 0 0 {name=l453 lab=f1}
C {devices/lab_pin.sym} 2420 2520 0 0 {name=l454 lab=vdd}
C {devices/capa.sym} 2400 2070 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 2040 0 0 {name=l455 lab=f1}
C {devices/lab_pin.sym} 2400 2100 0 0 {name=l456 lab=vss}
T {estimated wire load} 2450 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -1100 0 0 {name=MPDt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -1130 0 0 {name=l457 lab=vdd}
C {devices/lab_pin.sym} 2980 -1100 0 0 {name=l458 lab=dt}
C {devices/lab_pin.sym} 3020 -1070 0 0 {name=l459 lab=dbt}
C {devices/lab_pin.sym} 3020 -1100 0 0 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -940 0 0 {name=MNDt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -970 0 0 {name=l461 lab=dbt}
C {devices/lab_pin.sym} 2980 -940 0 0 {name=l462 lab=dt}
C {devices/lab_pin.sym} 3020 -910 0 0 {name=l463 lab=vss}
C {devices/lab_pin.sym} 3020 -940 0 0 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -700 0 0 {name=MPHAt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -730 0 0 {name=l465 lab=vdd}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l466 lab=dt}
C {devices/lab_pin.sym} 3020 -670 0 0 {name=l467 lab=pht}
C {devices/lab_pin.sym} 3020 -700 0 0 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -700 0 0 {name=MPHBt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -730 0 0 {name=l469 lab=vdd}
C {devices/lab_pin.sym} 3180 -700 0 0 {name=l470 lab=en}
C {devices/lab_pin.sym} 3220 -670 0 0 {name=l471 lab=pht}
C {devices/lab_pin.sym} 3220 -700 0 0 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -540 0 0 {name=MNHAt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l473 lab=pht}
C {devices/lab_pin.sym} 2980 -540 0 0 {name=l474 lab=dt}
C {devices/lab_pin.sym} 3020 -510 0 0 {name=l475 lab=hxt}
C {devices/lab_pin.sym} 3020 -540 0 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -380 0 0 {name=MNHBt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -410 0 0 {name=l477 lab=hxt}
C {devices/lab_pin.sym} 2980 -380 0 0 {name=l478 lab=en}
C {devices/lab_pin.sym} 3020 -350 0 0 {name=l479 lab=vss}
C {devices/lab_pin.sym} 3020 -380 0 0 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -140 0 0 {name=MPHIt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l481 lab=vdd}
C {devices/lab_pin.sym} 2980 -140 0 0 {name=l482 lab=pht}
C {devices/lab_pin.sym} 3020 -110 0 0 {name=l483 lab=nht}
C {devices/lab_pin.sym} 3020 -140 0 0 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 20 0 0 {name=MNHIt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -10 0 0 {name=l485 lab=nht}
C {devices/lab_pin.sym} 2980 20 0 0 {name=l486 lab=pht}
C {devices/lab_pin.sym} 3020 50 0 0 {name=l487 lab=vss}
C {devices/lab_pin.sym} 3020 20 0 0 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 260 0 0 {name=MPLAt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l489 lab=vdd}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l490 lab=dbt}
C {devices/lab_pin.sym} 3020 290 0 0 {name=l491 lab=plt}
C {devices/lab_pin.sym} 3020 260 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 260 0 0 {name=MPLBt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l493 lab=vdd}
C {devices/lab_pin.sym} 3180 260 0 0 {name=l494 lab=en}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l495 lab=plt}
C {devices/lab_pin.sym} 3220 260 0 0 {name=l496 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 420 0 0 {name=MNLAt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 390 0 0 {name=l497 lab=plt}
C {devices/lab_pin.sym} 2980 420 0 0 {name=l498 lab=dbt}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l499 lab=lxt}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 580 0 0 {name=MNLBt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 550 0 0 {name=l501 lab=lxt}
C {devices/lab_pin.sym} 2980 580 0 0 {name=l502 lab=en}
C {devices/lab_pin.sym} 3020 610 0 0 {name=l503 lab=vss}
C {devices/lab_pin.sym} 3020 580 0 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 820 0 0 {name=MPLIt l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 790 0 0 {name=l505 lab=vdd}
C {devices/lab_pin.sym} 2980 820 0 0 {name=l506 lab=plt}
C {devices/lab_pin.sym} 3020 850 0 0 {name=l507 lab=nlt}
C {devices/lab_pin.sym} 3020 820 0 0 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 980 0 0 {name=MNLIt l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 950 0 0 {name=l509 lab=nlt}
C {devices/lab_pin.sym} 2980 980 0 0 {name=l510 lab=plt}
C {devices/lab_pin.sym} 3020 1010 0 0 {name=l511 lab=vss}
C {devices/lab_pin.sym} 3020 980 0 0 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1220 0 0 {name=MHNt l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1190 0 0 {name=l513 lab=vfp_run}
C {devices/lab_pin.sym} 2980 1220 0 0 {name=l514 lab=nht}
C {devices/lab_pin.sym} 3020 1250 0 0 {name=l515 lab=ft}
C {devices/lab_pin.sym} 3020 1220 0 0 {name=l516 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1420 0 0 {name=MHPt l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1390 0 0 {name=l517 lab=vfp_run}
C {devices/lab_pin.sym} 2980 1420 0 0 {name=l518 lab=pht}
C {devices/lab_pin.sym} 3020 1450 0 0 {name=l519 lab=ft}
C {devices/lab_pin.sym} 3020 1420 0 0 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1620 0 0 {name=MLNt l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1590 0 0 {name=l521 lab=vfn_run}
C {devices/lab_pin.sym} 2980 1620 0 0 {name=l522 lab=nlt}
C {devices/lab_pin.sym} 3020 1650 0 0 {name=l523 lab=ft}
C {devices/lab_pin.sym} 3020 1620 0 0 {name=l524 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1820 0 0 {name=MLPt l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 1790 0 0 {name=l525 lab=vfn_run}
C {devices/lab_pin.sym} 2980 1820 0 0 {name=l526 lab=plt}
C {devices/lab_pin.sym} 3020 1850 0 0 {name=l527 lab=ft}
C {devices/lab_pin.sym} 3020 1820 0 0 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2320 0 0 {name=MDNt l=0.5u w=1.125u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2290 0 0 {name=l529 lab=ft}
C {devices/lab_pin.sym} 2980 2320 0 0 {name=l530 lab=dummy_n}
C {devices/lab_pin.sym} 3020 2350 0 0 {name=l531 lab=ft}
C {devices/lab_pin.sym} 3020 2320 0 0 {name=l532 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2520 0 0 {name=MDPt l=0.3u w=0.56u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 2490 0 0 {name=l533 lab=ft}
C {devices/lab_pin.sym} 2980 2520 0 0 {name=l534 lab=dummy_p}
C {devices/lab_pin.sym} 3020 2550 0 0 {name=l535 lab=ft}
C {devices/lab_pin.sym} 3020 2520 0 0 {name=l536 lab=vdd}
C {devices/capa.sym} 3000 2070 0 0 {name=Cwt m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3000 2040 0 0 {name=l537 lab=ft}
C {devices/lab_pin.sym} 3000 2100 0 0 {name=l538 lab=vss}
T {estimated wire load} 3050 2050 0 0 0.2 0.2 {}
