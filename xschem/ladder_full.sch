v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=vrefp}
C {devices/ipin.sym} -600 -370 0 0 {name=p2 lab=vrefn}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=tap4}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=tap10}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=vcm}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vrefn}
T {2 kOhm, 396 um2, wide for matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -80 0 0 {name=R2 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l3 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R3 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l5 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=n2}
C {sg13g2_pr/rppd.sym} 0 -240 0 0 {name=R4 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l7 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l8 sig_type=std_logic lab=n3}
C {sg13g2_pr/rppd.sym} 0 -320 0 0 {name=R5 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -350 0 0 {name=l9 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l10 sig_type=std_logic lab=t4}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R6 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l11 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l12 sig_type=std_logic lab=n5}
C {sg13g2_pr/rppd.sym} 0 -480 0 0 {name=R7 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -510 0 0 {name=l13 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 0 -450 0 0 {name=l14 sig_type=std_logic lab=n6}
C {sg13g2_pr/rppd.sym} 0 -560 0 0 {name=R8 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -590 0 0 {name=l15 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l16 sig_type=std_logic lab=n7}
C {sg13g2_pr/rppd.sym} 0 -640 0 0 {name=R9 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l17 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 0 -610 0 0 {name=l18 sig_type=std_logic lab=n8}
C {sg13g2_pr/rppd.sym} 0 -720 0 0 {name=R10 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -750 0 0 {name=l19 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 0 -690 0 0 {name=l20 sig_type=std_logic lab=n9}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R11 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l21 sig_type=std_logic lab=n11}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l22 sig_type=std_logic lab=t10}
C {sg13g2_pr/rppd.sym} 0 -880 0 0 {name=R12 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -910 0 0 {name=l23 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 0 -850 0 0 {name=l24 sig_type=std_logic lab=n11}
C {sg13g2_pr/rppd.sym} 0 -960 0 0 {name=R13 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -990 0 0 {name=l25 sig_type=std_logic lab=n13}
C {devices/lab_pin.sym} 0 -930 0 0 {name=l26 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 0 -1040 0 0 {name=R14 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1070 0 0 {name=l27 sig_type=std_logic lab=n14}
C {devices/lab_pin.sym} 0 -1010 0 0 {name=l28 sig_type=std_logic lab=n13}
C {sg13g2_pr/rppd.sym} 0 -1120 0 0 {name=R15 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1150 0 0 {name=l29 sig_type=std_logic lab=n15}
C {devices/lab_pin.sym} 0 -1090 0 0 {name=l30 sig_type=std_logic lab=n14}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R16 w=7.2e-6 l=55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l31 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l32 sig_type=std_logic lab=n15}
C {devices/res.sym} 300 -270 0 0 {name=R17 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l33 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l34 sig_type=std_logic lab=tap4}
T {estimated wire load of the tap run} 340 -230 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -270 0 0 {name=C1 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l35 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 600 -240 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load of the tap run} 640 -230 0 0 0.2 0.2 {}
C {devices/res.sym} 300 -750 0 0 {name=R18 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 300 -780 0 0 {name=l37 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 300 -720 0 0 {name=l38 sig_type=std_logic lab=tap10}
T {estimated wire load of the tap run} 340 -710 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -750 0 0 {name=C2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -780 0 0 {name=l39 sig_type=std_logic lab=tap10}
C {devices/lab_pin.sym} 600 -720 0 0 {name=l40 sig_type=std_logic lab=vss}
T {estimated wire load of the tap run} 640 -710 0 0 0.2 0.2 {}
C {devices/res.sym} 300 -910 0 0 {name=R19 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 300 -940 0 0 {name=l41 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 300 -880 0 0 {name=l42 sig_type=std_logic lab=vcm}
T {estimated wire load of the tap run} 340 -870 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 -910 0 0 {name=C3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -940 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 600 -880 0 0 {name=l44 sig_type=std_logic lab=vss}
T {estimated wire load of the tap run} 640 -870 0 0 0.2 0.2 {}
