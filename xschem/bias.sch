v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} -600 -310 0 0 {name=p4 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {vbp unit diode, 10 uA at tt} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 270 30 0 1 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {four units, K = 4} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1 w=1e-6 l=36.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 500 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {about 9.5 kOhm, sets 10 uA at tt} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 30 0 1 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 730 0 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 770 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {unit mirror} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l15 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {vbn unit diode, 10 uA at tt} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M5 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l20 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {weak pull-up, below 1 uA} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l23 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {pulls st low once biased} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l28 sig_type=std_logic lab=st}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l30 sig_type=std_logic lab=vss}
T {start-up injection, off once running} 1790 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=Cw1 m=1 value=50f}
C {devices/lab_pin.sym} 0 270 0 1 {name=lw1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 0 330 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 300 0 0 {name=Cw2 m=1 value=50f}
C {devices/lab_pin.sym} 200 270 0 1 {name=lw3 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 200 330 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {estimated wire load of the bias lines to the preamplifiers and buffers} 0 360 0 0 0.2 0.2 {}
