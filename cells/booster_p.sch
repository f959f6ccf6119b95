v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sense}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M5 l=8u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {1 uA, mirror of the nbias diode:} 60 40 0 0 0.2 0.2 {}
T {VGS of the wider pair} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=ref}
C {lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {short L: high VGS lowers the output range} 420 40 0 0 0.2 0.2 {}
T {body on vss adds to VGS} 420 60 0 0 0.2 0.2 {}
T {0.5 um wide: sigma VT 15 mV, against} 420 80 0 0 0.2 0.2 {}
T {100 mV or more of margin to the output} 420 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 740 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 740 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1060 0 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 0 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {0.5 uA a side} 1500 40 0 0 0.2 0.2 {}
T {cascode gate wiring} 1860 40 0 0 0.2 0.2 {}
