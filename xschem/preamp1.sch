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
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -600 -250 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wide pair in moderate inversion, gm for noise and Vds left at ss_hot} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.25u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M3 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 170 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {16 units, 160 uA, noise is set by the capacitors} 190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1 w=2e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=outn}
T {9.4 kOhm carrying the 33 uA a side left after the bleed at tt, output near 0.68 V at ff, 1.08 V, 85 C} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R2 w=2e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/capa.sym} 600 -100 0 0 {name=C1 m=1 value=8f}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 640 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=C2 m=1 value=8f}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C5 model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 480 0 1 {name=l22 sig_type=std_logic lab=outp}
T {about Cgd, cancels the Miller share of the input capacitance} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C6 model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 420 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 480 0 1 {name=l24 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M4 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Five units of the bias cell's vbp diode bleed 50 of the 84 uA a side past the load, a fixed share of the tail at every corner. The load can then be larger for the same drop.} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M5 l=1u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
