v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=c16}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=c8}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=c4}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=c2}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=c1}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=ct}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=f16}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=f8}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=f4}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=f2}
C {devices/iopin.sym} -400 -70 0 0 {name=p12 lab=f1}
C {devices/iopin.sym} -400 -40 0 0 {name=p13 lab=ft}
T {Coarse array, 32 units} 0 -520 0 0 0.3 0.3 {}
T {Fine array, 32 units} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C16[15:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=top}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=c16}
T {5 x 5 um unit} 50 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=F16[15:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l4 lab=f16}
C {sg13g2_pr/cap_cmim.sym} 250 -400 0 0 {name=C8[7:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -430 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 250 -370 0 0 {name=l6 lab=c8}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=F8[7:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l7 lab=top}
C {devices/lab_pin.sym} 250 30 0 0 {name=l8 lab=f8}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=C4[3:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l9 lab=top}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l10 lab=c4}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=F4[3:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 lab=f4}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=C2[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -430 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 750 -370 0 0 {name=l14 lab=c2}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=F2[1:0] model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l15 lab=top}
C {devices/lab_pin.sym} 750 30 0 0 {name=l16 lab=f2}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l17 lab=top}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l18 lab=c1}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=F1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l19 lab=top}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l20 lab=f1}
C {sg13g2_pr/cap_cmim.sym} 1250 -400 0 0 {name=Ct model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -430 0 0 {name=l21 lab=top}
C {devices/lab_pin.sym} 1250 -370 0 0 {name=l22 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 1250 0 0 0 {name=Ft model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l23 lab=top}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l24 lab=ft}
C {devices/iopin.sym} -400 -10 0 0 {name=p14 lab=vss}
T {Dummy ring, tied top and bottom in the layout} -380 20 0 0 0.2 0.2 {}
