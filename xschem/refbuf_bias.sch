v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=vbn}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=vset}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=sense}
C {devices/iopin.sym} -600 -250 0 0 {name=p6 lab=replica}
C {devices/opin.sym} -600 -220 0 0 {name=p7 lab=pbias}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=nbias}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=ncasc}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=pcasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {half a bias unit, about 5 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=M2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 270 30 0 1 {name=l6 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W/L = 1 keeps M3 out of triode at ss_hot} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=ota}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=vset}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {matched to M2} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 30 0 1 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 770 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {OTA mirror diode} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {OTA mirror output} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M6 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l22 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS unit, 10 uA at tt, W/L = 8 for headroom at ss_cold} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R1 w=1e-6 l=270e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l25 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {70 kOhm of rppd, so the unit current is v(vset) / R and tracks the ladders} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1750 0 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -30 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1750 30 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {5.4 pF, dominant pole of the replica loop} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7 l=2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l30 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 250 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {eight PMOS units, so the 100 pF of sink gates on nbias charge within the start-up time} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M8 l=20u w=320u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l33 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 280 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 250 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 270 250 0 1 {name=l36 sig_type=std_logic lab=vss}
T {eight NMOS units, a unit is W/L = 2 and 800 um2 as in the sinks} 290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 280 0 1 {name=l38 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 480 250 0 0 {name=l39 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {half a PMOS unit} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 250 0 0 {name=M10 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 1 {name=l41 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 770 280 0 1 {name=l42 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 730 250 0 0 {name=l43 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 770 250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {copy of the NMOS cascodes at their current} 790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R2 w=1e-6 l=232e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l45 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l46 sig_type=std_logic lab=vss}
T {0.3 V at half a unit, sets the Vds of the NMOS sinks} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 250 0 0 {name=R3 w=1e-6 l=208e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1250 220 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1250 280 0 0 {name=l48 sig_type=std_logic lab=pcs}
T {0.27 V at half a unit, sets the Vsd of the PMOS mirrors} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M11 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l49 sig_type=std_logic lab=pcs}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l50 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l51 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {copy of the PMOS cascodes at their current} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 250 0 0 {name=M12 l=20u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 220 0 1 {name=l53 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1770 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1730 250 0 0 {name=l55 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1770 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {half an NMOS unit} 1790 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=C2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 470 0 0 {name=l57 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 0 530 0 0 {name=l58 sig_type=std_logic lab=vss}
T {estimated wire load to both buffers} 40 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 500 0 0 {name=C3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 250 470 0 0 {name=l59 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 250 530 0 0 {name=l60 sig_type=std_logic lab=vss}
T {estimated wire load to both buffers} 290 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 500 0 0 {name=C4 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 470 0 0 {name=l61 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 500 530 0 0 {name=l62 sig_type=std_logic lab=vss}
T {estimated wire load to both buffers} 540 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 500 0 0 {name=C5 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 470 0 0 {name=l63 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 750 530 0 0 {name=l64 sig_type=std_logic lab=vss}
T {estimated wire load to both buffers} 790 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M13 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l66 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 980 500 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {weak load, about 1 uA} 1040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=M14 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 470 0 1 {name=l69 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1270 530 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l71 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1270 500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {pulls start low once the replica current flows} 1290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M15 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l73 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l75 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {start-up pull-down of pbias, tens of uA while start is high, off at the working point} 1540 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 500 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1750 470 0 0 {name=l77 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1750 530 0 0 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 1790 540 0 0 0.2 0.2 {}
