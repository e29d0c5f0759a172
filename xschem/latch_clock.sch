v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=comp_en}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=lclk}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=comp_en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, minimum size: comp_en is slow} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -20 60 0 0 {name=l6 sig_type=std_logic lab=comp_en}
C {devices/lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l11 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {NOR of clk and the inverted enable, series PMOS 2 um each for equal edges} 340 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -30 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l13 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 1 {name=l21 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 520 130 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 100 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=M6P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {buffer, 2 um / 1 um: taper towards the output stage} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M6N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l29 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 780 60 0 0 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 60 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=M7P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l34 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l35 sig_type=std_logic lab=lclk}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {4 um / 2 um: drives the latch tail and the four reset gates in about 50 ps} 1140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 60 0 0 {name=M7N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l37 sig_type=std_logic lab=lclk}
C {devices/lab_pin.sym} 1080 60 0 0 {name=l38 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=Cw1 m=1 value=5f}
C {devices/lab_pin.sym} 0 670 0 1 {name=lw1 sig_type=std_logic lab=lclk}
C {devices/lab_pin.sym} 0 730 0 1 {name=lw2 sig_type=std_logic lab=vss}
T {estimated wire load} 0 760 0 0 0.2 0.2 {}
