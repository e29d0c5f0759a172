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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.35u w=56u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {Its offset is not stored and sets half the residual. Wide for gain in weak inversion; the gate, with its overlap neutralized, is close to the 200 fF storage capacitors, where the stored signal over the offset is largest} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.35u w=56u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 200 0 0 {name=M3 l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 170 230 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {15 units, 150 uA: one unit fewer pays for the switching current of the larger latch} 190 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -200 0 0 {name=R1 w=2e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=outn}
T {4.2 kOhm, output near 0.75 V at 1.08 V for the latch} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=R2 w=2e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l16 sig_type=std_logic lab=outp}
C {devices/capa.sym} 600 -100 0 0 {name=C1 m=1 value=8f}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l18 sig_type=std_logic lab=vss}
T {estimated wire load} 640 -60 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 -100 0 0 {name=C2 m=1 value=8f}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 150 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 1 {name=l21 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 180 0 1 {name=l22 sig_type=std_logic lab=vss}
T {limits noise bandwidth and kickback} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=C4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 120 0 1 {name=l23 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 180 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C5 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 480 0 1 {name=l26 sig_type=std_logic lab=outp}
T {about the pair's 25 fF gate-drain overlap, cancels its Miller share, which would divide the stored signal} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 450 0 0 {name=C6 model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 420 0 1 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 480 0 1 {name=l28 sig_type=std_logic lab=outn}
