v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=pbias}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=ncasc}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=pcasc}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=inp}
C {devices/ipin.sym} -600 -190 0 0 {name=p8 lab=sense}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=tail}
T {800 um2 for offset, weak inversion, bulk to source for Vsg headroom} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M2 l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 270 30 0 1 {name=l6 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {sense side, matched to M1} 290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M3 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {three PMOS units, 30 uA} 540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=M4 l=20u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l13 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 770 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 770 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {two NMOS units, 1600 um2 at W/L = 2 for offset} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M5 l=20u w=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l17 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {matched fold sink} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M6 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1270 30 0 1 {name=l22 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1270 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {NMOS cascode, 5 uA} 1290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M7 l=4u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l25 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l26 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l27 sig_type=std_logic lab=ncasc}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {matched cascode} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=M8 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l29 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l31 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS cascode, weak inversion for headroom at ff_hot} 1790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M9 l=1u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 280 0 1 {name=l34 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 250 0 0 {name=l35 sig_type=std_logic lab=pcasc}
C {devices/lab_pin.sym} 20 250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matched cascode} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 250 0 0 {name=M10 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 280 0 1 {name=l38 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 230 250 0 0 {name=l39 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 270 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {mirror, 144 um2 at 5 uA} 290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 250 0 0 {name=M11 l=6u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 280 0 1 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 480 250 0 0 {name=l43 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 520 250 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {mirror diode through M9} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 250 0 0 {name=M12 l=2u w=38u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 220 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 280 0 1 {name=l46 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 730 250 0 0 {name=l47 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 770 250 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {output source, same Vsg as M10 at about 33 uA} 790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M13 l=1u w=45u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l49 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 250 0 0 {name=l51 sig_type=std_logic lab=sinkgate}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l52 sig_type=std_logic lab=vss}
T {output sink, nine copies of M14, about 95 uA} 1040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 250 0 0 {name=M14 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1270 220 0 1 {name=l53 sig_type=std_logic lab=sinkbias}
C {devices/lab_pin.sym} 1270 280 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1230 250 0 0 {name=l55 sig_type=std_logic lab=sinkbias}
C {devices/lab_pin.sym} 1270 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {sink bias diode} 1290 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M15 l=2u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l58 sig_type=std_logic lab=sinkbias}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {one PMOS unit into the sink bias diode} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1750 250 0 0 {name=R3 w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1750 220 0 0 {name=l61 sig_type=std_logic lab=sinkbias}
C {devices/lab_pin.sym} 1750 280 0 0 {name=l62 sig_type=std_logic lab=sinkgate}
T {3 kOhm, DC path to the sink gate, short so the sink recovers fast after start-up} 1790 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C4 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l63 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l64 sig_type=std_logic lab=sinkgate}
T {3.75 pF, drives the sink from n1 above about 5 MHz, so the output is push-pull for the fine kicks} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 500 0 0 {name=R1 w=1e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 250 470 0 0 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 250 530 0 0 {name=l66 sig_type=std_logic lab=nz}
T {nulling resistor, about 6 kOhm} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l67 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 500 530 0 0 {name=l68 sig_type=std_logic lab=drive}
T {Miller capacitor, 5.4 pF, the C4 path keeps the phase margin above 80 deg} 540 540 0 0 0.2 0.2 {}
C {devices/res.sym} 750 500 0 0 {name=R2 value=20 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 750 470 0 0 {name=l69 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 750 530 0 0 {name=l70 sig_type=std_logic lab=out}
T {estimated wire load to the ladder end} 790 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 500 0 0 {name=C2 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l71 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l72 sig_type=std_logic lab=vss}
T {estimated wire load to the ladder end} 1040 540 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 500 0 0 {name=C3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1250 470 0 0 {name=l73 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1250 530 0 0 {name=l74 sig_type=std_logic lab=vss}
T {estimated wire load of the sense run} 1290 540 0 0 0.2 0.2 {}
