v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=0.52u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 8 um2 against offset; its offset is divided by both preamplifiers} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.52u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 370 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 400 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 170 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak tail, so the pair integrates before the latch regenerates} 190 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.52u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, 4 um2: at 1 um2 these pairs gave most of the latch offset} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M5 l=0.52u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l17 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 320 30 0 1 {name=l19 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 320 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M6 l=0.52u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l23 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, 4 um2 against offset, still regenerates well within the trial at ss_cold and ss_hot} 40 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M7 l=0.52u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l26 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l27 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l31 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -280 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {reset, 1 um: precharges the nodes within the 7.8 ns clock-high phase} -260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l35 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 100 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -280 130 0 1 {name=l39 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} -280 100 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 130 0 1 {name=l43 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 620 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=M12P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -190 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l46 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {equal loads for both latch nodes, low threshold against the falling common mode} 940 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=M12N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l50 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -160 0 0 {name=M13P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l54 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -40 0 0 {name=M13N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l58 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=Cw1 m=1 value=3f}
C {devices/lab_pin.sym} 0 670 0 1 {name=lw1 sig_type=std_logic lab=fn}
C {devices/lab_pin.sym} 0 730 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=Cw2 m=1 value=3f}
C {devices/lab_pin.sym} 200 670 0 1 {name=lw3 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 200 730 0 1 {name=lw4 sig_type=std_logic lab=vss}
C {devices/capa.sym} 400 700 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 400 670 0 1 {name=lw5 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 400 730 0 1 {name=lw6 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 700 0 0 {name=Cw4 m=1 value=3f}
C {devices/lab_pin.sym} 600 670 0 1 {name=lw7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 600 730 0 1 {name=lw8 sig_type=std_logic lab=vss}
C {devices/capa.sym} 800 700 0 0 {name=Cw5 m=1 value=3f}
C {devices/lab_pin.sym} 800 670 0 1 {name=lw9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 730 0 1 {name=lw10 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1000 700 0 0 {name=Cw6 m=1 value=3f}
C {devices/lab_pin.sym} 1000 670 0 1 {name=lw11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1000 730 0 1 {name=lw12 sig_type=std_logic lab=vss}
T {estimated wire load} 0 760 0 0 0.2 0.2 {}
