v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=bottom}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=vfp}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=vfn}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bottom}
T {200 Ohm, 400 um2, wide for matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R2 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l3 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l5 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R4 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l7 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l8 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l9 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l10 sig_type=std_logic lab=n4}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R6 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l11 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l12 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R7 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l13 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l14 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R8 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l15 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l16 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=R9 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l17 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 0 -610 0 0 {name=l18 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R10 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l19 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l20 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R11 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l21 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l22 sig_type=std_logic lab=n10}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R12 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -910 0 0 {name=l23 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 0 -850 0 0 {name=l24 sig_type=std_logic lab=t11}
C {sg13g2_pr/rppd.sym} 0 -960 0 0 {name=R13 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -990 0 0 {name=l25 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l26 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 0 -1040 0 0 {name=R14 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l27 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 0 -1010 0 0 {name=l28 sig_type=std_logic lab=t13}
C {sg13g2_pr/rppd.sym} 0 -1120 0 0 {name=R15 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1150 0 0 {name=l29 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 0 -1090 0 0 {name=l30 sig_type=std_logic lab=n14}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R16 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l31 sig_type=std_logic lab=n16}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l32 sig_type=std_logic lab=n15}
C {sg13g2_pr/rppd.sym} 0 -1280 0 0 {name=R17 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1310 0 0 {name=l33 sig_type=std_logic lab=n17}
C {devices/lab_pin.sym} 0 -1250 0 0 {name=l34 sig_type=std_logic lab=n16}
C {sg13g2_pr/rppd.sym} 0 -1360 0 0 {name=R18 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1390 0 0 {name=l35 sig_type=std_logic lab=n18}
C {devices/lab_pin.sym} 0 -1330 0 0 {name=l36 sig_type=std_logic lab=n17}
C {sg13g2_pr/rppd.sym} 0 -1440 0 0 {name=R19 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1470 0 0 {name=l37 sig_type=std_logic lab=n19}
C {devices/lab_pin.sym} 0 -1410 0 0 {name=l38 sig_type=std_logic lab=n18}
C {sg13g2_pr/rppd.sym} 0 -1520 0 0 {name=R20 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1550 0 0 {name=l39 sig_type=std_logic lab=n20}
C {devices/lab_pin.sym} 0 -1490 0 0 {name=l40 sig_type=std_logic lab=n19}
C {sg13g2_pr/rppd.sym} 0 -1600 0 0 {name=R21 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1630 0 0 {name=l41 sig_type=std_logic lab=n21}
C {devices/lab_pin.sym} 0 -1570 0 0 {name=l42 sig_type=std_logic lab=n20}
C {sg13g2_pr/rppd.sym} 0 -1680 0 0 {name=R22 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1710 0 0 {name=l43 sig_type=std_logic lab=n22}
C {devices/lab_pin.sym} 0 -1650 0 0 {name=l44 sig_type=std_logic lab=n21}
C {sg13g2_pr/rppd.sym} 0 -1760 0 0 {name=R23 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1790 0 0 {name=l45 sig_type=std_logic lab=n23}
C {devices/lab_pin.sym} 0 -1730 0 0 {name=l46 sig_type=std_logic lab=n22}
C {sg13g2_pr/rppd.sym} 0 -1840 0 0 {name=R24 w=23e-6 l=17.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1870 0 0 {name=l47 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -1810 0 0 {name=l48 sig_type=std_logic lab=n23}
C {devices/capa.sym} 300 -1040 0 0 {name=C1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -1070 0 0 {name=l49 sig_type=std_logic lab=vfp}
C {devices/lab_pin.sym} 300 -1010 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load to the fine drivers} 340 -1000 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -880 0 0 {name=C2 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -910 0 0 {name=l51 sig_type=std_logic lab=vfn}
C {devices/lab_pin.sym} 300 -850 0 0 {name=l52 sig_type=std_logic lab=vss}
T {estimated wire load to the fine drivers} 340 -840 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -1040 0 0 {name=R25 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -1070 0 0 {name=l53 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 600 -1010 0 0 {name=l54 sig_type=std_logic lab=vfp}
T {estimated routing resistance to the twelve fine transmission gates} 640 -1000 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -880 0 0 {name=R26 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -910 0 0 {name=l55 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 600 -850 0 0 {name=l56 sig_type=std_logic lab=vfn}
T {estimated routing resistance to the twelve fine transmission gates} 640 -840 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -1870 0 0 {name=C3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -1900 0 0 {name=l57 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 -1840 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load of the ladder end} 340 -1830 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 30 0 0 {name=C4 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 0 0 0 {name=l59 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 300 60 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load of the ladder end} 340 70 0 0 0.2 0.2 {}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=vfm}
C {devices/capa.sym} 300 -720 0 0 {name=C5 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 -750 0 0 {name=l61 sig_type=std_logic lab=vfm}
C {devices/lab_pin.sym} 300 -690 0 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load to the fine drivers} 340 -680 0 0 0.2 0.2 {}
C {devices/res.sym} 600 -720 0 0 {name=R27 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 -750 0 0 {name=l63 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 600 -690 0 0 {name=l64 sig_type=std_logic lab=vfm}
T {estimated routing resistance to the twelve fine transmission gates, where both sides rest outside the fine trials} 640 -680 0 0 0.2 0.2 {}
