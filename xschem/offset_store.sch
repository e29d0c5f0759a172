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
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=vcm}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=sample}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
T {200 fF, sets the frozen kT/C} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {PMOS, an NMOS has too little drive at vcm from 1.08 V} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 250 0 0 {name=l10 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 320 280 0 1 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 190 0 0 {name=M3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 160 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 190 0 0 {name=l14 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 620 220 0 1 {name=l15 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 620 190 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {switch gate driver} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 310 0 0 {name=M3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 1 {name=l17 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 580 310 0 0 {name=l18 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 620 340 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 310 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 700 0 0 {name=Cw1 m=1 value=15f}
C {devices/lab_pin.sym} 0 670 0 1 {name=lw1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 730 0 1 {name=lw2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 200 700 0 0 {name=Cw2 m=1 value=15f}
C {devices/lab_pin.sym} 200 670 0 1 {name=lw3 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 730 0 1 {name=lw4 sig_type=std_logic lab=vss}
T {estimated wire load of the storage nodes} 0 760 0 0 0.2 0.2 {}
