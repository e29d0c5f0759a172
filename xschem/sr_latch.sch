v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=set}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=reset}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=dec}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {series PMOS four times the NMOS for a mid-rail threshold} 40 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=M1PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l7 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -240 0 0 {name=M2PA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l18 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 520 -210 0 1 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -120 0 0 {name=M2PB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l22 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2NA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l25 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 520 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M2NB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=M3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l34 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l35 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2 um / 1 um: drives the logic input and its wire in well under a clock phase} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l37 sig_type=std_logic lab=dec}
C {devices/lab_pin.sym} 980 60 0 0 {name=l38 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 0 670 0 1 {name=lw1 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 0 730 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 200 670 0 1 {name=lw3 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 200 730 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {estimated wire load} 0 760 0 0 0.2 0.2 {}
